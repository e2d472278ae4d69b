Model bench: the loop delay's ramp followed the supply
======================================================

Design
------

The loop simulation of the model bench ramps one copy of the divider and
comparator through the trip at 1 V/us and another at 0.05 V/us. The two
outputs at the trip differ by the loop delay times the difference of the
slopes, which gives t_delay.

Failure
-------

The fast ramp ran from vdd at 4.5 us to 3.4 V at 6.1 us at every corner, so
it rose at 1 V/us only at 1.8 V: at 0.89 V/us at fast (1.98 V) and at
1.11 V/us at slow (1.62 V). t_delay was still computed for 1 V/us. On the
circuit of commit 88b4f7d it read 39.2 ns at fast and 22.1 ns at slow, and
44.4 and 22.4 ns with the ramp at 1 V/us.

Cause
-----

The ramp's end time was written for the typical supply.

Fix
---

The fast ramp ends at 4.5 us plus (3.4 V - vdd) / (1 V/us), so it rises at
1 V/us at every supply, and the slopes are named once in benches/model.py.
The row loop_delay holds the fast corner's figure to 50 ns.

Run
---

The old figures come from the model bench in ``make test`` of commit ef2ba13,
the new ones from the fixed bench at the three corners by the commands of
``make params`` (``signoff sim signoff/kavra.toml model --corner CORNER --out
build/params/CORNER``, run side by side on 2026-12-26), both with the stage,
driver, divider and comparator extracted.
