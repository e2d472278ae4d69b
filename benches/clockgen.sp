kavra clockgen: clock generator and its four plate drivers, run firing and skipping single edges, stop moving against the edges

* supplies and clock
vdd vdd 0 {vdd}
vss vss 0 0
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rclock clock_source clk 1k

* run from an inverter, as from the comparator's gate
* the pattern is drawn on the 10 MHz clock, whose edges cross at 0.5 ns + k x 50 ns. it fires
* edges 6, 9, 12, 13 and 16 to 19 with run well clear of them, then moves run 1 ns and
* 0.5 ns before and after single rising and falling edges from 22 to 53. from edge 55 run is
* high for the stop pulses, and from 4325 ns it fires and skips again, under stop and without
vrun run_source 0 pwl(0n {vdd} 280n {vdd} 281n 0 320n 0 321n {vdd} 430n {vdd} 431n 0 470n 0 471n {vdd}
+ 580n {vdd} 581n 0 670n 0 671n {vdd} 780n {vdd} 781n 0 970n 0 971n {vdd}
+ 1099n {vdd} 1100n 0 1115n 0 1116n {vdd} 1249n {vdd} 1250n 0 1265n 0 1266n {vdd}
+ 1285n {vdd} 1286n 0 1299n 0 1300n {vdd} 1435n {vdd} 1436n 0 1449n 0 1450n {vdd}
+ 1501n {vdd} 1502n 0 1515n 0 1516n {vdd} 1651n {vdd} 1652n 0 1665n 0 1666n {vdd}
+ 1685n {vdd} 1686n 0 1701n 0 1702n {vdd} 1835n {vdd} 1836n 0 1851n 0 1852n {vdd}
+ 1899.5n {vdd} 1900.5n 0 1915n 0 1916n {vdd} 2049.5n {vdd} 2050.5n 0 2065n 0 2066n {vdd}
+ 2085n {vdd} 2086n 0 2099.5n 0 2100.5n {vdd} 2235n {vdd} 2236n 0 2249.5n 0 2250.5n {vdd}
+ 2300.5n {vdd} 2301.5n 0 2315n 0 2316n {vdd} 2450.5n {vdd} 2451.5n 0 2465n 0 2466n {vdd}
+ 2485n {vdd} 2486n 0 2500.5n 0 2501.5n {vdd} 2635n {vdd} 2636n 0 2650.5n 0 2651.5n {vdd}
+ 2720n {vdd} 2721n 0 4324.5n 0 4325.5n {vdd} 4374.5n {vdd} 4375.5n 0 4449.5n 0 4450.5n {vdd}
+ 4500.5n {vdd} 4501.5n 0 4569.5n 0 4570.5n {vdd} 4674.5n {vdd} 4675.5n 0 4774.5n 0 4775.5n {vdd}
+ 4874.5n {vdd} 4875.5n 0)
rrun run_source run_b 1k
xrunn run run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrunp run run_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stop from an inverter, as from the level pin
* stop rises at 340 ns and falls at 415 ns with run low. from edge 56 each pulse rises near one
* edge and falls near the next, 1 ns and 0.5 ns before or 0.15 ns, 0.5 ns and 1 ns after them,
* once from a rising and once from a falling edge, and the edge after each pulse fires. the
* inverter adds 0.22 ns (fast) to 0.42 ns (slow), so 0.15 ns reaches the pin between the latch
* closing and select at every corner, and 0.5 ns and 1 ns do so at slow. from 4275 ns stop holds
* edges 86 to 92 while run moves, then falls and rises with run low, and falls with run high
vstop stop_source 0 pwl(0n {vdd} 339.5n {vdd} 340.5n 0 414.5n 0 415.5n {vdd}
+ 2799n {vdd} 2800n 0 2849n 0 2850n {vdd} 2949n {vdd} 2950n 0 2999n 0 3000n {vdd}
+ 3099.5n {vdd} 3100.5n 0 3149.5n 0 3150.5n {vdd} 3249.5n {vdd} 3250.5n 0 3299.5n 0 3300.5n {vdd}
+ 3400.15n {vdd} 3401.15n 0 3450.15n 0 3451.15n {vdd} 3550.15n {vdd} 3551.15n 0 3600.15n 0 3601.15n {vdd}
+ 3700.5n {vdd} 3701.5n 0 3750.5n 0 3751.5n {vdd} 3850.5n {vdd} 3851.5n 0 3900.5n 0 3901.5n {vdd}
+ 4001n {vdd} 4002n 0 4051n 0 4052n {vdd} 4151n {vdd} 4152n 0 4201n 0 4202n {vdd}
+ 4274.5n {vdd} 4275.5n 0 4624.5n 0 4625.5n {vdd} 4824.5n {vdd} 4825.5n 0 4924.5n 0 4925.5n {vdd})
rstop stop_source stop_b 1k
xstopn stop stop_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstopp stop stop_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock generator and drivers, pa and pb each drive one plate of both stages
xclock clk run stop pa pb vdd vss kavra_clockgen
xdrva1 pa plate_a1 vdd vss kavra_driver
xdrvb1 pb plate_b1 vdd vss kavra_driver
xdrva2 pa plate_a2 vdd vss kavra_driver
xdrvb2 pb plate_b2 vdd vss kavra_driver

* wire loads as in kavra
cwclk clk vss 10f
cwrun run vss 10f
cwstop stop vss 10f
cwpa pa vss 25f
cwpb pb vss 25f

