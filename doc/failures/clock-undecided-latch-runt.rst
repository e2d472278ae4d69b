Clock generator: undecided edge latch passed a runt to a phase
==============================================================

Design
------

The edge gate is a double-edge flip-flop. Two transmission-gate latches take the
next phase on the rising and the falling clk edge, and a static mux selects the
latch that has just closed. A short delay after the closing edge switches the
mux, so that a latch caught by a run change at its closing edge has time to
decide before the mux passes it on.

Failure
-------

At the slow corner (ss, 1.62 V, -40 C) vdd lies below the sum of the nfet_01v8
and pfet_01v8 thresholds, so a latch inverter at its switching point runs in
weak inversion. The latch then leaves its balance point with a time constant
of about 0.9 ns, against about 0.55 ns from the latch closing to the mux
switching. A run change 10 fs from the decision point held the latch at 0.78 V
for 16 ns. The mux passed the undecided level, q fell to 0.35 V and recovered,
and pb rose to 1.2 V for about 1.5 ns and fell back while pa stayed high. No
realistic delay covers this, because the settling time grows by 0.9 ns for
every factor of e closer to the decision point.

Fix
---

The mux is replaced by a set-reset latch that holds q until the selected latch
has decided. Skewed inverters (low threshold near 0.59 V at the slow corner)
watch both nodes of each edge latch and assert set when its inverted node is
clearly low, or reset when its output node is clearly low. An undecided latch
holds both nodes at the inverter switching point (0.78 V at the slow corner,
0.88 V typical, 0.98 V fast), which neither detector reads as low, so set and
reset both stay off and q holds. When the latch decides, q makes one whole
transition or none. An edge that the latch decides late is delayed by the same
amount and is never split.

Run
---

A bisection of the run edge time against a rising and a falling clk edge, with
run rising and falling, to about 1 as, at the slow, typical and fast corners.
With the first design pb reached 1.2 V and returned at the slow corner. With the
set-reset latch the latch stayed undecided for up to 17 ns at the slow corner,
and q, pa and pb showed no excursion above 5 % of vdd that returned to the rail
it left, in every case.
