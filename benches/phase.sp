kavra phase: enable at a chosen phase of clk, start-up and junctions until the first trip
.include $ROOT/cells/kavra_core.sp
.include $ROOT/cells/kavra.sp

* tphase moves the enable across one clk period, so the first plate edge meets the park's
* release at a different point of its hold edge in each run
.param tenable={1u+tphase}

* supplies and inputs
vdd vdd 0 {vdd}
vss vss 0 0
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rclock clock_source clk 1k
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable+1n} {vdd})
renable enable_source en 1k
vreference reference_source 0 {vref}
rreference reference_source vref 10k
vlevel level 0 0

xkavra vdd vss clk en level vref vout trip kavra

* load-switch gates and the load current
cgates vout 0 2p
iload vout 0 {iload}

.save v(vdd) v(en) v(trip) v(vout)

* gear at 0.5 ns with trtol=1, as in stress
.options method=gear trtol=1

.control
set num_threads=1
stop when v(trip) > 1.2
tran 0.5n 17u
let half = v(vdd)[0]/2
meas tran en_rise when v(en)=$&half rise=1
meas tran trip_first when v(trip)=$&half rise=1
let startup_us = (trip_first - en_rise)*1e6
meas tran vout_first_trip_v find v(vout) at=$&trip_first
let after = time ge en_rise
let before = 1 - after
.endc

* every terminal pair of every 1.8 v mosfet and every junction, per block and whole
.include $ROOT/benches/phase_probes.inc

.control
meas tran switches_startup_v max switch_forward from=$&en_rise to=$&trip_first
print startup_us vout_first_trip_v junction_other_v switches_startup_v pair_max_v
print junction_clockgen_v junction_drivers_v junction_stage1_v junction_stage2_v junction_park_v junction_divider_v junction_comparator_v junction_monitor_v
.endc
.end
