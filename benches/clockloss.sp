kavra clockloss: clk stopped for 20 us low and then 20 us high while en is high, running again after each, at the load current
.include $ROOT/cells/kavra_core.sp
.include $ROOT/cells/kavra.sp

.param tenable=1u tstoplow=12u tresumelow=32u tstophigh=48.05u tresumehigh=68.05u tstop=80u

* supplies and inputs
vdd vdd 0 {vdd}
vss vss 0 0
vclock clock_free 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
* held low from the start of a rising edge and high from the start of a falling edge, and
* released at the start of the same edge 20 us later, so no edge is cut
bclock clock_source 0 v = (time < {tstoplow} || (time > {tresumelow} && time < {tstophigh}) || time > {tresumehigh})
+ ? v(clock_free) : (time < {tresumelow} ? 0 : v(vdd))
rclock clock_source clk 1k
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable+1n} {vdd})
renable enable_source en 1k
vreference reference_source 0 {vref}
rreference reference_source vref 10k
vlevel level 0 0

xkavra vdd vss clk en level vref vout trip kavra

cgates vout 0 2p
iload vout 0 {iload}

.save v(vout) v(en) v(trip) v(vdd) v(xkavra.xcore.v1) v(xkavra.ready)

* gear, because the junction figures are maxima on small nodes
* trtol=1, because with the default of 7 the clock monitor's fresh_high read 0.102 v above
* vdd after a restart at largest steps of both 0.5 and 0.125 ns, and 0.122 v at 31 ps
* (doc/failures/stress-step-ringing.rst)
.options method=gear trtol=1

.control
set num_threads=1
tran 0.5n 80u
let half = v(vdd)[0]/2

* regulation before the first stop
meas tran trip_first when v(trip)=$&half rise=1
let startup_us = (trip_first - 1u)*1e6
meas tran vout_before_v avg v(vout) from=7u to=12u

* clk held low
meas tran ready_fall_low when v(xkavra.ready)=$&half fall=1 from=12u
let ready_clear_low_us = ready_fall_low*1e6 - 12
meas tran vout_parked_low_v avg v(vout) from=30u to=32u
meas tran trip_again_low when v(trip)=$&half rise=1 from=32u
let restart_low_us = trip_again_low*1e6 - 32
meas tran vout_after_low_v avg v(vout) from=39u to=44u

* clk held high
meas tran ready_fall_high when v(xkavra.ready)=$&half fall=1 from=48.05u
let ready_clear_high_us = ready_fall_high*1e6 - 48.05
meas tran vout_parked_high_v avg v(vout) from=66u to=68u
meas tran trip_again_high when v(trip)=$&half rise=1 from=68.05u
let restart_high_us = trip_again_high*1e6 - 68.05
meas tran vout_after_high_v avg v(vout) from=75u to=80u

* worst of the two stops
let restart_us = max(restart_low_us, restart_high_us)
let vout_after_v = vout_after_low_v
if abs(vout_after_high_v - 3) > abs(vout_after_low_v - 3)
  let vout_after_v = vout_after_high_v
end

* probe window: each stop until 1 us after clk runs again
let after = (time ge 12e-6)*(time le 33e-6) + (time ge 48.05e-6)*(time le 69.05e-6)
let before = 1 - after
.endc

* every junction of the whole circuit, in the same probes as the stress testbench
.include $ROOT/benches/clockloss_probes.inc

.control
print startup_us vout_before_v ready_clear_low_us ready_clear_high_us vout_parked_low_v vout_parked_high_v
print junction_other_v junction_switches_v junction_park_v junction_stage1_v junction_stage2_v
print junction_clockgen_v junction_drivers_v junction_divider_v junction_comparator_v junction_monitor_v
print restart_low_us restart_high_us restart_us vout_after_low_v vout_after_high_v vout_after_v
.endc
.end
