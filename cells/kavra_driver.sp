.subckt kavra_driver in out vdd vss

* input inverter
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, input load about 2.5 ff
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ quick mid rise, so the falling plate lags little

* plate inverter
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ fall 2.0 to 4.1 ns into 1.1 pf
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.28 as=1.28 pd=9.38 ps=9.38 $ rise 2.1 to 4.8 ns into 1.1 pf

.ends kavra_driver
