* kavra_divider
.subckt kavra_divider vout tap en vdd vss

* five equal units of 1.00 megohm, tap above the bottom one
* the trip is 5 x vref, and 0.69 um keeps the poly parasitic low enough
* that one speed-up cap compensates the string
xr4 vout upper3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=317
xr3 upper3 upper2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=317
xr2 upper2 upper1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=317
xr1 upper1 tap vss sky130_fd_pr__res_xhigh_po w=0.69 l=317
xr0 tap foot vss sky130_fd_pr__res_xhigh_po w=0.69 l=317

* speed-up cap across the upper four, about 51 ff
* a quarter of the tap's own load: about 180 ff from the comparator's input pair, and about
* 14 ff of drawn wiring in the two extracted cells, mostly the pair's tap gates to its tail.
* a 30 ff cap left the tap 50 ns behind vout/5 on the start-up ramp at tt and fast, and the
* 45 ff cap that matched the schematic let the first trip reach 3.058 v at tt once both cells
* were extracted.
* bottom plate on vout, where its parasitic does no harm
xspeedup tap vout sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9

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
