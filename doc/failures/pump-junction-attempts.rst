Drain junction forward bias over the stress sequence
====================================================

The junction row counts the drain junctions of the stage switches (C1 of the
design review). On the first whole circuit the stress testbench at fast gives
0.914 V at -40 C and 0.653 V at 105 C, all of it on drain junctions, while the
p-well to deep n-well junctions stay at 0.135 V and 0.162 V. The row stands in
signoff/pending. Each attempt to close it is recorded here with its run.

Attempt 1: shorter plate overlap
--------------------------------

The clock generator's overlap chain was set to its shortest (ldelay=0.15 on the
kavra_clockgen instance, against 0.75). Stress at fast gave 0.789 V at -40 C
and 0.581 V at 105 C, with the well junctions at 0.128 V and 0.073 V, the
output peak at 3.092 V and the largest terminal pair at 1.011 V. The drain
forward bias fell by 0.07 to 0.13 V but stayed far above 0.3 V, and the change
was not kept, because the plate gap at slow with the shorter chain was not
simulated. Run: ``signoff sim signoff/kavra.toml stress --corner fast`` on a
copy with that instance parameter.

Analysis
--------

The largest forward bias comes in the first edges after the park releases,
when each stage output is still near its input. Both latch devices are gated by
the opposite pump node, so a rising node follows its plate unclamped until the
other plate has fallen, and its p+ drain forward-biases the n-well. At -40 C
a static part remains in regulation too, because the delivering node rests near
in + \|Vtp\| after each transfer while the stage lift is only about 0.6 V. The
pump-core testbench with ideal phases (0.1 ns overlap) still gave 0.58 V at
-40 C in regulation.
