kavra clockloss: clk stopped for 20 us while en is high, then running again, at the load current
.include $ROOT/cells/kavra_core.sp
.include $ROOT/cells/kavra.sp

.param tenable=1u tstop=12u tresume=32u

* supplies and inputs
vdd vdd 0 {vdd}
vss vss 0 0
vclock clock_free 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
* the clock is held low from tstop to tresume, both at the start of a rising edge, so no edge is cut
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

* while the clock is stopped, until it has run again for 1 us
let vdd_over_vout = v(vdd) - v(vout)
let v1_over_vout = v(xkavra.xcore.v1) - v(vout)
let vdd_over_v1 = v(vdd) - v(xkavra.xcore.v1)
meas tran ready_fall when v(xkavra.ready)=$&half fall=1 from=12u
let ready_clear_us = ready_fall*1e6 - 12
meas tran vout_min_v min v(vout) from=12u to=33u
meas tran vout_parked_v avg v(vout) from=30u to=32u
meas tran park_source_forward_v max vdd_over_vout from=12u to=33u
meas tran stage2_well_forward_v max v1_over_vout from=12u to=33u
meas tran stage1_well_forward_v max vdd_over_v1 from=12u to=33u
let junction_forward_v = park_source_forward_v
if stage2_well_forward_v > junction_forward_v
  let junction_forward_v = stage2_well_forward_v
end
if stage1_well_forward_v > junction_forward_v
  let junction_forward_v = stage1_well_forward_v
end

* the clock running again
meas tran trip_again when v(trip)=$&half rise=1 from=32u
let restart_us = trip_again*1e6 - 32
meas tran vout_after_v avg v(vout) from=39u to=44u
print startup_us vout_before_v ready_clear_us vout_min_v vout_parked_v park_source_forward_v stage2_well_forward_v
+ stage1_well_forward_v junction_forward_v restart_us vout_after_v
.endc
.end
