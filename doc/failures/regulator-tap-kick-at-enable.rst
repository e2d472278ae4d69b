Regulator: tap lifted above the supply at enable
================================================

Design
------

While en is low the divider tap is held at vdd by a PMOS, so that no comparator
node sees more than the supply against vss. In the first cut the comparator tail
was left floating while disabled and the OTA output (``stage``) was parked at vss
by an NMOS.

Failure
-------

At enable the tail current charged the floating tail node, which is also the
n-well of the input pair, by about 0.5 V. The tap-side input device is off while
the tap sits at vdd, so its gate is coupled to the well through the full
accumulation capacitance. The hold PMOS was already turning off, and the tap
rose to 2.14 V at the fast corner (1.98 V, 105 C), above the 2.1 V terminal-pair
limit of the Kavra specification. In the same transient ``stage`` was pulled to
-0.12 V, so the decision inverter saw 2.13 V from gate to source at 1.98 V and
-40 C.

Fix
---

The tail is parked at vdd by a PMOS while en is low, and the ``stage`` park is
removed. ``stage`` then follows the tail high through the vref-side device while
the mirror is off, so no current flows. At enable the tail falls to its operating
point, which kicks the tap downward, in the direction that it settles anyway.
The tap peak is now 1.995 V at 1.98 V, and ``stage`` stays inside the rails.

Run
---

Transient of kavra_divider and kavra_comparator alone at the fast corner, 1.98 V,
at 105 C and at -40 C: enable with vout at vdd, vout ramped to 3.4 V, disable,
re-enable of the charged rail and disable again, with every terminal pair of
every MOSFET of both cells taken over the whole run.
