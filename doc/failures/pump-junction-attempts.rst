Drain junction forward bias over the stress sequence
====================================================

The junction row counts the drain junctions of the stage switches (C1 of the
design review). On the first whole circuit the stress testbench at fast gave
0.914 V at -40 C and 0.653 V at 105 C, all of it on drain junctions, while the
p-well to deep n-well junctions stayed at 0.135 V and 0.162 V. The row stands in
signoff/pending. Each attempt to close it is recorded here with its run, and the
bound that follows from the stage itself closes the note.

Where the forward bias comes from
---------------------------------

The largest forward bias comes in the first edges after the park releases,
when each stage output is still near its input. Both latch devices are gated by
the opposite pump node, so a rising node follows its plate unclamped until the
other plate has fallen, and its p+ drain forward-biases the n-well. At -40 C
a static part remains in regulation too, because the delivering node rests near
in + \|Vtp\| after each transfer while the stage lift is only about 0.6 V. The
pump-core testbench with ideal phases (0.1 ns overlap) still gave 0.58 V at
-40 C in regulation.

A shortened copy of the stress testbench (enable at 1 us, disable at 9 us, stop
at 14 us, the same junction definitions) split the figure by side and by phase
on the first whole circuit:

.. list-table::
   :header-rows: 1

   * - Junction
     - fast, -40 C
     - fast, 105 C
     - slow
   * - PMOS drains, stage 1, whole run
     - 0.914 V
     - 0.609 V
     - 0.966 V
   * - PMOS drains, stage 2, whole run
     - 0.808 V
     - 0.653 V
     - 0.754 V
   * - NMOS drains, stage 1 and stage 2
     - 0.323 V
     - 0.572 V
     - 0.288 V
   * - PMOS drains in regulation
     - 0.516 V
     - 0.445 V
     - 0.184 V
   * - stage 2 pump node over vout after disable
     - 0.400 V
     - 0.136 V
     - 0.483 V
   * - well junctions
     - 0.124 V
     - 0.162 V
     - 0.205 V

Every maximum lies in the first edges after the park releases (2.2 to 2.4 us
at fast, 3.3 us at slow).

Attempt 1: shorter plate overlap
--------------------------------

The clock generator's overlap chain was set to its shortest (ldelay=0.15 on the
kavra_clockgen instance, against 0.75). Stress at fast gave 0.789 V at -40 C
and 0.581 V at 105 C, with the well junctions at 0.128 V and 0.073 V, the
output peak at 3.092 V and the largest terminal pair at 1.011 V. The drain
forward bias fell by 0.07 to 0.13 V but stayed far above 0.3 V. The change was
first not kept, because the plate gap at slow with the shorter chain had not
been simulated. The clockgen testbench, which counts the time points where both
phases or both plates of a stage lie below half the supply, later showed none
at fast (-40 C and 105 C), at slow and at tt with the shortest chain, and the
clock generator's own pairs and junctions stayed within their limits, so the
chain is now built of minimum devices (kavra_clockgen has no ldelay parameter
any more). Runs: ``signoff sim signoff/kavra.toml stress --corner fast`` on a
copy with that instance parameter, then ``signoff sim signoff/kavra.toml
clockgen`` at each corner on the kept netlist.

Attempt 2: plates that cross near mid-swing
-------------------------------------------

The shortest overlap chain of attempt 1, and drivers whose falling plate leads
the rising one: the plate inverter's NMOS doubled to 2.5 um and the input
inverter's PMOS to 3 um, so that the plate that falls starts first and falls
faster than the other rises. The falling node then drops while the rising node
climbs, so the delivering PMOS turns on earlier, and the NMOS clamp takes a
share of the threshold as undershoot.

.. list-table::
   :header-rows: 1

   * - Junction
     - fast, -40 C
     - fast, 105 C
     - slow
   * - PMOS drains, both stages
     - 0.672 V
     - 0.452 V
     - 0.756 V
   * - NMOS drains, both stages
     - 0.522 V
     - 0.554 V
     - 0.676 V
   * - PMOS drains in regulation
     - 0.464 V
     - 0.200 V
     - 0.292 V
   * - well junctions
     - 0.212 V
     - 0.046 V
     - 0.285 V