* plate loads as in kavra_core: bottom plates as extracted from the drawn stage, plus the 10 ff plate wire
* each pump node is held near 2.5 V through 200 ohm, so the driver sees the whole 1 pF at every edge
vpump pump_source 0 2.5
xca1a plate_a1 pump_a1 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xca1b plate_a1 pump_a1 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
cbpa1 plate_a1 vss 25f
rpa1 pump_a1 pump_source 200
xcb1a plate_b1 pump_b1 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcb1b plate_b1 pump_b1 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
cbpb1 plate_b1 vss 19f
rpb1 pump_b1 pump_source 200
xca2a plate_a2 pump_a2 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xca2b plate_a2 pump_a2 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
cbpa2 plate_a2 vss 25f
rpa2 pump_a2 pump_source 200
xcb2a plate_b2 pump_b2 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcb2b plate_b2 pump_b2 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
cbpb2 plate_b2 vss 19f
rpb2 pump_b2 pump_source 200

.save v(vdd) v(clk) v(run) v(stop) v(pa) v(pb) v(plate_a1) v(plate_b1) v(plate_a2) v(plate_b2)

.control
set num_threads=1

* 10 ps steps, because at 50 ps the trapezoidal rule rang 0.15 V past the rails on the fastest
* gates and missed 0.03 V of the real kicks on the delay chain
tran 0.01n 5.01u
let half = v(vdd)[0]/2
let low = v(vdd)[0]/10
let high = v(vdd)[0]*0.9

* counted from 150 ns, after the operating point has settled
let last = length(time) - 1
let previous = last - 1
let counted = time[1,$&last] gt 150e-9
let after = time ge 150e-9
let before = 1 - after

* fired edges
* run must be high and stop low, both settled 0.8 ns either side of a clk edge, for the edge
* to count as fired, and either of them settled against it holds the edge. an edge with either
* moving inside that window may go either way, but only as a whole edge
let first = 4
let final = 100
let edge_time = vector(final + 2)
let fired = vector(final + 2)*0
let open = vector(final + 2)*0
let crossing = first
while crossing le final + 1
  meas tran sample_time when v(clk)=$&half cross=$&crossing
  let edge_time[crossing] = sample_time
  let crossing = crossing + 1
end
let crossing = first
while crossing le final
  let sample_before = edge_time[crossing] - 0.8e-9
  let sample_after = edge_time[crossing] + 0.8e-9
  meas tran run_before find v(run) at=$&sample_before
  meas tran run_after find v(run) at=$&sample_after
  meas tran stop_before find v(stop) at=$&sample_before
  meas tran stop_after find v(stop) at=$&sample_after
  let fire_before = (run_before gt half)*(stop_before lt half)
  let fire_after = (run_after gt half)*(stop_after lt half)
  let fired[crossing] = fire_before*fire_after
  let open[crossing] = fire_before ne fire_after
  let crossing = crossing + 1
end
let fired_edges = mean(fired)*length(fired)
let open_edges = mean(open)*length(open)

* whole edges only
* each node is read 0.3 ns before every clk edge. between two readings it must have changed
* for a fired edge and held for a held one, and every crossing of half the supply, or of 10 %
* and 90 % of it for a runt, must belong to one of those changes
let window = (time[1,$&last] ge edge_time[first] - 0.3e-9)*(time[1,$&last] lt edge_time[final + 1] - 0.3e-9)
let edge_errors = 0
foreach node pa pb plate_a1 plate_b1 plate_a2 plate_b2
  let sample = edge_time[first] - 0.3e-9
  meas tran level find v($node) at=$&sample
  let state = level gt half
  let changes = 0
  let wrong = 0
  let crossing = first
  while crossing le final
    let sample = edge_time[crossing + 1] - 0.3e-9
    meas tran level find v($node) at=$&sample
    let change = (level gt half) ne state
    let wrong = wrong + (1 - open[crossing])*(change ne fired[crossing])
    let changes = changes + change
    let state = level gt half
    let crossing = crossing + 1
  end
  let above = v($node) gt half
  let edges = floor(mean(abs(above[1,$&last] - above[0,$&previous])*window)*last + 0.5)
  let above = v($node) gt low
  let edges_low = floor(mean(abs(above[1,$&last] - above[0,$&previous])*window)*last + 0.5)
  let above = v($node) gt high
  let edges_high = floor(mean(abs(above[1,$&last] - above[0,$&previous])*window)*last + 0.5)
  let runts = abs(edges_low - edges) + abs(edges_high - edges)
  echo "node $node edges $&edges changes $&changes wrong $&wrong runts $&runts"
  let edge_errors = edge_errors + wrong + edges - changes + runts
end

* never both low
let both = (v(pa)[1,$&last] lt half)*(v(pb)[1,$&last] lt half)
let both = both + (v(plate_a1)[1,$&last] lt half)*(v(plate_b1)[1,$&last] lt half)
let both = both + (v(plate_a2)[1,$&last] lt half)*(v(plate_b2)[1,$&last] lt half)
let both_low_points = floor(mean(both*counted)*last + 0.5)
print fired_edges open_edges edge_errors both_low_points
.endc

* every terminal pair and junction of every mosfet, per block and whole
.include $ROOT/benches/clockgen_probes.inc

.control
print pair_max_v junction_forward_v pair_clockgen_v pair_drivers_v pair_source_v junction_clockgen_v junction_drivers_v junction_source_v
.endc

.end
