Comparator: each decision kicks vref
====================================

Design
------

vref drives the gate of xinref, one side of the comparator's
pfet_01v8_lvt input pair (14/2.9 um). The pair's high-swing node, stage,
sits on the vref side of the pair.

Failure
-------

With vref through a series resistance, at fast, 105 C, 4 uA with 2 pF beside
the macro's 20 pF and level low, the ripple over the 5 us after the first
trip was 66.5 mV through 20 kOhm, 105 mV through 200 kOhm and 153 mV through
1 MOhm, over the 150 mV limit. At tt it was 50.5 mV (20 kOhm) and 83 mV
(200 kOhm). The average output moved by no more than 10 mV.

Cause
-----

Each decision swings stage, and the gate overlap of xinref carries that swing
to vref. Through 1 MOhm, vref rose by 11 mV at the rise of trip and fell by
5 mV at its fall. The kick acts as hysteresis and widens the ripple.

Fix
---

The datasheet's operating conditions give vref from a source of 10 kOhm or
less, as in the testbenches. The circuit is unchanged.

Run
---

Whole-circuit runs under the conditions above, with the stage, driver,
divider and comparator extracted, on the cells and layout of commit 88b4f7d,
which have not changed since. Their testbenches were not kept in the project,
and they were not run again when the condition was written.
Their figures were not shown converged at a quarter of the step or on the
other integration method.
