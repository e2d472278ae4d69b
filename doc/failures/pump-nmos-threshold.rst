Minimum-length NMOS switches starve stage 1 at start-up
=======================================================

Failure
-------

At ss, 1.62 V, -40 C, from rest (v1 and vout at vdd) with every edge clocked,
the low node of stage 1 was not refilled to vdd. v1 sat 0.02 to 0.17 V below
vdd for the first microsecond, so the stage 1 p-well to deep n-well junction
was forward-biased (0.17 V, and 0.125 V at ff, 1.98 V, -40 C).

Cause
-----

nfet_01v8 has its highest threshold at minimum length (reverse short-channel
effect): 0.79 V at 0.15 um against 0.72 V at 0.35 um at ss, -40 C, and 0.65 V
against 0.55 V at ff, 105 C. At start-up the NMOS gate drive is only the high
node's rest level above the input, about \|Vtp\| less the drop of the transfer,
so a minimum-length NMOS does not conduct and the low node is refilled through
its junction. pfet_01v8 behaves the other way (0.99 V at 0.15 um, 1.11 V at
0.35 um), so minimum length is kept for the PMOS pair.

Fix
---

The NMOS pair is drawn at 0.35 um (32 um in 4 fingers). At ss, 1.62 V,
-40 C the stage 1 p-well junction now reaches 0.13 V forward during the first
edges, 0.10 V at typical, 0.06 V at ff, 1.98 V, -40 C and 0.02 V at 105 C. The
first edges still draw v1 slightly below vdd at every corner, and the first
edge can lift v1 up to 0.05 V above vout (stage 2 p-well junction), because the
3 pF reservoir moves faster than the 22 pF load.

Run
---

Pump core with ideal 0.2 ns phases and 0.1 ns overlap into the four drivers,
v1 and vout starting at vdd, 22 pF and 4 uA on vout, every edge clocked for
1 us, at typical, slow, and ff, 1.98 V at both -40 C and 105 C.
