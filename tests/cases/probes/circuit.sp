* probe cases: two blocks of devices with terminals on sources
.include kit/devices.sp

* terminal voltages, set by the testbench
vd1 d1 0 pwl(0 {early} 1n {early} 1.5n {d1})
vg1 g1 0 {g1}
vs1 s1 0 {s1}
vb1 b1 0 {b1}
vd2 d2 0 {d2}
vg2 g2 0 {g2}
vs2 s2 0 {s2}
vb2 b2 0 {b2}
vgp gp 0 {gp}
vthick thick 0 {thick}
vanode anode 0 {anode}

* nmos block, two devices in the subcircuit pulldown, which the testbench includes
xn d1 g1 s1 b1 d2 g2 s2 b2 pulldown

* pmos block: a pmos, a thick-oxide pmos and a well diode
xp d1 gp s1 b1 sky130_fd_pr__pfet_01v8 w=1 l=0.15
xthick thick g1 s1 b1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
dwell anode b1 wellmodel area=1
.model wellmodel d (is=1e-30)
xcap d1 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
