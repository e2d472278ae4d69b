.subckt kavra_core pa pb pa1 pb1 ready level vout vdd vss

* plate drivers
* each stage's phases come from its own clock generator, in step while both run, so both
* stages transfer on the same edge
xdrva1 pa1 pla1 vdd vss kavra_driver
xdrvb1 pb1 plb1 vdd vss kavra_driver
xdrva2 pa pla2 vdd vss kavra_driver
xdrvb2 pb plb2 vdd vss kavra_driver

* plate wires from driver to stage, estimated until the core is drawn
* the bottom plates' own capacitance comes with the extracted stage
cwpa1 pla1 vss 10f
cwpb1 plb1 vss 10f
cwpa2 pla2 vss 10f
cwpb2 plb2 vss 10f

* stages
xstage1 vdd v1 pla1 plb1 a1 b1 kavra_stage
xstage2 v1 vout pla2 plb2 a2 b2 kavra_stage

* well junctions, areas from the drawn stage: isolated p-well 7.8 x 11.3 um, deep n-well 20.1 x 14.3 um
* inside an n-well ring 21.1 x 15.3 um, whose outer edge is the sidewall to the substrate
* the kit's pw2dn and ps2dn cards are replaced by the same junction figures in plain diode cards,
* because in ngspice the kit's cards lose tens of microamps of anode current to rounding
dpw1 vdd v1 pwell_dnwell area=88.14 pj=38.2
dsub1 vss v1 substrate_dnwell area=287.43 pj=72.8
dpw2 v1 vout pwell_dnwell area=88.14 pj=38.2
dsub2 vss vout substrate_dnwell area=287.43 pj=72.8
.model pwell_dnwell d (is=1.4693e-17 jsw=7.41e-18 n=1.0791 cjo={sw_pw_dnw_cj*1e-12} m=0.33982 vj=0.58758
+ cjsw=3.743e-16 mjsw=0.23357 php=0.5348 bv=16.38 ibv=1e-10 xti=3 eg=1.17)
.model substrate_dnwell d (is=6.1049e-17 jsw=8.1115e-16 n=1.0791 cjo={sw_dnw_sub_cj*1e-12} m=0.49 vj=0.5348
+ cjsw=8.1664e-16 mjsw=0.20024 php=0.5348 bv=16.95 ibv=1e-10 xti=1 eg=1.17)

* v1 reservoir and bleed
xres v1 vss sky130_fd_pr__cap_mim_m3_1 w=38.75 l=38.75 $ 3 pf, absorbs stage 1 delivery against stage 2 intake on each edge
xbleed v1 vdd vss sky130_fd_pr__res_xhigh_po w=0.35 l=1355 $ 10 mohm, about 30 us with the reservoir

* park, held until the comparator is ready, so the load cannot pull vout under v1 in the ready delay,
* and while parked joins each pump node to its stage output. at the lower level it parks stage 1 alone
xpark ready level v1 vout a1 b1 a2 b2 vdd vss kavra_park

.ends kavra_core
