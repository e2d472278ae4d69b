Rail drooped under v1 during the ready delay, and run rose slowly
==================================================================

Failure
-------

With the park switches released by en, the 4 uA load discharged vout at
0.18 V/us through the ready delay while nothing loaded v1. At fast, 0.74 us
after en, vout had fallen to 1.795 V with v1 still at 1.965 V, so stage 2's
output sat 0.17 V under its input, and the slow ready delay (2.3 us) would have
taken it past 0.3 V. In the same run run rose from 0 to 0.1 V over 140 ns,
because a plain inverter read the 1 us RC ramp of the ready delay. Both fast
whole-circuit runs stopped on a time step too small at that moment.

Cause
-----

The park released the rail before the pump was allowed to run, and the ready
threshold had no hysteresis.

Fix
---

The comparator has a ready output, and the park switches stay on until ready
rises, so v1 and vout are held at vdd through the whole ready delay. The ready
threshold is a Schmitt trigger, which turns the RC ramp into a sharp edge. The
higher rising threshold lengthens the ready delay to 1.58 us (tt), 2.28 us
(slow) and 1.16 us (fast), read as enable to trip with the rail held at 3.05 V
in the reenable testbench.

Run
---

Regulate and testmode at fast in signoff's CI run, and the same deck from 1.6
to 1.74 us with every node saved.
