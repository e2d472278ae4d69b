kavra stress: no load, enable, regulation, disable, 60 us off and re-enable
.include $ROOT/cells/kavra_core.sp
.include $ROOT/cells/kavra.sp

.param tenable=1u tdisable=21u treenable=81u tstop=92u

* supplies and inputs
vdd vdd 0 {vdd}
vss vss 0 0
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rclock clock_source clk 1k
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable+1n} {vdd} {tdisable} {vdd} {tdisable+1n} 0 {treenable} 0 {treenable+1n} {vdd})
renable enable_source en 1k
vreference reference_source 0 {vref}
rreference reference_source vref 10k
vlevel level 0 0

xkavra vdd vss clk en level vref vout trip kavra

* load-switch gates only, no load current
cgates vout 0 2p

.save v(vdd) v(en) v(trip) v(vout)

* gear, because the trapezoidal rule rings past the rails on small inner nodes at these steps.
* 0.5 ns, because at 1 ns one step took a whole late phase toggle at once, and the nand's
* series node read 0.47 v below vss
* trtol=1, as in clockloss, where the default step control passed fast edges in steps that
* no largest step shortened
.options method=gear trtol=1

.control
set num_threads=1
tran 0.5n 92u
let half = v(vdd)[0]/2
meas tran en_rise when v(en)=$&half rise=1
meas tran trip_first when v(trip)=$&half rise=1
let startup_us = (trip_first - en_rise)*1e6
let stop = 92e-6

* regulation over the 5 us before disable, which the start-up limit leaves in regulation
let window_start = 16e-6
let window_end = 21e-6
meas tran vout_avg_v avg v(vout) from=$&window_start to=$&window_end

* output peak
meas tran vout_peak_v max v(vout) from=$&en_rise to=$&stop

* time points from enable on, for the probes
let after = time ge en_rise
let before = 1 - after
.endc

* every terminal pair of every 1.8 v mosfet and every junction, per block and whole
* the probes read saved node voltages after the run, because behavioural sources in the
* circuit raised its newton iterations by three quarters and its cpu time about twofold
.include $ROOT/benches/stress_probes.inc

.control

* stage switches by phase: both start-ups, both stretches of regulation, and parked
meas tran en_fall when v(en)=$&half fall=1
meas tran en_rise_again when v(en)=$&half rise=2
meas tran trip_again when v(trip)=$&half rise=1 from=$&en_rise_again
meas tran startup_first max switch_forward from=$&en_rise to=$&trip_first
meas tran startup_again max switch_forward from=$&en_rise_again to=$&trip_again
meas tran regulation_first max switch_forward from=$&trip_first to=$&en_fall
meas tran regulation_again max switch_forward from=$&trip_again to=$&stop
meas tran switches_parked_v max switch_forward from=$&en_fall to=$&en_rise_again
let switches_startup_v = max(startup_first, startup_again)
let switches_regulation_v = max(regulation_first, regulation_again)

print startup_us pair_max_v junction_forward_v junction_switches_v junction_other_v
print switches_startup_v switches_regulation_v switches_parked_v
print pair_clockgen_v pair_drivers_v pair_stage1_v pair_stage2_v pair_park_v pair_divider_v pair_comparator_v pair_monitor_v
print junction_clockgen_v junction_drivers_v junction_stage1_v junction_stage2_v junction_park_v junction_divider_v junction_comparator_v junction_monitor_v
.endc
.end
