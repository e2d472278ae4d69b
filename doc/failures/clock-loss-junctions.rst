Stopped clock let the rail fall onto the well junctions
=======================================================

Failure
-------

With clk held low for 20 us while en stayed high and 4 uA loaded the rail, the
pump stopped with the park switches open. vout fell at about 0.19 V/us, passed
v1 and then vdd, and settled on the well junctions. The first runs of the
clock-loss testbench (the circuit before the clock monitor, `make constraints`
at the time) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Stop to 0.3 V of forward bias (us)
     - Lowest vout (V)
     - Park source junction (V)
     - Stage 2 p-well junction (V)
   * - tt
     - 5.25
     - 0.939
     - 0.861
     - 0.596
   * - slow
     - 6.17
     - 0.609
     - 1.011
     - 0.721

At fast both attempts (trapezoidal, then gear) stopped with a time step too
small at 16 us and 19.9 us, when the junctions began to conduct.

Cause
-----

Only en could clear ready and close the park, so nothing in the macro noticed
that the pump had stopped.

Fix
---

kavra_clockmon passes en to the divider and comparator only while clk toggles.
Each clk level has an age node, a 10 MOhm poly resistor on about 60 fF that the
other level discharges, so a node passes vdd/2 about 0.4 us after clk stops at
its level. A stale level removes en from the regulator, which clears ready at
once, and the park holds v1 and vout at vdd as on a disable. When clk runs
again, the ready delay starts afresh and the rail starts up as from an enable.
The clockloss testbench now clears ready 0.34 us (tt) and 0.19 us (fast) after
the stop, holds the junctions at 0.03 V and restarts in 3.07 us (tt) and 2.22 us
(fast), held by the rows clockloss_junction, clockloss_restart and
clockloss_regulated.
