* kavra_clockgen
.subckt kavra_clockgen clk run stop pa pb vdd vss

* clock input, minimum sizes with the pfet at twice the nfet for even edges
xnc1 clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc1 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnc2 early clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc2 early clkn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* edge order
* each edge closes one latch (early), moves the select (select) and then opens the other
* latch (late). 0.36 ns (fast) to 1.5 ns (slow) from close to select keep a latch from being
* selected while still transparent, which would let q race around the toggle loop. the delay
* comes from minimum inverters into mim loads, because long-channel inverters kicked their
* outputs 0.25 V past the rails through their own gate capacitance.
xnw1 wait1 early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpw1 wait1 early vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcw1 wait1 vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ about 11 ff, 0.1 ns a stage at fast, bottom plate on vss
xnw2 wait2 wait1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpw2 wait2 wait1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcw2 wait2 vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xnw3 wait3 wait2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpw3 wait3 wait2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcw3 wait3 vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xnw4 select wait3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpw4 select wait3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xns1 selectn select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps1 selectn select vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xns2 late selectn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps2 late selectn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* late only opens a latch, so its edges are slowed with a mim load. at full speed they
* kicked open1n and open2n up to 0.09 V above vdd through the gates of the nor and the nand.
xcs2 late vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ about 11 ff, no timing hazard on opening, bottom plate on vss

* latch enables, closed on early and opened on late
* late always follows early, so it drives the output side of each stack and the series node
* floats only near the rail it was discharged to
xnr1 open1 early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnr2 open1 late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpr1 open1 late nor1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr2 nor1 early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr3 open1n open1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpr3 open1n open1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnf1 open2n late nand1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnf2 nand1 early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpf1 open2n early vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpf2 open2n late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnf3 open2 open2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpf3 open2 open2n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* run gating
* both latches take q xnor fire, so q toggles on an edge while run is high and stop is low and
* holds otherwise. stop joins run ahead of the latches, so both are sampled alike on each edge.
* a transmission-gate mux leaves no series node to float while fire and q change independently
xng1 runn run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg1 runn run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* fire, a nor of runn and stop
* run and stop change in either order, so a series pull-up always has an order that leaves its
* shared node floating at vdd. with stop on the vdd side it was kicked 0.16 V above vdd when stop
* rose with run low (fast, -40 C). one pfet that passes run while stop is low does the same job
* with no series node, and run charges fire through it
xng4 fire runn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xng5 fire stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg4 fire stop run vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfets, as in the inverters
xng6 firen fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg6 firen fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* toggle mux
xng2 toggle fire q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg2 toggle firen q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xng3 toggle firen qn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg3 toggle fire qn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* rising-edge latch, minimum devices with the feedback through a gate
xnl1 toggle open1 risex vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpl1 toggle open1n risex vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnl2 risey risex vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpl2 risey risex vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnl3 risef risey vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpl3 risef risey vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnl4 risef open1n risex vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpl4 risef open1 risex vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* falling-edge latch
xnl5 toggle open2 fallx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpl5 toggle open2n fallx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnl6 fally fallx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpl6 fally fallx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnl7 fallf fally vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpl7 fallf fally vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnl8 fallf open2n fallx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpl8 fallf open2 fallx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* decision detectors
* strong nfet against a long pfet puts the threshold 0.17 V (slow) to 0.37 V (fast) below the
* latch inverters. an undecided latch rests at the inverter threshold, where neither detector
* reads low, so set and reset stay off and q holds until the latch has decided.
* one 2 um pfet stands in for two 1 um pfets in series, whose shared node floated above vdd.
* 32 ff of mim holds the kick of the long pfet's gate charge on each output near 0.1 V.
xnk1 risexlow risex vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpk1 risexlow risex vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same pull-up as two 1 um in series
xck1 risexlow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 32 ff, bottom plate on vss
xnk2 riseylow risey vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpk2 riseylow risey vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same pull-up as two 1 um in series
xck2 riseylow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 32 ff, bottom plate on vss
xnk3 fallxlow fallx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpk3 fallxlow fallx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same pull-up as two 1 um in series
xck3 fallxlow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 32 ff, bottom plate on vss
xnk4 fallylow fally vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpk4 fallylow fally vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same pull-up as two 1 um in series
xck4 fallylow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 32 ff, bottom plate on vss

* set and reset from the selected latch, transmission-gate muxes on select
* while select rises, both pfets of a mux are off until selectn falls, and its output
* floated at vdd and was kicked 0.1 V above it. the mim on each output holds that kick near
* 0.03 V and slows the set and reset edges, which pulled q and qn 0.08 V below ground.
xnu1 set select risexlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu1 set selectn risexlow vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnu2 set selectn fallxlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu2 set select fallxlow vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnv1 reset select riseylow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpv1 reset selectn riseylow vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnv2 reset selectn fallylow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpv2 reset select fallylow vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcu1 set vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ about 11 ff, a third of the detector's 32 ff, bottom plate on vss
xcv1 reset vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ matches xcu1

* phase latch, driving the toggle mux and one phase nand each
* set and reset overpower the cross-coupled pair, which has no series node
xnq1 q qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpq1 q qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnq2 qn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpq2 qn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnq3 qn set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about six times the 0.42 um latch pfet
xnq4 q reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xnq3

* phase nands
* 1.5 um drives about 20 fF of driver input and wire in about 0.3 ns at the slow corner.
* the delayed phase always turns its nfet off after q, so it sits at the output side
xna1 pa pbd na vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xna2 na qn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpa1 pa qn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpa2 pa pbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnb1 pb pad nb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnb2 nb q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb1 pb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb2 pb pad vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* overlap delay
* pa and pb are both high for this chain's delay plus one nand at every transition.
* minimum devices keep it short, because the driver's falling plate leads the rising
* one and the plates must cross near mid-swing to share the stage threshold.
* pa3 and pb3 each carry a mim. with minimum stages and no load, each fast edge kicked the
* next node up to 0.1 V past vdd, most at pa3, pb3, pad and pbd. the mim adds about 0.05 ns
* to the overlap at fast.
xnd1 pa1 pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd1 pa1 pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd2 pa2 pa1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd2 pa2 pa1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd3 pa3 pa2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd3 pa3 pa2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcd3 pa3 vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ about 11 ff, slows the edge into the last stage, bottom plate on vss
xnd4 pad pa3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd4 pad pa3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnd5 pb1 pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd5 pb1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd6 pb2 pb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd6 pb2 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd7 pb3 pb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd7 pb3 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcd7 pb3 vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ matches xcd3
xnd8 pbd pb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd8 pbd pb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends kavra_clockgen
