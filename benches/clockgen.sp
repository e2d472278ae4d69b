kavra clockgen: clock generator and its four plate drivers, run firing and skipping single edges

* supplies and clock
vdd vdd 0 {vdd}
vss vss 0 0
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rclock clock_source clk 1k

* run from an inverter, as from the comparator's gate
* the pattern is drawn on the 10 MHz clock, whose edges cross at 0.5 ns + k x 50 ns. it fires
* edges 6, 9, 12, 13 and 16 to 19 with run well clear of them, then moves run 1 ns and
* 0.5 ns before and after single rising and falling edges from 22 on
vrun run_source 0 pwl(0n {vdd} 280n {vdd} 281n 0 320n 0 321n {vdd} 430n {vdd} 431n 0 470n 0 471n {vdd}
+ 580n {vdd} 581n 0 670n 0 671n {vdd} 780n {vdd} 781n 0 970n 0 971n {vdd}
+ 1099n {vdd} 1100n 0 1115n 0 1116n {vdd} 1249n {vdd} 1250n 0 1265n 0 1266n {vdd}
+ 1285n {vdd} 1286n 0 1299n 0 1300n {vdd} 1435n {vdd} 1436n 0 1449n 0 1450n {vdd}
+ 1501n {vdd} 1502n 0 1515n 0 1516n {vdd} 1651n {vdd} 1652n 0 1665n 0 1666n {vdd}
+ 1685n {vdd} 1686n 0 1701n 0 1702n {vdd} 1835n {vdd} 1836n 0 1851n 0 1852n {vdd}
+ 1899.5n {vdd} 1900.5n 0 1915n 0 1916n {vdd} 2049.5n {vdd} 2050.5n 0 2065n 0 2066n {vdd}
+ 2085n {vdd} 2086n 0 2099.5n 0 2100.5n {vdd} 2235n {vdd} 2236n 0 2249.5n 0 2250.5n {vdd}
+ 2300.5n {vdd} 2301.5n 0 2315n 0 2316n {vdd} 2450.5n {vdd} 2451.5n 0 2465n 0 2466n {vdd}
+ 2485n {vdd} 2486n 0 2500.5n 0 2501.5n {vdd} 2635n {vdd} 2636n 0 2650.5n 0 2651.5n {vdd})
rrun run_source run_b 1k
xrunn run run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrunp run run_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock generator and drivers, pa and pb each drive one plate of both stages
xclock clk run pa pb vdd vss kavra_clockgen
xdrva1 pa plate_a1 vdd vss kavra_driver
xdrvb1 pb plate_b1 vdd vss kavra_driver
xdrva2 pa plate_a2 vdd vss kavra_driver
xdrvb2 pb plate_b2 vdd vss kavra_driver

* wire loads as in kavra
cwclk clk vss 10f
cwrun run vss 10f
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

.save v(vdd) v(clk) v(run) v(pa) v(pb) v(plate_a1) v(plate_b1) v(plate_a2) v(plate_b2)

.control
set num_threads=1

* 10 ps steps, because at 50 ps the trapezoidal rule rang 0.15 V past the rails on the fastest
* gates and missed 0.03 V of the real kicks on the delay chain
tran 0.01n 2.8u
let half = v(vdd)[0]/2

* counted from 150 ns, after the operating point has settled
let last = length(time) - 1
let previous = last - 1
let counted = time[1,$&last] gt 150e-9
let after = time ge 150e-9
let before = 1 - after

* fired edges
* run must be settled 0.8 ns either side of a clk edge for the edge to count as fired or held.
* an edge with run moving inside that window may go either way, but only as a whole edge
let crossing = 4
let fired_edges = 0
let open_edges = 0
while crossing le 56
  meas tran sample_time when v(clk)=$&half cross=$&crossing
  let sample_before = sample_time - 0.8e-9
  let sample_after = sample_time + 0.8e-9
  meas tran run_before find v(run) at=$&sample_before
  meas tran run_after find v(run) at=$&sample_after
  let fired_edges = fired_edges + (run_before gt half)*(run_after gt half)
  let open_edges = open_edges + ((run_before gt half) ne (run_after gt half))
  let crossing = crossing + 1
end

* one edge of each phase and plate for every fired clk edge
let edge_errors = 0
foreach node pa pb plate_a1 plate_b1 plate_a2 plate_b2
  let high = v($node) gt half
  let change = abs(high[1,$&last] - high[0,$&previous])
  let edges = floor(mean(change*counted)*last + 0.5)
  echo "node $node edges $&edges"
  let edge_errors = edge_errors + max(fired_edges - edges, 0) + max(edges - fired_edges - open_edges, 0)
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
