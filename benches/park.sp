kavra park: the park alone on the core's loads, released and parked by ready and by level
.include $ROOT/cells/kavra_park.sp

.param vrun1={(3.0+vdd)/2}
.param trelease1=0.5u tdown1=1.4u tup1=2.2u tdown2=3.1u tup2=3.9u tpark1=4.8u trelease2=5.3u tpark2=6.25u

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ready from the comparator's output inverter, its input from a source through 1 kohm
vready ready_source 0 pwl(0 {vdd} {trelease1} {vdd} {trelease1+1n} 0 {tpark1} 0 {tpark1+1n} {vdd}
+ {trelease2} {vdd} {trelease2+1n} 0 {tpark2} 0 {tpark2+1n} {vdd})
rready ready_source ready_b 1k
xreadyn ready ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreadyp ready ready_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwready ready vss 30f

* level pin through 1 kohm, high for 2.4 v
vlevel level_source 0 pwl(0 0 {tdown1} 0 {tdown1+1n} {vdd} {tup1} {vdd} {tup1+1n} 0
+ {tdown2} 0 {tdown2+1n} {vdd} {tup2} {vdd} {tup2+1n} 0)
rlevel level_source level 1k
cwlevel level vss 30f

xpark ready level v1 vout a1 b1 a2 b2 vdd vss kavra_park

* pump stand-in
* the stages are not clocked here, so v1 and vout are lifted to their regulated levels through
* switches that open as each stage stops, stage 1 when ready falls or level rises and stage 2 when
* ready falls. v1 runs midway between vdd and 3.0 v. the node over each high plate is held at its
* stage output while the stage runs, where the pump leaves it, so that the park alone has to take
* it down. while stage 1 is parked its lift rests at vdd, and vout falls to 2.4 v
vlift1 lift1 0 pwl(0 {vdd} {trelease1+0.1u} {vdd} {trelease1+0.6u} {vrun1}
+ {tdown1} {vrun1} {tdown1+50n} {vdd} {tup1+0.1u} {vdd} {tup1+0.6u} {vrun1}
+ {tdown2} {vrun1} {tdown2+50n} {vdd} {tup2+0.1u} {vdd} {tup2+0.6u} {vrun1}
+ {tpark1} {vrun1} {tpark1+50n} {vdd} {trelease2+0.1u} {vdd} {trelease2+0.6u} {vrun1})
vlift2 lift2 0 pwl(0 {vdd} {trelease1+0.1u} {vdd} {trelease1+0.6u} 3.0
+ {tdown1} 3.0 {tdown1+0.5u} 2.4 {tup1+0.1u} 2.4 {tup1+0.6u} 3.0
+ {tdown2} 3.0 {tdown2+0.5u} 2.4 {tup2+0.1u} 2.4 {tup2+0.6u} 3.0
+ {tpark1} 3.0 {tpark1+50n} {vdd} {trelease2+0.1u} {vdd} {trelease2+0.6u} 3.0)
vpumping1 pumping1 0 pwl(0 0 {trelease1+0.1u} 0 {trelease1+0.1u+1n} 1 {tdown1} 1 {tdown1+1n} 0
+ {tup1+0.1u} 0 {tup1+0.1u+1n} 1 {tdown2} 1 {tdown2+1n} 0 {tup2+0.1u} 0 {tup2+0.1u+1n} 1 {tpark1} 1 {tpark1+1n} 0
+ {trelease2+0.1u} 0 {trelease2+0.1u+1n} 1 {tpark2} 1 {tpark2+1n} 0)
vpumping2 pumping2 0 pwl(0 0 {trelease1+0.1u} 0 {trelease1+0.1u+1n} 1 {tpark1} 1 {tpark1+1n} 0
+ {trelease2+0.1u} 0 {trelease2+0.1u+1n} 1 {tpark2} 1 {tpark2+1n} 0)
slift1 lift1 v1 pumping1 0 pump
slift2 lift2 vout pumping2 0 pump
shigh1 v1 a1 pumping1 0 pump
shigh2 vout a2 pumping2 0 pump
.model pump sw vt=0.5 vh=0 ron=2k roff=1e12

