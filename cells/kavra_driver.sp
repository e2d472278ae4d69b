.subckt kavra_driver in out vdd vss

* input inverter
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, input load about 2.5 ff
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ quick mid rise, so the falling plate lags little

* plate inverter
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ fall 2.0 to 4.1 ns into 1.1 pf
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.28 as=1.28 pd=9.38 ps=9.38 $ rise 2.1 to 4.8 ns into 1.1 pf

* hold pmos
* the other plate's rise lifts this plate through the pump nodes before its own input falls. a
* second pmos, gated by a nand of in and out, holds the high plate then. it turns on only once out
* is past mid-swing, so the start of the rise, which kicks the other plate, stays as slow as
* before. a wider xp2 instead sped the whole rise and raised the lift from 0.10 to 0.18 v
xn3 hold out stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71 $ out at the output side, so stack floats only near vdd
xn4 stack in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42
xp3 hold in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=1.79 ps=3.58 $ turns xp5 off in step with mid as in falls
xp4 hold out vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=1.79 ps=3.58 $ shares xp3's diffusion
xp5 out hold vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.55 as=2.55 pd=18.18 ps=18.18 $ holds the lift near 0.06 v

.ends kavra_driver
