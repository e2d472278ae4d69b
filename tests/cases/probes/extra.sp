* one more device, which the probes of circuit.sp leave out
xextra d1 g2 s1 b2 sky130_fd_pr__nfet_01v8 w=1 l=0.15