* stages with their plates stopped, one plate of each high, as the pump leaves them
xdrva1 vdd pla1 vdd vss kavra_driver
xdrvb1 vss plb1 vdd vss kavra_driver
xdrva2 vdd pla2 vdd vss kavra_driver
xdrvb2 vss plb2 vdd vss kavra_driver
cwpa1 pla1 vss 10f
cwpb1 plb1 vss 10f
cwpa2 pla2 vss 10f
cwpb2 plb2 vss 10f
xstage1 vdd v1 pla1 plb1 a1 b1 kavra_stage
xstage2 v1 vout pla2 plb2 a2 b2 kavra_stage

* well junctions as in kavra_core
dpw1 vdd v1 pwell_dnwell area=88.14 pj=38.2
dsub1 vss v1 substrate_dnwell area=287.43 pj=72.8
dpw2 v1 vout pwell_dnwell area=88.14 pj=38.2
dsub2 vss vout substrate_dnwell area=287.43 pj=72.8
.model pwell_dnwell d (is=1.4693e-17 jsw=7.41e-18 n=1.0791 cjo={sw_pw_dnw_cj*1e-12} m=0.33982 vj=0.58758
+ cjsw=3.743e-16 mjsw=0.23357 php=0.5348 bv=16.38 ibv=1e-10 xti=3 eg=1.17)
.model substrate_dnwell d (is=6.1049e-17 jsw=8.1115e-16 n=1.0791 cjo={sw_dnw_sub_cj*1e-12} m=0.49 vj=0.5348
+ cjsw=8.1664e-16 mjsw=0.20024 php=0.5348 bv=16.95 ibv=1e-10 xti=1 eg=1.17)

* v1 reservoir and bleed as in kavra_core
xres v1 vss sky130_fd_pr__cap_mim_m3_1 w=38.75 l=38.75
xbleed v1 vdd vss sky130_fd_pr__res_xhigh_po w=0.35 l=1355

* output load as in kavra, load-switch gates and the load current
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
cwvout vout vss 60f
cgates vout 0 2p
iload vout 0 {iload}

.save v(vdd) v(vss) v(ready) v(level) v(v1) v(vout) v(a1) v(b1) v(a2) v(b2)
+ v(xpark.enb) v(xpark.levelb) v(xpark.release1) v(xpark.release1b)
+ v(xpark.hold1) v(xpark.hold1b) v(xpark.hold2) v(xpark.hold2b)

.control
set num_threads=1

* steps under 10 ps, short enough for the trapezoidal rule on the level shifters' nodes. at
* exactly 10 ps the run stopped at the second park with a time step too small
tran 0.01n 6.7u 0 9.7p
let half = v(vdd)[0]/2
let after = time ge 0.2u
let before = 1 - after

* every source and drain junction of the park to its own body, forward while positive
let junction_forward_v = -10
foreach node enb levelb release1 release1b hold1 hold1b hold2 hold2b
  let junction_{$node}_vss_v = vecmax((v(vss)-v(xpark.$node))*after-10*before)
  let junction_forward_v = max(junction_forward_v, junction_{$node}_vss_v)
end
foreach node enb levelb release1 release1b
  let junction_{$node}_vdd_v = vecmax((v(xpark.$node)-v(vdd))*after-10*before)
  let junction_forward_v = max(junction_forward_v, junction_{$node}_vdd_v)
end
foreach node hold1 hold1b hold2 hold2b
  let junction_{$node}_vout_v = vecmax((v(xpark.$node)-v(vout))*after-10*before)
  let junction_forward_v = max(junction_forward_v, junction_{$node}_vout_v)
end
foreach node vdd v1 a2 b2
  let junction_{$node}_vout_v = vecmax((v($node)-v(vout))*after-10*before)
  let junction_forward_v = max(junction_forward_v, junction_{$node}_vout_v)
end
foreach node a1 b1
  let junction_{$node}_v1_v = vecmax((v($node)-v(v1))*after-10*before)
  let junction_forward_v = max(junction_forward_v, junction_{$node}_v1_v)
