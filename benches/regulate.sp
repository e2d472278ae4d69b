kavra regulate: start-up, regulation window and re-enable at the load current
.include $ROOT/cells/kavra_core.sp
.include $ROOT/cells/kavra.sp

.param tenable=1u tdisable=22u treenable=24u tstop=40u
.csparam treenable={treenable}

* supplies and inputs
vdd vdd_source 0 {vdd}
vsense vdd_source vdd 0
vss vss 0 0
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rclock clock_source clk 1k
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable+1n} {vdd} {tdisable} {vdd} {tdisable+1n} 0 {treenable} 0 {treenable+1n} {vdd})
renable enable_source en 1k
vreference reference_source 0 {vref}
rreference reference_source vref 10k
vlevel level 0 0

xkavra vdd vss clk en level vref vout trip kavra

* load-switch gates and the load current, connected from rest
cgates vout 0 2p
iload vout 0 {iload}

* supply charge, integrated by the simulator itself because i(vdd) chatters between time points
* the integrator starts after the operating point, where its capacitor is open
bcharge 0 charge i={i(vsense)*u(time-1n)}
ccharge charge 0 100p

.save v(vout) v(en) v(trip) v(vdd) v(charge)
.save v(xkavra.xcomparator.tail)

* gear, because with the trapezoidal rule one 1 ns step across run's fall flipped a closed
* latch of the clock generator and fired an edge that no clk edge asked for
.options method=gear

.control
set num_threads=1

* the run ends at the re-enable's first trip, the last event that a measure reads
stop when time > $&treenable when v(trip) > 1.2
tran 1n 40u
let half = v(vdd)[0]/2

* start-up from rest
meas tran en_rise when v(en)=$&half rise=1
meas tran trip_first when v(trip)=$&half rise=1
let startup_rest_us = (trip_first - en_rise)*1e6
meas tran vout_first_trip_v find v(vout) at=$&trip_first

* regulation window of 5 us after start-up
let window_end = trip_first + 5e-6
meas tran vout_avg_v avg v(vout) from=$&trip_first to=$&window_end
meas tran vout_max max v(vout) from=$&trip_first to=$&window_end
meas tran vout_min min v(vout) from=$&trip_first to=$&window_end
let ripple_mv = (vout_max - vout_min)*1e3
meas tran charge_start find v(charge) at=$&trip_first
meas tran charge_end find v(charge) at=$&window_end
let supply_ua = (charge_end - charge_start)*100e-12/5e-6*1e6

* voltage across the comparator's tail over the window
* read from the tail node, because the extracted comparator's devices are renumbered
let tail_drop = v(vdd) - v(xkavra.xcomparator.tail)
meas tran tail_headroom_v avg tail_drop from=$&trip_first to=$&window_end

* re-enable with the load still connected
meas tran en_rise_again when v(en)=$&half rise=2
meas tran trip_again when v(trip)=$&half rise=1 from=$&en_rise_again
let startup_reenable_us = (trip_again - en_rise_again)*1e6
meas tran vout_retrip_v find v(vout) at=$&trip_again

let startup_us = startup_rest_us
if startup_reenable_us > startup_us
  let startup_us = startup_reenable_us
end
print startup_rest_us startup_reenable_us startup_us vout_avg_v ripple_mv supply_ua tail_headroom_v
wrdata regulate.txt v(vout) v(trip) v(en)
.endc
.end
