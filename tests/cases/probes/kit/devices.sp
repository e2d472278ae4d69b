* stand-ins for the kit's devices, so that a deck runs without the models
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
rchannel d s 1g
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
rchannel d s 1g
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1
rchannel d s 1g
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
rplate c0 c1 1g
.ends
