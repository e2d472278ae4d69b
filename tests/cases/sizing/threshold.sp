* stage switches at a near-zero drain bias, read by tests/test_sizing.py with the corner filled in
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {models}/parameters_fet_{process}.spice
.include {models}/parameters_res_{passives}.spice
.include {models}/parameters_cap_{passives}.spice
.include {models}/models_global.spice
.include {models}/models_fet.spice
.temp {temp}

vsource source 0 1.8
vgate gate 0 0.8
vdrain drain 0 1.75
xpmos drain gate source source sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
vsource_n source_n 0 0
vgate_n gate_n 0 1
vdrain_n drain_n 0 0.05
xnmos drain_n gate_n source_n source_n sky130_fd_pr__nfet_01v8 w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

.control
set num_threads=1
op
print @m.xpmos.msky130_fd_pr__pfet_01v8[vth] @m.xnmos.msky130_fd_pr__nfet_01v8[vth]
.endc
.end
