Divider: level switch leakage at a W/L of 30
============================================

Design
------

The level switch xbypass, a pfet_g5v0d10v5 with its body on vout, shorts the
divider's top unit while level is high, so that the trip moves from 3.00 V to
2.40 V. The plan gave it a W/L of 30 to 40 for about 1 kOhm on, and an off
leakage under 1 pA at ff and 105 C, where 0.6 V lies across it at 3.0 V.

Failure
-------

No W/L of 30 or more met the leakage bound once the drain junction was
counted. The drawn switch has two fingers round one drain, so its drain area is
0.145 um² for every um of width and its drain perimeter W + 0.58 um.

.. list-table:: xbypass alone, drain at 2.4 V against 3.0 V off, 10 mV across it on
   :header-rows: 1

   * - W / L (um)
     - Off at ff, 105 C
     - On at tt, 2.4 V
   * - 40 / 1
     - 2.04 pA
     - 0.49 kOhm
   * - 30 / 1
     - 1.53 pA
     - 0.65 kOhm
   * - 45 / 1.5
     - 1.10 pA
     - 0.66 kOhm
   * - 60 / 2
     - 1.12 pA
     - 0.67 kOhm
   * - 30 / 1.5
     - 0.74 pA
     - 0.99 kOhm

Cause
-----

At a fixed W/L a longer channel leaks less (0.53 pA at 45/1.5 and 0.36 pA at
60/2 with no drain junction), but its width, and with it the drain junction,
grows in step, and at 105 C the junction carries about 0.09 pA for every um² of
drain. The kit's device is also stronger than the plan assumed: a W/L of 30
gives about 0.66 kOhm, not 1 kOhm.

Fix
---

xbypass is 30 um by 1.5 um, a W/L of 20. It leaks 0.74 pA at ff and 105 C and
has 0.76 to 1.14 kOhm on at 2.4 V over the corners (1.0 kOhm at tt), which
raises the 2.40 V trip by at most 0.8 mV (at ff, 105 C, where the unit is
0.85 MOhm).

Run
---

Operating points of the device alone at tt, ss at -40 C and ff at -40 and
105 C, with gmin at 1e-16 S and without the benches' 1e12 Ohm shunt, which
alone draws 2.4 pA from a 2.4 V node.
