* kavra_divider
.subckt kavra_divider vout tap en level vdd vss

* five equal units of 1.00 megohm, tap above the bottom one
* the trip is 5 x vref with level low, and 4 x vref with level high, where xbypass shorts xr4
* 0.69 um keeps the poly parasitic low enough that the speed-up caps compensate the string
xr4 vout upper3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=317
xr3 upper3 upper2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=317
xr2 upper2 upper1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=317
xr1 upper1 tap vss sky130_fd_pr__res_xhigh_po w=0.69 l=317
xr0 tap foot vss sky130_fd_pr__res_xhigh_po w=0.69 l=317

* speed-up caps, three units across xr4 and one across xr3 to xr1, about 68 ff a unit
* each is the tap's own load over its own units: about 180 ff from the comparator's input pair
* and about 14 ff of drawn wiring in the two extracted cells, mostly the pair's tap gates to its
* tail. in series they make the 51 ff across the upper four that the first trip needed once both
* cells were extracted, and at 2.4 v xbypass shorts xr4 and its cap together, so that xlower
* alone compensates three units.
* a single 30 ff cap across the upper four left the tap 50 ns behind vout/5 on the start-up ramp
* at tt and fast, and 45 ff, matched to the schematic, let the first trip reach 3.058 v at tt.
* 5.7 um gives the drawn cells about the single 51 ff cap's lead on the same ramp at 3.0 v,
* and the tap leads vout/4 at 2.4 v at every corner
* the top cap is three units equal to xlower, so the 3 to 1 ratio matches
* no cap is switched, because a switched plate floats and the enable or disable kicks it
* bottom plates on vout and upper3, so that no plate parasitic loads the tap
xtop1 upper3 vout sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7
xtop2 upper3 vout sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7
xtop3 upper3 vout sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7
xlower tap upper3 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7

* level switch across xr4, on while level is high
* w/l of 20 gives 0.76 to 1.14 kohm at 2.4 v, at most 0.8 mv of trip. at w/l of 30 the off
* leakage was 1.1 pa at best at ff and 105 c, for lengths of 1 to 2 um, the drain junction
* adding what the longer channel saved, and w/l of 20 at 1.5 um holds it to 0.74 pa
xbypass upper3 bypass_b vout vout sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1.5 ad=4.35 as=8.7 pd=30.58 ps=61.16

* level inverter, minimum, since level only drives the shifter
xlevelbn level_b level vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlevelbp level_b level vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* level shifter to the vout domain, sized as the park's
* thick-oxide devices, because the switch gate swings over the whole rail
xshiftn bypass_b level vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshiftnb bypass level_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshiftp bypass_b bypass vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xshiftpb bypass bypass_b vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* level shifter loads
* as in the park, so that neither side is pulled below ground while level changes
xcbypass bypass_b vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 43 ff, bottom plate on vss
xcbypassb bypass vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ matches xcbypass

* foot, on while enabled
* 4 um keeps its 200 ohm at 0.02 % of the bottom unit, out of the trip
xfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the foot floats behind 1 mohm once xfoot is off, so the falling gate pulled it 0.23 v below
* vss at tt through the gate charge. a capacitor holds it
xcfoot foot vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 43 ff, bottom plate on vss

* tap hold at vdd while disabled
* vout drains into vdd through it, so the comparator inputs never see the rail
xhold tap en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends kavra_divider
