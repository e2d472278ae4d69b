Divider: foot pulled below ground at disable
============================================

Design
------

The divider's bottom unit reaches vss through the foot switch xfoot (4/0.15 um
nfet_01v8), which is on while en_run is high. While en_run is low the foot is
open and xhold holds the tap at vdd.

Failure
-------

Once the park's kick was gone, the clockloss testbench's figure on every
junction outside the stage switches came from the divider: 0.231 V at tt,
0.172 V at slow and 0.124 V at fast and -40 C, each time en_run fell after clk
stopped. The limit is 0.3 V, so the row was met, with 69 mV of margin at tt.

Cause
-----

When en_run falls, the node between xr0 and xfoot has nothing but 1 MOhm to
the tap once xfoot is off, and the falling gate pulls it below vss through the
gate and overlap charge of the 4 um device. Its n+ drain is then forward-biased
to the substrate. This is the same kind of fault as the park's level shifter
(doc/failures/park-level-shifter-kick.rst).

Fix
---

The foot carries a 43 fF MIM capacitor to vss (4.5 x 4.5 um, bottom plate on
vss). While enabled the foot sits at vss through xfoot, so the capacitor does
not enter the divider's time constant or its trip. The divider's junction
figure in clockloss fell to 0.061 V at tt and 0.023 V at slow, and the row's
figure is now set by the clock monitor (0.091 V at tt) and the clock generator
(0.121 V at slow).

Runs: ``signoff sim signoff/kavra.toml clockloss --corner tt``, ``--corner
slow`` and ``--corner fast --at temp=-40``, before and after the capacitor,
with the stage and driver extracted (the fast run before it only).
