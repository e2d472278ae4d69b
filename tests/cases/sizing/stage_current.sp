* kavra_stage schematic between held in and out, ideal plates, read by tests/test_sizing.py with the corner filled in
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
.include {models}/models_capacitors.spice
.include {cells}/kavra_stage.sp
.temp {temp}

vin in 0 {v1}
vout out 0 {vout}

* 2 ns plate edges at 10 MHz, the rising plate ahead of the falling one
vpa pla 0 pulse(0 {vdd} 0 2n 2n 49n 100n)
vpb plb 0 pulse({vdd} 0 1n 2n 2n 49n 100n)
xstage in out pla plb a b kavra_stage

.control
set num_threads=1
tran 0.1n 3u
meas tran stage_current avg i(vout) from=1u to=3u
.endc
.end
