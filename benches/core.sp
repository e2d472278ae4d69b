kavra core: drawn pump core clocked on every edge, open-loop output at the load and divider current
.include $ROOT/cells/kavra_core.sp
.include $ROOT/cells/kavra_park.sp
.include $ROOT/cells/kavra_clockgen.sp

.param tstart=1u

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* clock generator with run held high, so every clk edge reaches the plates
vclock clock_source 0 pulse(0 {vdd} {tstart} 1n 1n {0.5/fclk-1n} {1/fclk})
rclock clock_source clk 1k
vrun run_source 0 {vdd}
rrun run_source run 1k
xclock clk run vss pa pb vdd vss kavra_clockgen

* park holds v1 and vout at vdd until the clock starts
vready ready_source 0 pwl(0 0 {tstart} 0 {tstart+1n} {vdd})
rready ready_source ready 1k

* both stages from the one generator, at the upper level
xcore pa pb pa pb ready vss vout vdd vss kavra_core

* load: the macro's 20 pf of mim in ten 2 pf units, load-switch gates, and the load plus 1 ua for divider and bleed
xload1 vout vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xload2 vout vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xload3 vout vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xload4 vout vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xload5 vout vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xload6 vout vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xload7 vout vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xload8 vout vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xload9 vout vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xload10 vout vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
cgates vout 0 2p
iload vout 0 {iload+1u}

.save v(vout)

.control
set num_threads=1
tran 2n 30u
meas tran vout_open_v avg v(vout) from=28u to=30u
print vout_open_v
.endc
.end
