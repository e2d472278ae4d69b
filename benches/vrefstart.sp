kavra vrefstart: vref ramping from 0 over 10 us, starting with the rail, at the load current
.include $ROOT/cells/kavra_core.sp
.include $ROOT/cells/kavra.sp

.param tenable=1u

* supplies and inputs
vdd vdd 0 {vdd}
vss vss 0 0
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rclock clock_source clk 1k
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable+1n} {vdd})
renable enable_source en 1k
vreference reference_source 0 pwl(0 0 10u {vref})
rreference reference_source vref 10k
vlevel level 0 0

xkavra vdd vss clk en level vref vout trip kavra

cgates vout 0 2p
iload vout 0 {iload}

.save v(vout) v(en) v(trip) v(vdd) v(vref) v(xkavra.xcore.v1) v(xkavra.ready)

* the trapezoidal rule stopped on a time step too small at tt while the rail fell past vdd
.option method=gear

.control
set num_threads=1
tran 2n 30u
let half = v(vdd)[0]/2

* the first trip, which the sequencer counts as the start-up
meas tran ready_time when v(xkavra.ready)=$&half rise=1
meas tran trip_first when v(trip)=$&half rise=1
let false_startup_us = (trip_first - 1u)*1e6
meas tran vout_first_trip_v find v(vout) at=$&trip_first
meas tran vref_first_trip_v find v(vref) at=$&trip_first

* the rail after ready, until vref is valid
let vdd_over_vout = v(vdd) - v(vout)
let v1_over_vout = v(xkavra.xcore.v1) - v(vout)
let vdd_over_v1 = v(vdd) - v(xkavra.xcore.v1)
meas tran vout_min_v min v(vout) from=$&ready_time to=30u
meas tran park_source_forward_v max vdd_over_vout from=$&ready_time to=30u
meas tran stage2_well_forward_v max v1_over_vout from=$&ready_time to=30u
meas tran stage1_well_forward_v max vdd_over_v1 from=$&ready_time to=30u

* the real start-up, once vout has passed 2.95 v, and the output at the end
meas tran vout_up when v(vout)=2.95 rise=1
meas tran trip_real when v(trip)=$&half rise=1 from=$&vout_up
let real_startup_us = (trip_real - 1u)*1e6
meas tran vout_end_v avg v(vout) from=25u to=30u
print false_startup_us vout_first_trip_v vref_first_trip_v vout_min_v park_source_forward_v
+ stage2_well_forward_v stage1_well_forward_v real_startup_us vout_end_v
.endc
.end
