* kavra_comparator
.subckt kavra_comparator tap vref en trip run ready vdd vss

* enable buffers
xenablebn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenablebp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenablen en_buf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenablep en_buf en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias, 1 ua at typical
* the unit is wide so that the tail keeps saturation on 0.2 v at slow
xbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbias pbias bias_foot vss sky130_fd_pr__res_xhigh_po w=0.69 l=238
xbiason bias_foot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tail, four bias units for 4 ua
xtail1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail parked at vdd while disabled
* the stage then follows it high through the vref side and the mirror is off, so no
* current flows, and at enable the tail falls, which kicks the tap down and not above vdd
xtailoff tail en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair in its own n-well, tied to the tail
* w x l of 40.6 um2 holds the pair to 2.4 mv sigma, and 14 um is narrow enough
* that the pair would miss 5 mv at minimum length
* the tap drives the mirror side, where the swing is small, to keep kickback off the tap
xintap mirror tap tail tail sky130_fd_pr__pfet_01v8_lvt w=14 l=2.9 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinref stage vref tail tail sky130_fd_pr__pfet_01v8_lvt w=14 l=2.9 ad=4.06 as=4.06 pd=28.58 ps=28.58

* mirror load
* 9 um2 at w/l of 1, which leaves the pair 0.3 v of drain headroom at fast
xmirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload stage mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58


* decision inverter
* the stage only reaches the tail voltage when high, so a long pmos limits the crowbar
xdecisionn above_b stage vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdecisionp above_b stage vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* both polarities buffered for the trip and run gates
* they share charge with trip and run when ready rises, and the decision node alone
* dipped to 0.66 v there and flipped above, so trip pulsed high on a rail below the trip
xaboven above above_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xabovep above above_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbelown below above vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbelowp below above vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ready delay, 1.6 us at typical with the schmitt threshold
* at least seven times the tap's settling time constant at every corner, charged from en_buf
* so that nothing flows while disabled, and cleared at once by en_b
xrready en_buf ready_rc vss sky130_fd_pr__res_xhigh_po w=0.69 l=548
* bottom plate on vss, so it needs no parasitic estimate
xcready ready_rc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xclear ready_rc en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ready threshold, a schmitt trigger
* the rc ramp is about 1 us long, and a plain inverter passed it to run as a 150 ns edge
xreadyp1 ready_p ready_rc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreadyp2 ready_b ready_rc ready_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreadyp3 ready_p ready_b vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreadyn1 ready_n ready_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreadyn2 ready_b ready_rc ready_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreadyn3 ready_n ready_b vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ready out, releases the park switches in the core
xreadyon ready ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreadyop ready ready_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trip and run, the decision passed while ready and held low before
* transmission gates in place of nor gates, because a nor's series node floats while both
* pfets are off, and the gate edges kicked it more than 1 v past the rails at fast
xtripn trip ready above vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtripp trip ready_b above vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtripoff trip ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrunn run ready below vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrunp run ready_b below vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrunoff run ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends kavra_comparator
