Pump capacitors too close to the other plate's third metal
==========================================================

Failure
-------

The first draw of kavra_stage had 107 errors under Magic's full rules, all
"MiM cap spacing to unrelated metal3 < 1.34um (capm.11)", and one KLayout error
"capm.2b_a: min. spacing between met3_bot_plate and met3 : 1.2um".

Cause
-----

The capacitor halves stood 1.6 um apart with 0.3 um of bottom plate around
each, so a capacitor was 1.3 um from the neighbouring half's plate. The bar
that joins the a plates ran 1.2 um above the b capacitors, and the b riser
ended 0.6 um below the bottom plates.

Fix
---

The halves are 2.2 um apart, the bar starts 1.6 um above the capacitors, and
the capacitor row starts 1.7 um above the riser's top.

Run
---

``signoff run signoff/kavra_core.toml --only drc,lvs`` before and after the
change. After it, both cells are clean in both decks.
