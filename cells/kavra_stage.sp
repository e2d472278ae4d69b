.subckt kavra_stage in out pla plb a b

* nmos latch, p-well at in
* l=0.35 because nfet_01v8 has a higher threshold at minimum length, and in regulation the gate drive is only the stage lift
xmna a b in in sky130_fd_pr__nfet_01v8 w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 4 x 8 um, clamps the falling node within 0.25 v at ff
xmnb b a in in sky130_fd_pr__nfet_01v8 w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ matches xmna

* pmos latch, n-well and deep n-well at out
xmpa a b out out sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ minimum l for the lowest |vtp|, 8 x 8 um to hold the rising node near out
xmpb b a out out sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ matches xmpa

* pump capacitors, 0.5 pf halves
xca1 a pla sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ 1.0 pf a node, set by the threshold-limited transfer at slow
xca2 a pla sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcb1 b plb sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcb2 b plb sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

.ends kavra_stage
