Cross-coupled latch stalls at a large stage lift
================================================

Failure
-------

Started from v1 = 3.2 V and vout = 4.4 V at ff, 1.98 V, 105 C with every edge
clocked, stage 1 never switched: one pump node stayed at vdd and the other at
v1 while both plates toggled, v1 swung by 0.35 V at each edge and stage 1
delivered no charge. Started from rest, the same bench settles at 3.97 V
instead of the 4.46 V that the first, smaller switches gave.

Cause
-----

The latch flips only if the plate can pull the held node away from its clamp.
The clamp's gate drive is the stage lift, so above a lift of about 1 V the
64 um PMOS and 32 um NMOS sink more current than a driver with 2 to 5 ns plate
edges can supply, and the stage stays in its rest state. The stage then no
longer acts as the 1/(2fC) resistance above \|Vtp\| that the stage model
assumes, and the open-loop output is limited by the stall.

Fix
---

None is needed for the product, because the stage lift stays below 0.9 V in
regulation, in the stress sequence and from rest. The open-loop core figure
must be taken from rest (v1 and vout at vdd), where it settles at 3.70 V
(typical), about 3.85 V (slow) and 3.97 V (fast), above the 3.12 V that the
specification requires. The stage model used for sizing should include the
limit if it predicts open-loop outputs.

Run
---

Pump core open loop, ideal 0.2 ns phases with 0.1 ns overlap into the four
drivers, 22 pF and 5 uA on vout, every edge clocked, ff, 1.98 V, 105 C, once
from the forced state above (0.4 us) and once from rest (8 us).
