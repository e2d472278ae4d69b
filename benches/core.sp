kavra core: drawn pump core clocked on every edge, open-loop output at the load and divider current
.include $ROOT/cells/kavra_core.sp
.include $ROOT/cells/kavra_park.sp

.param period={1/fclk} overlap=2n tstart=1u

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* phases as the clock generator gives them, parked with b high, each rising before the other falls
vphasea phase_a_source 0 pulse(0 {vdd} {tstart} 1n 1n {period/2+overlap-1n} {period})
rphasea phase_a_source pa 1k
vphaseb phase_b_source 0 pulse({vdd} 0 {tstart+overlap} 1n 1n {period/2-overlap-1n} {period})
rphaseb phase_b_source pb 1k

* park holds v1 and vout at vdd until the clock starts
vready ready_source 0 pwl(0 0 {tstart} 0 {tstart+1n} {vdd})
rready ready_source ready 1k

xcore pa pb ready vout vdd vss kavra_core

* load: 20 pf macro capacitor, load-switch gates, and the load plus 1 ua for divider and bleed
cload vout 0 22p
iload vout 0 {iload+1u}

.save v(vout)

.control
set num_threads=1
tran 2n 30u
meas tran vout_open_v avg v(vout) from=28u to=30u
print vout_open_v
.endc
.end
