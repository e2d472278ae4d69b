Divider: first trip late with the regulator extracted
=====================================================

Failure
-------

With the divider and comparator both extracted and the 45 fF (4.6 um) speed-up
capacitor of the schematic, vout reached 3.058 V at the first trip at tt, over
the 50 mV above 3.00 V that the design review holds the first trip to, and the
ripple rose from 51.3 to 75.1 mV, since that first overshoot sets the ripple's
top. Slow and fast gave 3.027 and 3.037 V (``signoff sim signoff/kavra.toml
regulate --corner CORNER``, run on 2026-12-25).

Cause
-----

The capacitor was matched to the schematic's tap load, about 180 fF from the
comparator's input pair, so that it is a quarter of it. The drawn cells add
about 14 fF to the tap: 11.4 fF of wiring in the comparator, 9.1 fF of it from
the tap gates to the pair's n-well (tail), and 3.2 fF in the divider outside
its coupling to vout. At 0.8 ns of lag per femtofarad on the tap against
3.2 ns of lead per femtofarad across the upper units, the tap then lags vout/5
by about 11 ns more, and on the start-up ramp the trip lands one pump edge
later at tt.

Fix
---

Copies of the three run decks with a plain capacitor added across the upper
units gave 3.020 V (tt), 3.007 V (slow) and 3.041 V (fast) with 6 fF more, and
3.022 and 3.009 V (tt, slow) with 12 fF more. The capacitor is now 4.9 um
(51 fF) in the schematic and in the layout, and the drawn cell gives 3.020 V
(tt), 3.007 V (slow) and 3.040 V (fast) at the first trip, with 51.3, 48.3 and
66.5 mV of ripple, the same in ``make test`` of commit 7a61f84.