The worst junction fell from 0.914 to 0.672 V at fast and -40 C, from 0.653 to
0.554 V at 105 C and from 0.966 to 0.756 V at slow. The share moved to the NMOS
drains as intended, and the well junctions at slow rose to 0.285 V, because the
plates now leave a short gap there. The full stress testbench at fast and
-40 C gave the same 0.672 V, with the output peak at 3.091 V and the stage
terminal pairs at 1.049 V. Regulate with the change: average output 3.009,
3.003 and 3.015 V, ripple 95, 69 and 74 mV, start-up 3.17, 5.04 and 2.29 us at
tt, slow and fast, so no met row was lost, and the ripple at fast fell from
112 mV. The change was not kept, because the clockgen testbench then found both
plates of a stage below half the supply for 966 time points of 10 ps at fast and
-40 C, 448 at 105 C and 2984 at slow, about 0.5 ns at every fired edge. That
is the gap that the design review's R6 forbids, and the well junctions at slow
had already moved to 0.285 V. Runs: the shortened stress copy at ``--corner
fast``, ``--corner fast --at temp=-40`` and ``--corner slow``, then ``signoff sim
signoff/kavra.toml stress --corner fast --at temp=-40``, ``regulate`` at tt,
slow and fast and ``clockgen`` at fast and slow, all on the schematic.

Attempt 3: the same crossing with the original input inverter
-------------------------------------------------------------

Attempt 2 with the driver's input PMOS back at 1.5 um, so that only the plate
NMOS and the overlap chain change, to test whether less lead of the falling
plate balances the two sides better. The same runs gave 0.697 V (PMOS) and
0.424 V (NMOS) at fast and -40 C, 0.423 V and 0.549 V at 105 C, and 0.752 V
and 0.624 V at slow, with the well junctions at 0.279 V at slow. The worst case
at fast, 0.697 V, is above attempt 2's 0.672 V, and the clockgen testbench
found the plates both low for 852 (fast, -40 C), 306 (fast, 105 C) and 2804
(slow) time points of 10 ps, so the change was not kept either.

Stranded pump node after disable
--------------------------------

When en falls the plates stop with one plate high. The pump node above it
follows vout down through its PMOS until vout reaches v1 + \|Vtp\|, and then
rests on its own drain junction, 0.40 V above vout at fast and -40 C and 0.48 V
at slow, for as long as the rail is off. This does not set the row's figure,
which comes from start-up, so the discharge switches that would remove it (a
thick-oxide PMOS from each pump node to its stage output, on while parked)
would need two more ports on kavra_stage for no change in the figure. They were
not added.

Bound with the specified latch
------------------------------

While a stage transfers charge, its delivering PMOS conducts from the rising
node (r) to the stage output, gated by the falling node (f). Conduction needs
r − f ≥ \|Vtp\|. With the PMOS n-well at out = in + d and the NMOS p-well at
in, the PMOS drain junction is forward-biased by r − out and the NMOS drain
junction by in − f, so

  (r − out) + (in − f) = (r − f) − d ≥ \|Vtp\| − d.

The two junctions share at least \|Vtp\| − d, and the worse of them carries at
least half of it, before any overdrive for the plate current. The park holds
both stage outputs at their inputs until the comparator is ready, so the first
edges transfer at d = 0, and the pump cannot start without them. The kit's
pfet_01v8 at the stage's size (64/0.15 um, 8 fingers) has these \|Vtp\|
(operating point, \|Vds\| of 0.1 V and 1 V):

.. list-table::
   :header-rows: 1

   * - Corner
     - \|Vtp\| at 0.1 V
     - \|Vtp\| at 1 V
     - bound at start-up, (\|Vtp\| − d)/2 with d = 0
   * - ff, -40 C
     - 0.906 V
     - 0.722 V
     - 0.36 to 0.45 V
   * - ff, 105 C
     - 0.548 V
     - 0.368 V
     - 0.18 to 0.27 V
   * - tt, 27 C
     - 0.796 V
     - 0.679 V
     - 0.34 to 0.40 V
   * - ss, -40 C
     - 0.984 V
     - 0.909 V
     - 0.45 to 0.49 V

At fast and -40 C the bound alone exceeds the 0.3 V limit at start-up, so the
row cannot be met with a pfet_01v8 latch whose n-well is tied to the stage
output, whatever the plate timing and the clamp strengths. In regulation the
lift is 0.5 to 0.7 V and the bound falls to 0.1 V or less, which the PMOS
drains in regulation (0.46 V at fast and -40 C with attempt 2) do not yet
approach, because of the overdrive that the plate current needs. The lowest
figure seen is attempt 2's 0.672 V, with plates that leave a gap. The kept design
(attempt 1's chain, the stage extracted) gives 0.858 V at -40 C and 0.633 V at
105 C in the CI run of ``make test``, and the row stays in signoff/pending.

Run: an operating point of one such device at each corner from the kit's
sky130.lib.spice, at Vsg of 1 V and Vsd of 0.1 V and 1 V, read as @m[vth] with
ngspice.
