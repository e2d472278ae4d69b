Comparator: first draw slowed the decision
==========================================

Failure
-------

The first drawn comparator passed DRC and LVS, but regulate at tt with it
extracted gave 118 mV of ripple and vout at the first trip 3.051 V, against
51 mV and 3.024 V with the comparator as a schematic. A step deck (the
comparator alone at tt, a step on its tap input) read 149 ns from the step to
trip on the extracted netlist against 56 ns on the schematic.

Cause
-----

The first stage's output (stage, the mirror's output and the gate of the
decision inverter) carried 23.4 fF of wiring. The pair sat at its own pitch,
so its drain drops ran sideways to the mirror, and the decision inverter sat
beyond the tail row, so stage ran the length of the cell in second metal.
The stage swings at the pair's small-signal current, so every femtofarad there
adds delay.

Fix
---

The pair is drawn at the mirror's pitch, so each drain drops straight onto
its mirror finger, and the decision inverter sits between the mirror's ring and
the pair's ring under the right stage drop, in a frame of vss substrate taps
that keeps its edges out of the pair. The stage net now carries 4.0 fF and the
same step deck reads 65.7 ns on the extracted netlist. The pair's order, its
dummies and its own tapped n-well were kept.

Run
---

The extracted wiring is read from Magic's extraction in
``signoff run signoff/kavra_regulator.toml --only pex``. The ripple and first
trip are from ``signoff sim signoff/kavra.toml regulate --corner tt`` with
each draw in build/gds. The step deck was run by ngspice on the schematic and
on both extracted netlists while the comparator was being drawn; it was not
kept, and its figures were not run again.
