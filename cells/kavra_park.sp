* kavra_park
.subckt kavra_park en level v1 vout a1 b1 a2 b2 vdd vss

* enable inverter
xni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level inverter
xnv levelb level vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpv levelb level vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage 1 release, en and not level
* a transmission gate with a pull-down behind it in place of a nor, so that no series node floats.
* minimum devices here and in the level inverter, each drives a gate or two
xnt release1 en levelb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpt release1 enb levelb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xno release1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb release1b release1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb release1b release1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* level shifters to the vout domain
* thick-oxide devices, because gate to vout spans the whole rail at the moment a release ends
xnl1 hold1 release1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr1 hold1b release1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl1 hold1 hold1b vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpr1 hold1b hold1 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnl2 hold2 enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr2 hold2b en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl2 hold2 hold2b vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpr2 hold2b hold2 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* level shifter loads
* neither output has a driver while its nmos turns off and the opposite pmos has not yet turned
* on, so the falling gate edge pulled the output 0.54 v below ground through the gate charge
xchold1 hold1 vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 43 ff, bottom plate on vss
xchold1b hold1b vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ matches xchold1
xchold2 hold2 vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ matches xchold1
xchold2b hold2b vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ matches xchold1

* hold switches
* vdd to v1 to vout in series, so each stage output stays at or above its input. at 2.4 v xp1
* parks stage 1 and stage 2 runs alone from v1, because behind xp1 it delivers 13.9 ua at slow
* against stage 1's 10.0 ua behind xp2
xp1 v1 hold1 vdd vout sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ stage 2's intake pulls v1 27 mv under vdd on average at slow (90 mv at w=4) and 0.22 v at peak at ff -40 c, across stage 1's p-well junction (0.28 v at w=4)
xp2 vout hold2 v1 vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pump-node switches, stage 1's with xp1 and stage 2's while en is low
* the plates stop with one of them high, and the pump node above it would rest on its own drain
* junction, 0.38 v over v1 or 0.45 v over vout at ff -40 c, for the whole off time. each switch
* joins a pump node to its stage output, its body at that output. its p+ drain sits on the pump
* node, so it is forward-biased with the stage pmos drains (0.848 v at start-up and 0.490 v in
* regulation at ff -40 c), and drawn in its own thick-oxide n-well it injects that into the substrate
xd1a a1 hold1 v1 v1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the pump node trails v1 by 0.21 v as xp1 takes v1 to vdd at ff -40 c (0.34 v at w=0.42)
xd1b b1 hold1 v1 v1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xd1a
xd2a a2 hold2 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the pump node has the whole off time to settle and vsg stays under 0.5 v in regulation
xd2b b2 hold2 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xd2a

.ends kavra_park
