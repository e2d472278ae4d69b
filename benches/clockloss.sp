kavra clockloss: clk stopped for 20 us while en is high, at the load current
.include $ROOT/cells/kavra_core.sp
.include $ROOT/cells/kavra.sp

.param tenable=1u tstop=12u tresume=32u tend=44u

* supplies and inputs
vdd vdd 0 {vdd}
vss vss 0 0
vclock clock_free 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
* the clock is held low from tstop to tresume, at a low phase so that no edge is cut
bclock clock_source 0 v = (time < {tstop} || time > {tresume}) ? v(clock_free) : 0
rclock clock_source clk 1k
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable+1n} {vdd})
renable enable_source en 1k
vreference reference_source 0 {vref}
rreference reference_source vref 10k

xkavra vdd vss clk en vref vout trip kavra

cgates vout 0 2p
iload vout 0 {iload}

.save v(vout) v(en) v(trip) v(vdd) v(xkavra.xcore.v1) v(xkavra.ready)

.control
set num_threads=1
tran 2n 44u
let half = v(vdd)[0]/2

* regulation before the stop
meas tran trip_first when v(trip)=$&half rise=1
let startup_us = (trip_first - 1u)*1e6
meas tran vout_before_v avg v(vout) from=7u to=12u

* while the clock is stopped
let vdd_over_vout = v(vdd) - v(vout)
let v1_over_vout = v(xkavra.xcore.v1) - v(vout)
let vdd_over_v1 = v(vdd) - v(xkavra.xcore.v1)
meas tran vout_min_v min v(vout) from=12u to=32u
meas tran vout_at_vdd_us when vdd_over_vout=0 rise=1 from=12u
let below_vdd_after_us = vout_at_vdd_us*1e6 - 12
meas tran park_source_forward_v max vdd_over_vout from=12u to=32u
meas tran stage2_well_forward_v max v1_over_vout from=12u to=32u
meas tran stage1_well_forward_v max vdd_over_v1 from=12u to=32u
meas tran ready_min_v min v(xkavra.ready) from=12u to=32u

* after the clock resumes
meas tran trip_again when v(trip)=$&half rise=1 from=32u
let recovery_us = trip_again*1e6 - 32
meas tran vout_after_v avg v(vout) from=39u to=44u
print startup_us vout_before_v vout_min_v below_vdd_after_us park_source_forward_v stage2_well_forward_v
+ stage1_well_forward_v ready_min_v recovery_us vout_after_v
.endc
.end
