* kavra
.subckt kavra vdd vss clk en level vref vout trip

* clock gate and phases, one generator a stage
* stage 1's phases stop while level is high, sampled on the clk edges as run is, so its plates
* stop and start on whole edges whenever level changes
xclock clk run vss pa pb vdd vss kavra_clockgen
xclock1 clk run level pa1 pb1 vdd vss kavra_clockgen

* pump core
xcore pa pb pa1 pb1 ready level vout vdd vss kavra_core

* clock monitor
* en reaches the regulator only while clk toggles, so a stopped clock clears ready and the
* park holds v1 and vout at vdd, as when disabled
xmonitor clk en en_run vdd vss kavra_clockmon

* regulator
xdivider vout tap en_run level vdd vss kavra_divider
xcomparator tap vref en_run trip run ready vdd vss kavra_comparator

* output load, 20 pf of mim in ten 2 pf units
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

* estimated wire loads between blocks, until the blocks are drawn
cwclk clk vss 10f
cwpa pa vss 25f
cwpb pb vss 25f
cwpa1 pa1 vss 25f
cwpb1 pb1 vss 25f
cwlevel level vss 10f
cwen en vss 10f
cwenrun en_run vss 30f
cwrun run vss 10f
cwready ready vss 30f
cwtrip trip vss 15f
cwtap tap vss 3f
cwvref vref vss 10f
cwvout vout vss 60f

.ends kavra
