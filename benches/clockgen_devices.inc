* typed out from the cells, do not edit
* tools/terminal_pairs.py cells/kavra_clockgen.sp:xclock:clk,run,pa,pb,vdd,vss cells/kavra_driver.sp:xdrva1:pa,plate_a1,vdd,vss cells/kavra_driver.sp:xdrvb1:pb,plate_b1,vdd,vss cells/kavra_driver.sp:xdrva2:pa,plate_a2,vdd,vss cells/kavra_driver.sp:xdrvb2:pb,plate_b2,vdd,vss
.control
let pair = vecmax(max(max(v(xclock.clkn), v(clk)), max(v(vss), v(vss))) - min(min(v(xclock.clkn), v(clk)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.clkn), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnc1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.clkn), v(clk)), max(v(vdd), v(vdd))) - min(min(v(xclock.clkn), v(clk)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.clkn) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpc1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.early), v(xclock.clkn)), max(v(vss), v(vss))) - min(min(v(xclock.early), v(xclock.clkn)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.early), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnc2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.early), v(xclock.clkn)), max(v(vdd), v(vdd))) - min(min(v(xclock.early), v(xclock.clkn)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.early) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpc2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.wait1), v(xclock.early)), max(v(vss), v(vss))) - min(min(v(xclock.wait1), v(xclock.early)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.wait1), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnw1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.wait1), v(xclock.early)), max(v(vdd), v(vdd))) - min(min(v(xclock.wait1), v(xclock.early)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.wait1) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpw1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.wait2), v(xclock.wait1)), max(v(vss), v(vss))) - min(min(v(xclock.wait2), v(xclock.wait1)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.wait2), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnw2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.wait2), v(xclock.wait1)), max(v(vdd), v(vdd))) - min(min(v(xclock.wait2), v(xclock.wait1)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.wait2) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpw2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.wait3), v(xclock.wait2)), max(v(vss), v(vss))) - min(min(v(xclock.wait3), v(xclock.wait2)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.wait3), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnw3 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.wait3), v(xclock.wait2)), max(v(vdd), v(vdd))) - min(min(v(xclock.wait3), v(xclock.wait2)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.wait3) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpw3 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.select), v(xclock.wait3)), max(v(vss), v(vss))) - min(min(v(xclock.select), v(xclock.wait3)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.select), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnw4 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.select), v(xclock.wait3)), max(v(vdd), v(vdd))) - min(min(v(xclock.select), v(xclock.wait3)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.select) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpw4 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.selectn), v(xclock.select)), max(v(vss), v(vss))) - min(min(v(xclock.selectn), v(xclock.select)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.selectn), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xns1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.selectn), v(xclock.select)), max(v(vdd), v(vdd))) - min(min(v(xclock.selectn), v(xclock.select)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.selectn) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xps1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.late), v(xclock.selectn)), max(v(vss), v(vss))) - min(min(v(xclock.late), v(xclock.selectn)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.late), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xns2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.late), v(xclock.selectn)), max(v(vdd), v(vdd))) - min(min(v(xclock.late), v(xclock.selectn)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.late) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xps2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.open1), v(xclock.early)), max(v(vss), v(vss))) - min(min(v(xclock.open1), v(xclock.early)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.open1), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnr1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.open1), v(xclock.late)), max(v(vss), v(vss))) - min(min(v(xclock.open1), v(xclock.late)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.open1), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnr2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.open1), v(xclock.late)), max(v(xclock.nor1), v(vdd))) - min(min(v(xclock.open1), v(xclock.late)), min(v(xclock.nor1), v(vdd))))
let forward = vecmax(max(v(xclock.open1) - v(vdd), v(xclock.nor1) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpr1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.nor1), v(xclock.early)), max(v(vdd), v(vdd))) - min(min(v(xclock.nor1), v(xclock.early)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.nor1) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpr2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.open1n), v(xclock.open1)), max(v(vss), v(vss))) - min(min(v(xclock.open1n), v(xclock.open1)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.open1n), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnr3 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.open1n), v(xclock.open1)), max(v(vdd), v(vdd))) - min(min(v(xclock.open1n), v(xclock.open1)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.open1n) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpr3 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.open2n), v(xclock.late)), max(v(xclock.nand1), v(vss))) - min(min(v(xclock.open2n), v(xclock.late)), min(v(xclock.nand1), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.open2n), v(vss) - v(xclock.nand1)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnf1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.nand1), v(xclock.early)), max(v(vss), v(vss))) - min(min(v(xclock.nand1), v(xclock.early)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.nand1), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnf2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.open2n), v(xclock.early)), max(v(vdd), v(vdd))) - min(min(v(xclock.open2n), v(xclock.early)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.open2n) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpf1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.open2n), v(xclock.late)), max(v(vdd), v(vdd))) - min(min(v(xclock.open2n), v(xclock.late)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.open2n) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpf2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.open2), v(xclock.open2n)), max(v(vss), v(vss))) - min(min(v(xclock.open2), v(xclock.open2n)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.open2), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnf3 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.open2), v(xclock.open2n)), max(v(vdd), v(vdd))) - min(min(v(xclock.open2), v(xclock.open2n)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.open2) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpf3 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.runn), v(run)), max(v(vss), v(vss))) - min(min(v(xclock.runn), v(run)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.runn), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xng1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.runn), v(run)), max(v(vdd), v(vdd))) - min(min(v(xclock.runn), v(run)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.runn) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpg1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.toggle), v(run)), max(v(xclock.q), v(vss))) - min(min(v(xclock.toggle), v(run)), min(v(xclock.q), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.toggle), v(vss) - v(xclock.q)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xng2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.toggle), v(xclock.runn)), max(v(xclock.q), v(vdd))) - min(min(v(xclock.toggle), v(xclock.runn)), min(v(xclock.q), v(vdd))))
let forward = vecmax(max(v(xclock.toggle) - v(vdd), v(xclock.q) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpg2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.toggle), v(xclock.runn)), max(v(xclock.qn), v(vss))) - min(min(v(xclock.toggle), v(xclock.runn)), min(v(xclock.qn), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.toggle), v(vss) - v(xclock.qn)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xng3 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.toggle), v(run)), max(v(xclock.qn), v(vdd))) - min(min(v(xclock.toggle), v(run)), min(v(xclock.qn), v(vdd))))
let forward = vecmax(max(v(xclock.toggle) - v(vdd), v(xclock.qn) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpg3 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.toggle), v(xclock.open1)), max(v(xclock.risex), v(vss))) - min(min(v(xclock.toggle), v(xclock.open1)), min(v(xclock.risex), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.toggle), v(vss) - v(xclock.risex)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnl1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.toggle), v(xclock.open1n)), max(v(xclock.risex), v(vdd))) - min(min(v(xclock.toggle), v(xclock.open1n)), min(v(xclock.risex), v(vdd))))
let forward = vecmax(max(v(xclock.toggle) - v(vdd), v(xclock.risex) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpl1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.risey), v(xclock.risex)), max(v(vss), v(vss))) - min(min(v(xclock.risey), v(xclock.risex)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.risey), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnl2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.risey), v(xclock.risex)), max(v(vdd), v(vdd))) - min(min(v(xclock.risey), v(xclock.risex)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.risey) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpl2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.risef), v(xclock.risey)), max(v(vss), v(vss))) - min(min(v(xclock.risef), v(xclock.risey)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.risef), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnl3 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.risef), v(xclock.risey)), max(v(vdd), v(vdd))) - min(min(v(xclock.risef), v(xclock.risey)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.risef) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpl3 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.risef), v(xclock.open1n)), max(v(xclock.risex), v(vss))) - min(min(v(xclock.risef), v(xclock.open1n)), min(v(xclock.risex), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.risef), v(vss) - v(xclock.risex)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnl4 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.risef), v(xclock.open1)), max(v(xclock.risex), v(vdd))) - min(min(v(xclock.risef), v(xclock.open1)), min(v(xclock.risex), v(vdd))))
let forward = vecmax(max(v(xclock.risef) - v(vdd), v(xclock.risex) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpl4 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.toggle), v(xclock.open2)), max(v(xclock.fallx), v(vss))) - min(min(v(xclock.toggle), v(xclock.open2)), min(v(xclock.fallx), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.toggle), v(vss) - v(xclock.fallx)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnl5 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.toggle), v(xclock.open2n)), max(v(xclock.fallx), v(vdd))) - min(min(v(xclock.toggle), v(xclock.open2n)), min(v(xclock.fallx), v(vdd))))
let forward = vecmax(max(v(xclock.toggle) - v(vdd), v(xclock.fallx) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpl5 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.fally), v(xclock.fallx)), max(v(vss), v(vss))) - min(min(v(xclock.fally), v(xclock.fallx)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.fally), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnl6 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.fally), v(xclock.fallx)), max(v(vdd), v(vdd))) - min(min(v(xclock.fally), v(xclock.fallx)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.fally) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpl6 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.fallf), v(xclock.fally)), max(v(vss), v(vss))) - min(min(v(xclock.fallf), v(xclock.fally)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.fallf), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnl7 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.fallf), v(xclock.fally)), max(v(vdd), v(vdd))) - min(min(v(xclock.fallf), v(xclock.fally)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.fallf) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpl7 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.fallf), v(xclock.open2n)), max(v(xclock.fallx), v(vss))) - min(min(v(xclock.fallf), v(xclock.open2n)), min(v(xclock.fallx), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.fallf), v(vss) - v(xclock.fallx)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnl8 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.fallf), v(xclock.open2)), max(v(xclock.fallx), v(vdd))) - min(min(v(xclock.fallf), v(xclock.open2)), min(v(xclock.fallx), v(vdd))))
let forward = vecmax(max(v(xclock.fallf) - v(vdd), v(xclock.fallx) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpl8 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.risexlow), v(xclock.risex)), max(v(vss), v(vss))) - min(min(v(xclock.risexlow), v(xclock.risex)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.risexlow), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnk1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.risexlow), v(xclock.risex)), max(v(vdd), v(vdd))) - min(min(v(xclock.risexlow), v(xclock.risex)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.risexlow) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpk1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.riseylow), v(xclock.risey)), max(v(vss), v(vss))) - min(min(v(xclock.riseylow), v(xclock.risey)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.riseylow), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnk2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.riseylow), v(xclock.risey)), max(v(vdd), v(vdd))) - min(min(v(xclock.riseylow), v(xclock.risey)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.riseylow) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpk2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.fallxlow), v(xclock.fallx)), max(v(vss), v(vss))) - min(min(v(xclock.fallxlow), v(xclock.fallx)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.fallxlow), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnk3 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.fallxlow), v(xclock.fallx)), max(v(vdd), v(vdd))) - min(min(v(xclock.fallxlow), v(xclock.fallx)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.fallxlow) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpk3 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.fallylow), v(xclock.fally)), max(v(vss), v(vss))) - min(min(v(xclock.fallylow), v(xclock.fally)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.fallylow), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnk4 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.fallylow), v(xclock.fally)), max(v(vdd), v(vdd))) - min(min(v(xclock.fallylow), v(xclock.fally)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.fallylow) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpk4 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.set), v(xclock.select)), max(v(xclock.risexlow), v(vss))) - min(min(v(xclock.set), v(xclock.select)), min(v(xclock.risexlow), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.set), v(vss) - v(xclock.risexlow)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnu1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.set), v(xclock.selectn)), max(v(xclock.risexlow), v(vdd))) - min(min(v(xclock.set), v(xclock.selectn)), min(v(xclock.risexlow), v(vdd))))
let forward = vecmax(max(v(xclock.set) - v(vdd), v(xclock.risexlow) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpu1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.set), v(xclock.selectn)), max(v(xclock.fallxlow), v(vss))) - min(min(v(xclock.set), v(xclock.selectn)), min(v(xclock.fallxlow), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.set), v(vss) - v(xclock.fallxlow)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnu2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.set), v(xclock.select)), max(v(xclock.fallxlow), v(vdd))) - min(min(v(xclock.set), v(xclock.select)), min(v(xclock.fallxlow), v(vdd))))
let forward = vecmax(max(v(xclock.set) - v(vdd), v(xclock.fallxlow) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpu2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.reset), v(xclock.select)), max(v(xclock.riseylow), v(vss))) - min(min(v(xclock.reset), v(xclock.select)), min(v(xclock.riseylow), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.reset), v(vss) - v(xclock.riseylow)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnv1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.reset), v(xclock.selectn)), max(v(xclock.riseylow), v(vdd))) - min(min(v(xclock.reset), v(xclock.selectn)), min(v(xclock.riseylow), v(vdd))))
let forward = vecmax(max(v(xclock.reset) - v(vdd), v(xclock.riseylow) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpv1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.reset), v(xclock.selectn)), max(v(xclock.fallylow), v(vss))) - min(min(v(xclock.reset), v(xclock.selectn)), min(v(xclock.fallylow), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.reset), v(vss) - v(xclock.fallylow)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnv2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.reset), v(xclock.select)), max(v(xclock.fallylow), v(vdd))) - min(min(v(xclock.reset), v(xclock.select)), min(v(xclock.fallylow), v(vdd))))
let forward = vecmax(max(v(xclock.reset) - v(vdd), v(xclock.fallylow) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpv2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.q), v(xclock.qn)), max(v(vss), v(vss))) - min(min(v(xclock.q), v(xclock.qn)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.q), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnq1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.q), v(xclock.qn)), max(v(vdd), v(vdd))) - min(min(v(xclock.q), v(xclock.qn)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.q) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpq1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.qn), v(xclock.q)), max(v(vss), v(vss))) - min(min(v(xclock.qn), v(xclock.q)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.qn), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnq2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.qn), v(xclock.q)), max(v(vdd), v(vdd))) - min(min(v(xclock.qn), v(xclock.q)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.qn) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpq2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.qn), v(xclock.set)), max(v(vss), v(vss))) - min(min(v(xclock.qn), v(xclock.set)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.qn), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnq3 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.q), v(xclock.reset)), max(v(vss), v(vss))) - min(min(v(xclock.q), v(xclock.reset)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.q), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnq4 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(pa), v(xclock.pbd)), max(v(xclock.na), v(vss))) - min(min(v(pa), v(xclock.pbd)), min(v(xclock.na), v(vss))))
let forward = vecmax(max(v(vss) - v(pa), v(vss) - v(xclock.na)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xna1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.na), v(xclock.qn)), max(v(vss), v(vss))) - min(min(v(xclock.na), v(xclock.qn)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.na), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xna2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(pa), v(xclock.qn)), max(v(vdd), v(vdd))) - min(min(v(pa), v(xclock.qn)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(pa) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpa1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(pa), v(xclock.pbd)), max(v(vdd), v(vdd))) - min(min(v(pa), v(xclock.pbd)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(pa) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpa2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(pb), v(xclock.pad)), max(v(xclock.nb), v(vss))) - min(min(v(pb), v(xclock.pad)), min(v(xclock.nb), v(vss))))
let forward = vecmax(max(v(vss) - v(pb), v(vss) - v(xclock.nb)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnb1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.nb), v(xclock.q)), max(v(vss), v(vss))) - min(min(v(xclock.nb), v(xclock.q)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.nb), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnb2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(pb), v(xclock.q)), max(v(vdd), v(vdd))) - min(min(v(pb), v(xclock.q)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(pb) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpb1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(pb), v(xclock.pad)), max(v(vdd), v(vdd))) - min(min(v(pb), v(xclock.pad)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(pb) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpb2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.pa1), v(pa)), max(v(vss), v(vss))) - min(min(v(xclock.pa1), v(pa)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.pa1), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnd1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.pa1), v(pa)), max(v(vdd), v(vdd))) - min(min(v(xclock.pa1), v(pa)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.pa1) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpd1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.pa2), v(xclock.pa1)), max(v(vss), v(vss))) - min(min(v(xclock.pa2), v(xclock.pa1)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.pa2), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnd2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.pa2), v(xclock.pa1)), max(v(vdd), v(vdd))) - min(min(v(xclock.pa2), v(xclock.pa1)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.pa2) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpd2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.pa3), v(xclock.pa2)), max(v(vss), v(vss))) - min(min(v(xclock.pa3), v(xclock.pa2)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.pa3), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnd3 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.pa3), v(xclock.pa2)), max(v(vdd), v(vdd))) - min(min(v(xclock.pa3), v(xclock.pa2)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.pa3) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpd3 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.pad), v(xclock.pa3)), max(v(vss), v(vss))) - min(min(v(xclock.pad), v(xclock.pa3)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.pad), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnd4 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.pad), v(xclock.pa3)), max(v(vdd), v(vdd))) - min(min(v(xclock.pad), v(xclock.pa3)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.pad) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpd4 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.pb1), v(pb)), max(v(vss), v(vss))) - min(min(v(xclock.pb1), v(pb)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.pb1), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnd5 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.pb1), v(pb)), max(v(vdd), v(vdd))) - min(min(v(xclock.pb1), v(pb)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.pb1) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpd5 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.pb2), v(xclock.pb1)), max(v(vss), v(vss))) - min(min(v(xclock.pb2), v(xclock.pb1)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.pb2), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnd6 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.pb2), v(xclock.pb1)), max(v(vdd), v(vdd))) - min(min(v(xclock.pb2), v(xclock.pb1)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.pb2) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpd6 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.pb3), v(xclock.pb2)), max(v(vss), v(vss))) - min(min(v(xclock.pb3), v(xclock.pb2)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.pb3), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnd7 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.pb3), v(xclock.pb2)), max(v(vdd), v(vdd))) - min(min(v(xclock.pb3), v(xclock.pb2)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.pb3) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpd7 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.pbd), v(xclock.pb3)), max(v(vss), v(vss))) - min(min(v(xclock.pbd), v(xclock.pb3)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xclock.pbd), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xnd8 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xclock.pbd), v(xclock.pb3)), max(v(vdd), v(vdd))) - min(min(v(xclock.pbd), v(xclock.pb3)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xclock.pbd) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xclock.xpd8 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xdrva1.mid), v(pa)), max(v(vss), v(vss))) - min(min(v(xdrva1.mid), v(pa)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xdrva1.mid), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xdrva1.xn1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xdrva1.mid), v(pa)), max(v(vdd), v(vdd))) - min(min(v(xdrva1.mid), v(pa)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xdrva1.mid) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xdrva1.xp1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(plate_a1), v(xdrva1.mid)), max(v(vss), v(vss))) - min(min(v(plate_a1), v(xdrva1.mid)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(plate_a1), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xdrva1.xn2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(plate_a1), v(xdrva1.mid)), max(v(vdd), v(vdd))) - min(min(v(plate_a1), v(xdrva1.mid)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(plate_a1) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xdrva1.xp2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xdrvb1.mid), v(pb)), max(v(vss), v(vss))) - min(min(v(xdrvb1.mid), v(pb)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xdrvb1.mid), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xdrvb1.xn1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xdrvb1.mid), v(pb)), max(v(vdd), v(vdd))) - min(min(v(xdrvb1.mid), v(pb)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xdrvb1.mid) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xdrvb1.xp1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(plate_b1), v(xdrvb1.mid)), max(v(vss), v(vss))) - min(min(v(plate_b1), v(xdrvb1.mid)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(plate_b1), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xdrvb1.xn2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(plate_b1), v(xdrvb1.mid)), max(v(vdd), v(vdd))) - min(min(v(plate_b1), v(xdrvb1.mid)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(plate_b1) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xdrvb1.xp2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xdrva2.mid), v(pa)), max(v(vss), v(vss))) - min(min(v(xdrva2.mid), v(pa)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xdrva2.mid), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xdrva2.xn1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xdrva2.mid), v(pa)), max(v(vdd), v(vdd))) - min(min(v(xdrva2.mid), v(pa)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xdrva2.mid) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xdrva2.xp1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(plate_a2), v(xdrva2.mid)), max(v(vss), v(vss))) - min(min(v(plate_a2), v(xdrva2.mid)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(plate_a2), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xdrva2.xn2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(plate_a2), v(xdrva2.mid)), max(v(vdd), v(vdd))) - min(min(v(plate_a2), v(xdrva2.mid)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(plate_a2) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xdrva2.xp2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xdrvb2.mid), v(pb)), max(v(vss), v(vss))) - min(min(v(xdrvb2.mid), v(pb)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(xdrvb2.mid), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xdrvb2.xn1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(xdrvb2.mid), v(pb)), max(v(vdd), v(vdd))) - min(min(v(xdrvb2.mid), v(pb)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(xdrvb2.mid) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xdrvb2.xp1 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(plate_b2), v(xdrvb2.mid)), max(v(vss), v(vss))) - min(min(v(plate_b2), v(xdrvb2.mid)), min(v(vss), v(vss))))
let forward = vecmax(max(v(vss) - v(plate_b2), v(vss) - v(vss)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xdrvb2.xn2 pair $&pair forward $&forward"
let pair = vecmax(max(max(v(plate_b2), v(xdrvb2.mid)), max(v(vdd), v(vdd))) - min(min(v(plate_b2), v(xdrvb2.mid)), min(v(vdd), v(vdd))))
let forward = vecmax(max(v(plate_b2) - v(vdd), v(vdd) - v(vdd)))
let pair_max_v = max(pair_max_v, pair)
let junction_forward_v = max(junction_forward_v, forward)
echo "device xdrvb2.xp2 pair $&pair forward $&forward"
.endc
