kavra stress: no load, enable, regulation, disable, 60 us off and re-enable
.include $ROOT/cells/kavra_core.sp
.include $ROOT/cells/kavra.sp

.param tenable=1u tdisable=21u treenable=81u tstop=92u

* supplies and inputs
vdd vdd 0 {vdd}
vss vss 0 0
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rclock clock_source clk 1k
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable+1n} {vdd} {tdisable} {vdd} {tdisable+1n} 0 {treenable} 0 {treenable+1n} {vdd})
renable enable_source en 1k
vreference reference_source 0 {vref}
rreference reference_source vref 10k

xkavra vdd vss clk en vref vout trip kavra

* load-switch gates only, no load current
cgates vout 0 2p

.save v(vdd) v(en) v(vout) v(xkavra.xcore.v1)
+ v(xkavra.xcore.xstage1.a) v(xkavra.xcore.xstage1.b)
+ v(xkavra.xcore.xstage2.a) v(xkavra.xcore.xstage2.b)

.control
set num_threads=1
tran 1n 92u
let half = v(vdd)[0]/2
meas tran en_rise when v(en)=$&half rise=1
let stop = 92e-6

let in1 = v(vdd)
let out1 = v(xkavra.xcore.v1)
let a1 = v(xkavra.xcore.xstage1.a)
let b1 = v(xkavra.xcore.xstage1.b)
let in2 = v(xkavra.xcore.v1)
let out2 = v(vout)
let a2 = v(xkavra.xcore.xstage2.a)
let b2 = v(xkavra.xcore.xstage2.b)

* output peak
meas tran vout_peak_v max v(vout) from=$&en_rise to=$&stop

* terminal pairs of the stage devices (in, out, a, b of each stage)
let pair1 = vecmax(abs(a1-b1)) 
let pair1 = max(pair1, vecmax(abs(a1-in1)))
let pair1 = max(pair1, vecmax(abs(b1-in1)))
let pair1 = max(pair1, vecmax(abs(a1-out1)))
let pair1 = max(pair1, vecmax(abs(b1-out1)))
let pair1 = max(pair1, vecmax(abs(out1-in1)))
let pair2 = vecmax(abs(a2-b2))
let pair2 = max(pair2, vecmax(abs(a2-in2)))
let pair2 = max(pair2, vecmax(abs(b2-in2)))
let pair2 = max(pair2, vecmax(abs(a2-out2)))
let pair2 = max(pair2, vecmax(abs(b2-out2)))
let pair2 = max(pair2, vecmax(abs(out2-in2)))
let pair_max_v = max(pair1, pair2)

* well junctions: p-well (in) to deep n-well (out); deep n-well and n-wells to substrate stay reverse
let well1 = vecmax(in1-out1)
let well2 = vecmax(in2-out2)
let well_forward_v = max(well1, well2)

* drain junctions: nmos drains to their p-well, pmos drains to their n-well, park switches to vout
let diff1 = max(vecmax(in1-a1), vecmax(in1-b1))
let diff1 = max(diff1, max(vecmax(a1-out1), vecmax(b1-out1)))
let diff2 = max(vecmax(in2-a2), vecmax(in2-b2))
let diff2 = max(diff2, max(vecmax(a2-out2), vecmax(b2-out2)))
let diff3 = max(vecmax(in1-out2), vecmax(out1-out2))
let diffusion_forward_v = max(max(diff1, diff2), diff3)
let junction_forward_v = max(well_forward_v, diffusion_forward_v)
print pair_max_v well_forward_v diffusion_forward_v junction_forward_v
.endc
.end
