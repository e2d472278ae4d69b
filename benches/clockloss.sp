kavra clockloss: clk stopped while en is high, at the load current
.include $ROOT/cells/kavra_core.sp
.include $ROOT/cells/kavra.sp

.param tenable=1u tstop=12u

* supplies and inputs
vdd vdd 0 {vdd}
vss vss 0 0
vclock clock_free 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
* the clock is held low from tstop on, at a low phase so that no edge is cut
bclock clock_source 0 v = (time < {tstop}) ? v(clock_free) : 0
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
* the trapezoidal rule stops with a time step too small once the well junctions conduct
option method=gear
tran 2n 31.9u
let half = v(vdd)[0]/2

* regulation before the stop
meas tran trip_first when v(trip)=$&half rise=1
let startup_us = (trip_first - 1u)*1e6
meas tran vout_before_v avg v(vout) from=7u to=12u

* while the clock is stopped
let vdd_over_vout = v(vdd) - v(vout)
let v1_over_vout = v(xkavra.xcore.v1) - v(vout)
let vdd_over_v1 = v(vdd) - v(xkavra.xcore.v1)
let forward = vdd_over_vout
let forward = v1_over_vout * (v1_over_vout gt forward) + forward * (v1_over_vout le forward)
let forward = vdd_over_v1 * (vdd_over_v1 gt forward) + forward * (vdd_over_v1 le forward)
meas tran forward_limit_time when forward=0.3 rise=1 from=12u
let safe_stop_us = forward_limit_time*1e6 - 12
meas tran vout_min_v min v(vout) from=12u to=31.9u
meas tran park_source_forward_v max vdd_over_vout from=12u to=31.9u
meas tran stage2_well_forward_v max v1_over_vout from=12u to=31.9u
meas tran stage1_well_forward_v max vdd_over_v1 from=12u to=31.9u
meas tran ready_min_v min v(xkavra.ready) from=12u to=31.9u
print startup_us vout_before_v safe_stop_us vout_min_v park_source_forward_v stage2_well_forward_v
+ stage1_well_forward_v ready_min_v
.endc
.end
