kavra reenable: first decision after enable from partly decayed rails
.param tenable=1u tstop=4u

* supplies and inputs
vdd vdd 0 {vdd}
vss vss 0 0
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable+1n} {vdd})
renable enable_source en 1k
vreference reference_source 0 {vref}
rreference reference_source vref 10k

* rails held at 2.60, 2.80 and 2.95 v (below the trip) and 3.05 v (above it)
vrail1 rail1 0 2.60
vrail2 rail2 0 2.80
vrail3 rail3 0 2.95
vrail4 rail4 0 3.05

xdivider1 rail1 tap1 en vss vdd vss kavra_divider
xcomparator1 tap1 vref en trip1 run1 ready1 vdd vss kavra_comparator
xdivider2 rail2 tap2 en vss vdd vss kavra_divider
xcomparator2 tap2 vref en trip2 run2 ready2 vdd vss kavra_comparator
xdivider3 rail3 tap3 en vss vdd vss kavra_divider
xcomparator3 tap3 vref en trip3 run3 ready3 vdd vss kavra_comparator
xdivider4 rail4 tap4 en vss vdd vss kavra_divider
xcomparator4 tap4 vref en trip4 run4 ready4 vdd vss kavra_comparator

* wire and latch loads, estimates
ctap1 tap1 0 3f
ctap2 tap2 0 3f
ctap3 tap3 0 3f
ctap4 tap4 0 3f
ctrip1 trip1 0 20f
ctrip2 trip2 0 20f
ctrip3 trip3 0 20f
ctrip4 trip4 0 20f

.save v(en) v(vdd) v(trip1) v(trip2) v(trip3) v(trip4)

.control
set num_threads=1
tran 5n 4u
let half = v(vdd)[0]/2
let false_trips = 0
if vecmax(v(trip1)) > half
  let false_trips = false_trips + 1
end
if vecmax(v(trip2)) > half
  let false_trips = false_trips + 1
end
if vecmax(v(trip3)) > half
  let false_trips = false_trips + 1
end
let missed_trips = 0
if vecmax(v(trip4)) < half
  let missed_trips = 1
end
let wrong_decisions = false_trips + missed_trips
print false_trips missed_trips wrong_decisions

* enable to the first trip with the rail above the trip point, the ready delay
meas tran en_rise when v(en)=$&half rise=1
meas tran trip_rise when v(trip4)=$&half rise=1
let ready_us = (trip_rise - en_rise)*1e6
print ready_us
.endc
.end
