* kavra_clockmon
.subckt kavra_clockmon clk en en_run vdd vss

* clock inverter, minimum
xclockn clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclockp clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* age of each clock level
* 10 mohm on about 60 ff is 0.6 us, so a node reaches vdd/2 some 0.4 us after clk stops at
* that level, against about 0.16 v after the 50 ns of a running half period
xagelowr vdd age_low vss sky130_fd_pr__res_xhigh_po w=0.35 l=1355
xagelowc age_low vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xagelown age_low clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xagehighr vdd age_high vss sky130_fd_pr__res_xhigh_po w=0.35 l=1355
xagehighc age_high vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xagehighn age_high clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* fresh and stale of each level
* the age nodes ramp slowly, so the first inverters have long pfets against the crowbar
xfreshlown fresh_low age_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfreshlowp fresh_low age_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstalelown stale_low fresh_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstalelowp stale_low fresh_low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreshhighn fresh_high age_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfreshhighp fresh_high age_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstalehighn stale_high fresh_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstalehighp stale_high fresh_high vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* en passed while both levels are fresh
* transmission gates with a pull-down behind each, in place of and gates, so that no
* series node floats
xpasslown en_low fresh_low en vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpasslowp en_low stale_low en vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xofflow en_low stale_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpasshighn en_both fresh_high en_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpasshighp en_both stale_high en_low vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffhigh en_both stale_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffer to the divider and comparator
xbuffern en_run_b en_both vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufferp en_run_b en_both vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn en_run en_run_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xoutp en_run en_run_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends kavra_clockmon
