Regulator: output gate series node above the supply
===================================================

Design
------

trip and run are each the NOR of ``ready_b`` and one polarity of the decision,
so both are held low until the ready delay has passed.

Failure
-------

When the vdd-side PMOS of a NOR turns off while the output-side PMOS is already
off, the node between them floats at vdd and is lifted by the gate edge through
the overlap capacitance. With ``ready_b`` on the vdd side this happened to run
at disable, and the series node reached 2.18 V against run at 0 V (1.98 V,
-40 C, fast). Moving ``ready_b`` to the output side moved the same event to trip
at enable, where the decision changes before the comparator is ready, at 2.16 V.

Fix
---

``ready_b`` drives the output-side PMOS and the decision drives the vdd-side one,
which is cut to 0.42 um so that its overlap capacitance is small against the
series node. The worst pair on these gates is now 2.07 V, under the 2.1 V limit
of the Kavra specification. The loop delays before and after the change agree
within 2 ns.

Run
---

The same fast-corner transient at 1.98 V and both temperature ends as for the
tap kick at enable, with every terminal pair of every MOSFET taken over the run.
