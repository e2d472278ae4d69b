kavra offset: static trip of the divider and comparator by a slow ramp of vout

.param tenable=0.2u tstart=2u tstop=22u vstart=2.8 vstop=3.2

* supplies and inputs
vdd vdd 0 {vdd}
vss vss 0 0
venable enable_source 0 pulse(0 {vdd} {tenable} 1n 1n 1 2)
renable enable_source en 1k
vreference reference_source 0 {vref}
rreference reference_source vref 10k

* rail, ramped through the trip after the ready delay
* 2.8 to 3.2 v keeps a minimum-length input pair's trip inside the ramp too
vrail rail_source 0 pwl(0 {vstart} {tstart} {vstart} {tstop} {vstop})
rrail rail_source vout 1k
crail vout 0 22p

xdivider vout tap en vss vdd vss kavra_divider
xcomparator tap vref en trip run ready vdd vss kavra_comparator

* wire and latch loads, estimates
ctap tap 0 3f
ctrip trip 0 20f
crun run 0 15f

.save v(tap) v(vref) v(vout) v(trip) v(vdd)

.control
set num_threads=1

* every measure reads the first trip, so the run ends there
stop when v(trip) > 1.2
tran 2n 22u
let half = v(vdd)[0]/2
meas tran trip_time when v(trip)=$&half rise=1
meas tran tap_at_trip find v(tap) at=$&trip_time
meas tran vref_at_trip find v(vref) at=$&trip_time
meas tran vout_at_trip find v(vout) at=$&trip_time
let offset_mv = (tap_at_trip - vref_at_trip)*1e3
let trip_mv = vout_at_trip*1e3
print offset_mv trip_mv
.endc
.end
