kavra regulate_low: start-up and regulation window at the lower level and the load current
.include $ROOT/cells/kavra_core.sp
.include $ROOT/cells/kavra.sp

.param tenable=1u tstop=22u

* supplies and inputs, level high from rest
vdd vdd_source 0 {vdd}
vsense vdd_source vdd 0
vss vss 0 0
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rclock clock_source clk 1k
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable+1n} {vdd})
renable enable_source en 1k
vreference reference_source 0 {vref}
rreference reference_source vref 10k
vlevel level 0 {vdd}

xkavra vdd vss clk en level vref vout trip kavra

* load-switch gates and the load current, connected from rest
cgates vout 0 2p
iload vout 0 {iload}

* supply charge, integrated by the simulator itself because i(vdd) chatters between time points
* the integrator starts after the operating point, where its capacitor is open
bcharge 0 charge i={i(vsense)*u(time-1n)}
ccharge charge 0 100p

.save v(vout) v(en) v(trip) v(vdd) v(charge)
.save v(xkavra.xcore.v1) v(xkavra.xcore.a1) v(xkavra.xcore.b1) v(xkavra.xcore.a2) v(xkavra.xcore.b2)

* gear, because with the trapezoidal rule one 1 ns step across run's fall flipped a closed
* latch of the clock generator and fired an edge that no clk edge asked for
.options method=gear

.control
set num_threads=1

* the run pauses at the first trip and goes on to the end of the window, the last time that a measure reads
stop when v(trip) > 1.2
tran 1n 22u
let half = v(vdd)[0]/2

* start-up from rest
meas tran en_rise when v(en)=$&half rise=1
meas tran trip_first when v(trip)=$&half rise=1
let startup_us = (trip_first - en_rise)*1e6
meas tran vout_first_trip_v find v(vout) at=$&trip_first

* regulation window of 5 us after start-up
let window_end = trip_first + 5e-6

* the run ends 0.1 us past the window, because the last steps before a pause differ from those
* of a run without it
let run_end = window_end + 0.1e-6
delete all
stop when time > $&run_end
resume

meas tran vout_avg_v avg v(vout) from=$&trip_first to=$&window_end
meas tran vout_max max v(vout) from=$&trip_first to=$&window_end
meas tran vout_min min v(vout) from=$&trip_first to=$&window_end
let ripple_mv = (vout_max - vout_min)*1e3
meas tran charge_start find v(charge) at=$&trip_first
meas tran charge_end find v(charge) at=$&window_end
let supply_ua = (charge_end - charge_start)*100e-12/5e-6*1e6

* stage switches' drains over the window, forward while positive
* nmos drains in each stage's p-well at its input, pmos drains in its n-well at its output
let v1 = v(xkavra.xcore.v1)
let a1 = v(xkavra.xcore.a1)
let b1 = v(xkavra.xcore.b1)
let a2 = v(xkavra.xcore.a2)
let b2 = v(xkavra.xcore.b2)
let drains = v(vdd) - a1
foreach term v(vdd)-b1 a1-v1 b1-v1 v1-a2 v1-b2 a2-v(vout) b2-v(vout)
  let drains = 0.5*(drains + ($term) + abs(drains - ($term)))
end
meas tran switches_regulation_v max drains from=$&trip_first to=$&window_end

* stage 1 parked: v1 at vdd over the window
meas tran v1_avg_v avg v1 from=$&trip_first to=$&window_end

print startup_us vout_first_trip_v vout_avg_v ripple_mv supply_ua switches_regulation_v v1_avg_v
.endc
.end
