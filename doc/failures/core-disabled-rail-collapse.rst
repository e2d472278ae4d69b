Disabled rail collapsed below vdd under its own load
====================================================

Failure
-------

The chip keeps its 4 uA load on the rail while en is low. The original rest
state relied on the v1 bleed (10 MOhm) and the divider (about 4 MOhm from the
held tap to vout) to park v1 and vout at vdd. Neither can carry 4 uA, so after
en falls vout drops at 4 uA / 22 pF, passes v1 within a few microseconds and
keeps falling until the p-well to deep n-well junctions of both stages carry
the load, about 1.4 V below vdd. The next start-up must then recharge those
1.4 V as well, which at slow exceeds the 15 us start-up limit. The same state
exists at the very first enable, because the load is connected from power-up.

Cause
-----

The plan had no disabled-state path sized for the load current. Only the bleed
and the divider, both sized for microwatts, touched v1 and vout.

Fix
---

A new leaf cell, kavra_park, connects vdd to v1 and v1 to vout through two
pfet_g5v0d10v5 switches (4/0.5 um each) while en is low. Their n-well sits at
vout and their gates are driven by a cross-coupled level shifter in the vout
domain, so while en is high the gates follow vout and the switches are off.
Thick-oxide devices are used because at the moment en falls the gate swings
from vout (up to 3.4 V) to vss. The two switches are in series, vdd to v1 to
vout, so that while the rail discharges each stage output stays at or above its
input. At rest with 4 uA the rail sits 60 mV below vdd at typical and 80 mV
below at slow.

The regulate testbench keeps the load on from rest, and disables and
re-enables the rail with the load still connected.

Run
---

kavra_park alone with a diode and resistor standing in for the pump and a
3 pF v1, 4 uA on vout, tt 1.8 V 27 C, ss 1.62 V -40 C and ff 1.98 V 105 C.
The whole circuit is covered by the regulate testbench.
