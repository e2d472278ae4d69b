* pulldown as drawn in the schematic
.subckt pulldown drain1 gate1 source1 body1 drain2 gate2 source2 body2
xfirst drain1 gate1 source1 body1 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xsecond drain2 gate2 inner body2 sky130_fd_pr__nfet_01v8 w=1 l=0.15
rinner inner source2 1
.ends pulldown
