Regulate: an edge that no clk edge asked for
============================================

Failure
-------

With two clock generators, the stage-2 generator's stop input tied low and
run gated through a new fire node, regulate at fast read 114.8 mV of ripple
against 66.5 mV before. In regulation at 3.5 us, trip rose 11 ns after a fired
edge, run fell, and 5 ns later both generators turned their phases once more,
18 ns away from any clk edge, which lifted vout from 3.05 to 3.10 V.

Cause
-----

The simulator's step, not the circuit. regulate ran the trapezoidal rule at
steps of up to 1 ns, and in the one step in which run fell from 1.95 V to
0.4 V the rising-edge latch of the clock generator, closed at that time,
settled in its other state (risex from 1.98 to 0.16 V). The same deck at
0.25 ns steps, and on the gear method at 1 ns, kept the latch and fired only
at clk edges. The earlier generator, without the fire node between run and
the latches, also fired only at clk edges in the same deck at 1 ns.

Fix
---

regulate and regulate_low run on the gear method, as stress, clockloss,
levels and phase already do. A 3.6 us copy of the regulate deck took 40 s
instead of 32 s.

Run
---

Copies of the regulate deck at fast from ``signoff sim signoff/kavra.toml
regulate --corner fast``, stopped at 3.6 us, with the clock generator's latch
nodes saved: trapezoidal at 1 ns and at 0.25 ns, gear at 1 ns, and the earlier
generator's netlist at 1 ns.
