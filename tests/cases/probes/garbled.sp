* an instance that names its device but no nodes
xbroken sky130_fd_pr__nfet_01v8 w=1 l=0.15