end

* lowest levels of the level shifters
foreach node hold1 hold1b hold2 hold2b
  let {$node}_min_v = vecmin(v(xpark.$node)*after+10*before)
end

* edges of ready and level
meas tran ready_rise1 when v(ready)=$&half rise=1
meas tran ready_rise2 when v(ready)=$&half rise=2
meas tran ready_fall1 when v(ready)=$&half fall=1
meas tran ready_fall2 when v(ready)=$&half fall=2
meas tran level_rise1 when v(level)=$&half rise=1
meas tran level_rise2 when v(level)=$&half rise=2
meas tran level_fall1 when v(level)=$&half fall=1
meas tran level_fall2 when v(level)=$&half fall=2

* each gate parks when it falls below half of vout and is released when it rises above it
let hold1_margin = v(xpark.hold1) - v(vout)/2
let hold2_margin = v(xpark.hold2) - v(vout)/2
meas tran hold1_on1 when hold1_margin=0 fall=1 from=$&ready_fall1
meas tran hold1_on2 when hold1_margin=0 fall=1 from=$&ready_fall2
meas tran hold1_on3 when hold1_margin=0 fall=1 from=$&level_rise1
meas tran hold1_on4 when hold1_margin=0 fall=1 from=$&level_rise2
meas tran hold1_off1 when hold1_margin=0 rise=1 from=$&ready_rise1
meas tran hold1_off2 when hold1_margin=0 rise=1 from=$&ready_rise2
meas tran hold1_off3 when hold1_margin=0 rise=1 from=$&level_fall1
meas tran hold1_off4 when hold1_margin=0 rise=1 from=$&level_fall2
meas tran hold2_on1 when hold2_margin=0 fall=1 from=$&ready_fall1
meas tran hold2_on2 when hold2_margin=0 fall=1 from=$&ready_fall2
meas tran hold2_off1 when hold2_margin=0 rise=1 from=$&ready_rise1
meas tran hold2_off2 when hold2_margin=0 rise=1 from=$&ready_rise2
let hold1_park_ready_ns = max(hold1_on1 - ready_fall1, hold1_on2 - ready_fall2)*1e9
let hold1_park_level_ns = max(hold1_on3 - level_rise1, hold1_on4 - level_rise2)*1e9
let hold1_release_ready_ns = max(hold1_off1 - ready_rise1, hold1_off2 - ready_rise2)*1e9
let hold1_release_level_ns = max(hold1_off3 - level_fall1, hold1_off4 - level_fall2)*1e9
let hold2_park_ns = max(hold2_on1 - ready_fall1, hold2_on2 - ready_fall2)*1e9
let hold2_release_ns = max(hold2_off1 - ready_rise1, hold2_off2 - ready_rise2)*1e9

* levels before each park, at 2.4 v and while parked
meas tran vout_running_v find v(vout) at=4.79u
meas tran v1_running_v find v(v1) at=4.79u
meas tran vout_lower_v find v(vout) at=2.19u
meas tran v1_lower_v find v(v1) at=2.19u
meas tran vout_parked_v find v(vout) at=5.29u

print junction_forward_v
+ junction_enb_vss_v junction_levelb_vss_v junction_release1_vss_v junction_release1b_vss_v
+ junction_hold1_vss_v junction_hold1b_vss_v junction_hold2_vss_v junction_hold2b_vss_v
+ junction_enb_vdd_v junction_levelb_vdd_v junction_release1_vdd_v junction_release1b_vdd_v
+ junction_hold1_vout_v junction_hold1b_vout_v junction_hold2_vout_v junction_hold2b_vout_v
+ junction_vdd_vout_v junction_v1_vout_v junction_a2_vout_v junction_b2_vout_v junction_a1_v1_v junction_b1_v1_v
print hold1_min_v hold1b_min_v hold2_min_v hold2b_min_v
print hold1_park_ready_ns hold1_park_level_ns hold1_release_ready_ns hold1_release_level_ns hold2_park_ns hold2_release_ns
print vout_running_v v1_running_v vout_lower_v v1_lower_v vout_parked_v
.endc
.end
