* kavra_park
.subckt kavra_park en v1 vout a1 b1 a2 b2 vdd vss

* enable inverter
xni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level shifter to the vout domain
* thick-oxide devices, because gate to vout spans the whole rail at the moment en falls
xnl hold enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr holdb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl hold holdb vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpr holdb hold vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* level shifter loads
* neither output has a driver while its nmos turns off and the opposite pmos has not yet turned
* on, so the falling gate edge pulled holdb 0.54 v below ground through the gate charge
xchold hold vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 43 ff, bottom plate on vss
xcholdb holdb vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ matches xchold

* hold switches, on while en is low
* vdd to v1 to vout in series, so each stage output stays at or above its input
xp1 v1 hold vdd vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 vout hold v1 vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pump-node switches, on while en is low
* the plates stop with one of them high, and the pump node above it would rest on its own drain
* junction, 0.38 v over v1 or 0.45 v over vout at ff -40 c, for the whole off time. each switch
* joins a pump node to its stage output, with the stage's own pmos n-well as its body, so running
* it adds no junction that the stage does not already have
xd1a a1 hold v1 v1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the pump node has the whole off time to settle and vsg stays under 0.5 v in regulation
xd1b b1 hold v1 v1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xd1a
xd2a a2 hold vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xd1a
xd2b b2 hold vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xd1a

.ends kavra_park
