.subckt kavra_core pa pb en vout vdd vss

* plate drivers
* pa drives the a plates of both stages, so both stages transfer on the same edge
xdrva1 pa pla1 vdd vss kavra_driver
xdrvb1 pb plb1 vdd vss kavra_driver
xdrva2 pa pla2 vdd vss kavra_driver
xdrvb2 pb plb2 vdd vss kavra_driver

* mim bottom-plate parasitics, estimate (10 % of the pump capacitor)
cbpa1 pla1 vss 0.1p
cbpb1 plb1 vss 0.1p
cbpa2 pla2 vss 0.1p
cbpb2 plb2 vss 0.1p

* stages
xstage1 vdd v1 pla1 plb1 kavra_stage
xstage2 v1 vout pla2 plb2 kavra_stage

* well junctions, areas estimated for a 28 x 15 um deep n-well per stage
xdpw1 vdd v1 sky130_fd_pr__model__parasitic__diode_pw2dn area=110 perim=42
xdsub1 vss v1 sky130_fd_pr__model__parasitic__diode_ps2dn area=420 perim=86
xdpw2 v1 vout sky130_fd_pr__model__parasitic__diode_pw2dn area=110 perim=42
xdsub2 vss vout sky130_fd_pr__model__parasitic__diode_ps2dn area=420 perim=86

* v1 reservoir and bleed
xres v1 vss sky130_fd_pr__cap_mim_m3_1 w=38.75 l=38.75 $ 3 pf, absorbs stage 1 delivery against stage 2 intake on each edge
xbleed v1 vdd vss sky130_fd_pr__res_xhigh_po w=0.35 l=1355 $ 10 mohm, about 30 us with the reservoir

* disable park
xpark en v1 vout vdd vss kavra_park

.ends kavra_core
