Park: level shifter outputs pulled below ground
===============================================

Design
------

The park cell holds v1 and vout at vdd while ready is low. Its level shifter
(xnl, xnr, xpl and xpr, all thick oxide) turns ready into hold and holdb in the
vout domain, and hold low turns on the hold switches xp1 and xp2.

Failure
-------

At each edge of ready one output of the level shifter is driven by nothing for
a moment. When ready falls, xnr turns off before xpr turns on, because xpr waits
for hold to fall. The falling gate of xnr then pulls holdb below ground through
its gate and overlap charge, and the n+ drain of xnr is forward-biased to the
substrate. When ready rises, enb falls and pulls hold below ground through xnl
in the same way. It happens on every disable and on every park after a clock
loss.

The park testbench (benches/park.sp) runs the park alone at 10 ps steps. ready
comes from an inverter of the comparator's output size, driven through 1 kOhm,
and v1 and vout carry the core's loads: both stages (extracted) with their
plates stopped, the well junctions, the reservoir and bleed, the 20 pF load, 2
pF of load-switch gates and 4 uA. While ready is high a source lifts v1 to
2.4 V and vout to 3.0 V through a switch that opens when ready falls, so the
park alone discharges the rail. The park is schematic in every run below.

.. list-table:: Park testbench, the level shifter as it was
   :header-rows: 1

   * - Corner
     - Junction figure
     - Lowest hold
     - Lowest holdb
     - ready to hold on
     - ready to hold released
   * - fast, -40 C
     - 0.539 V
     - -0.159 V
     - -0.539 V
     - 0.16 ns
     - 1.7 ns
   * - fast, 105 C
     - 0.374 V
     - -0.140 V
     - -0.374 V
     - 0.15 ns
     - 1.9 ns
   * - slow
     - 0.583 V
     - -0.138 V
     - -0.583 V
     - 0.36 ns
     - 4.6 ns

Every junction figure lies on the drain of xnr. The stress testbench with the
gear method gave the park 0.509 V at fast and -40 C and 0.324 V at fast and
105 C on the same netlist.

Fix
---

hold and holdb each carry a 43 fF MIM capacitor to vss (4.5 x 4.5 um, bottom
plate on vss), several times the node's own capacitance, so the charge of the
turning-off NMOS moves the node far less. Reordering the level
shifter was not chosen: a gate of xnr that waits for hold needs a delay in the
vout domain, and a delay short enough for slow still leaves the node undriven
for a moment at fast. The capacitors slow the release of hold through the
0.42/1 um xpl to 20.6 ns at slow, which is well inside the 50 ns half period
of clk and far inside the start-up. The park turns on within 1 ns.

.. list-table:: Park testbench with the capacitors
   :header-rows: 1

   * - Corner
     - Junction figure
     - Lowest hold
     - Lowest holdb
     - ready to hold on
     - ready to hold released
   * - fast, -40 C
     - 0.067 V
     - -0.058 V
     - -0.067 V
     - 0.34 ns
     - 5.6 ns
   * - fast, 105 C
     - 0.069 V
     - -0.061 V
     - -0.069 V
     - 0.38 ns
     - 6.3 ns
   * - slow
     - 0.087 V
     - -0.036 V
     - -0.046 V
     - 0.91 ns
     - 20.6 ns

At slow the worst junction is now the body of xp2 (v1 over vout, 0.087 V). The
row park_junction holds the park testbench to 0.3 V at fast at both
temperatures. In the whole circuit, stress at fast gives 0.101 V (-40 C)
and 0.104 V (105 C) on every junction outside the stage switches, both in the
clock generator, and the park's level shifter stays under them (row
stress_junction_other). Those stress runs also had the plate drivers' hold
PMOS and the park's pump-node switches.

Runs
----

``signoff sim signoff/kavra.toml park --corner fast --at temp=-40``, ``--corner
fast --at temp=105`` and ``--corner slow``, on the netlist before and after the
capacitors. The stress figures before the capacitors come from ``signoff sim
signoff/kavra.toml stress --corner fast --at temp=-40`` and ``--at temp=105`` on
a copy of benches/stress.sp that prints further figures, and those after from
the same commands on benches/stress.sp, which now prints them.
