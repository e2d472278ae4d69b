kavra park: the park alone on the core's loads, released and parked twice by ready
.include $ROOT/cells/kavra_park.sp

.param trelease1=0.5u tpark1=3u trelease2=4u tpark2=6u tstop=7u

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

xpark ready v1 vout a1 b1 a2 b2 vdd vss kavra_park

* pump stand-in
* the stages are not clocked here, so v1 and vout are lifted to their regulated levels through
* switches that open when ready falls, as the pump stops with run
vlift1 lift1 0 pwl(0 {vdd} {trelease1+0.1u} {vdd} {trelease1+1.1u} 2.4 {trelease2} 2.4 {trelease2+0.1u} {vdd} {trelease2+1.1u} 2.4)
vlift2 lift2 0 pwl(0 {vdd} {trelease1+0.1u} {vdd} {trelease1+1.1u} 3.0 {trelease2} 3.0 {trelease2+0.1u} {vdd} {trelease2+1.1u} 3.0)
vpumping pumping 0 pwl(0 0 {trelease1+0.1u} 0 {trelease1+0.1u+1n} 1 {tpark1} 1 {tpark1+1n} 0
+ {trelease2+0.1u} 0 {trelease2+0.1u+1n} 1 {tpark2} 1 {tpark2+1n} 0)
slift1 lift1 v1 pumping 0 pump
slift2 lift2 vout pumping 0 pump
.model pump sw vt=0.5 vh=0 ron=10k roff=1e12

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

.save v(vdd) v(vss) v(ready) v(v1) v(vout) v(xpark.enb) v(xpark.hold) v(xpark.holdb)

.control
set num_threads=1

* 10 ps steps, short enough for the trapezoidal rule on the level shifter's nodes
tran 0.01n 7u
let half = v(vdd)[0]/2
let after = time ge 0.2u
let before = 1 - after

* every source and drain junction of the park to its own body, forward while positive
let junction_enb_vss_v = vecmax((v(vss)-v(xpark.enb))*after-10*before)
let junction_enb_vdd_v = vecmax((v(xpark.enb)-v(vdd))*after-10*before)
let junction_hold_vss_v = vecmax((v(vss)-v(xpark.hold))*after-10*before)
let junction_holdb_vss_v = vecmax((v(vss)-v(xpark.holdb))*after-10*before)
let junction_hold_vout_v = vecmax((v(xpark.hold)-v(vout))*after-10*before)
let junction_holdb_vout_v = vecmax((v(xpark.holdb)-v(vout))*after-10*before)
let junction_vdd_vout_v = vecmax((v(vdd)-v(vout))*after-10*before)
let junction_v1_vout_v = vecmax((v(v1)-v(vout))*after-10*before)
let junction_forward_v = max(junction_enb_vss_v, junction_enb_vdd_v)
foreach name junction_hold_vss_v junction_holdb_vss_v junction_hold_vout_v junction_holdb_vout_v junction_vdd_vout_v junction_v1_vout_v
  let junction_forward_v = max(junction_forward_v, $name)
end

* lowest levels of the level shifter
let hold_min_v = vecmin(v(xpark.hold)*after+10*before)
let holdb_min_v = vecmin(v(xpark.holdb)*after+10*before)

* switching: ready falling to hold below half of vout, ready rising to hold above it
let hold_margin = v(xpark.hold) - v(vout)/2
meas tran ready_fall1 when v(ready)=$&half fall=1
meas tran ready_fall2 when v(ready)=$&half fall=2
meas tran ready_rise1 when v(ready)=$&half rise=1
meas tran ready_rise2 when v(ready)=$&half rise=2
meas tran hold_on1 when hold_margin=0 fall=1 from=$&ready_fall1
meas tran hold_on2 when hold_margin=0 fall=1 from=$&ready_fall2
meas tran hold_off1 when hold_margin=0 rise=1 from=$&ready_rise1
meas tran hold_off2 when hold_margin=0 rise=1 from=$&ready_rise2
let park_ns = max(hold_on1 - ready_fall1, hold_on2 - ready_fall2)*1e9
let release_ns = max(hold_off1 - ready_rise1, hold_off2 - ready_rise2)*1e9

* levels before each park and while parked
meas tran vout_running_v find v(vout) at=2.99u
meas tran v1_running_v find v(v1) at=2.99u
meas tran vout_parked_v find v(vout) at=3.99u

print junction_forward_v junction_enb_vss_v junction_enb_vdd_v junction_hold_vss_v junction_holdb_vss_v
+ junction_hold_vout_v junction_holdb_vout_v junction_vdd_vout_v junction_v1_vout_v
print hold_min_v holdb_min_v park_ns release_ns vout_running_v v1_running_v vout_parked_v
.endc
.end
