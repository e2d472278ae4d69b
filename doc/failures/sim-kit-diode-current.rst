Kit diode cards broke the current balance of the core
=====================================================

Failure
-------

The first whole-circuit runs of the regulate testbench stopped with "Timestep
too small ... trouble with node vss#branch" shortly after en rose, at a time
that moved with the print step (1.07 us, 1.23 us and 24.4 us in three runs).
In the runs that went on, the supply current chattered by about 30 uA from one
time point to the next, v1 drifted 0.1 to 0.5 V above vdd while the pump was
stopped and the park switches were on, and one typical run settled with stage 1
delivering almost nothing (v1 at 1.9 V, vout at 2.84 V) while an identical run
regulated at 3.01 V.

Cause
-----

The kit's parasitic diode cards for the well junctions (pw2dn and ps2dn) carry
their parameters scaled by 1e12 and back. In ngspice their anode current is
lost to rounding: with the anode and cathode on fixed sources, the anode source
reads exactly zero or a power-of-two value such as 61 uA, while the cathode
carries picoamps. In the core this broke the current balance of v1 and vss by
several microamps. With the four kit diodes replaced by a plain diode of similar
saturation current, an operating point of the core with v1 forced to 2.1 V drew
0.2 uA from v1 instead of 8.7 uA.

Fix
---

kavra_core places its four well junctions as plain ngspice diode cards with
the kit's junction figures (saturation current per area and perimeter,
emission coefficient, junction and sidewall capacitance with the kit's corner
parameter, grading and built-in voltage). The regulate testbench takes the
supply current from a charge integrated by the simulator through a sense
source. Every run also carries rshunt=1e12 and abstol=1e-10, set once in the
signoff configuration. They were added while the cause was still sought and
are kept because every recorded figure was made with them; the diode cards
were the fix.

Note that the extracted netlists will carry the kit's diode devices from the
layout, so this must be revisited when the core is drawn.

Run
---

Regulate testbench at tt with the default options, with xmu of 0.2, 0.3 and
0.4, with method=gear and with rshunt=1e12. Operating point of kavra_core with
static plates, en high, vout at 2.85 V and v1 forced to 2.1 V, with each group
of its elements removed in turn. The diode cards alone between two sources.
