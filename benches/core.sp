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
xclock clk run pa pb vdd vss kavra_clockgen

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
