* pulldown extracted with an unlabelled net between two fingers, which the schematic has not got
.subckt pulldown drain1 gate1 source1 body1 drain2 gate2 source2 body2
X0 drain2 gate2 a_12_34 body2 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.15
X1 drain1 gate1 source1 body1 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X2 a_12_34 gate2 inner body2 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.15
R0 inner source2 1
.ends
