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

Attempt 4: soft start of the plate drive
----------------------------------------

The four plate drivers took their supply from a PMOS header in a cell
kavra_softstart in place of vdd. While the comparator's ready was low, the header's gate was held
at vdd and the drivers' supply was discharged through 10 MOhm. When ready rises
and the park releases, the gate falls through 10 MOhm on about 1.45 pF (gate
capacitor and header gate), so the header passed slowly through weak
inversion. The plate inverters were then current-starved, each plate rose over
most of its half period, and the first transfers ran at a few microamperes.
The header was 96/0.15 um, against the two 4.4 um plate PMOS devices that switch
on each edge. It was not yet fully on at the first trip: at -40 C its gate was
at 1.11 V when the rail first tripped, 6 us after the release, and at 0.95 V
1.6 us later, still falling. A 0.45 pF capacitor held
the supply node, because without it the ready edge pulled the node 0.3 V below
ground through the discharge switch and the drivers' terminal pair reached
2.28 V.

Every run below is the stress testbench at ff, 1.98 V, with the stage and the
driver extracted and the other blocks, kavra_softstart included, from the
schematic. A scratch copy of the testbench adds the stage switches' largest
forward bias in each phase: start-up (enable to the first trip), regulation
(to disable), parked (disable to re-enable), re-enable start-up and
regulation after it. "p" is the PMOS drains, "n" the NMOS drains, both stages.

.. list-table::
   :header-rows: 1

   * - Figure
     - before, -40 C
     - soft start, -40 C
     - before, 105 C
     - soft start, 105 C
   * - start-up, p / n
     - 0.834 / 0.328 V
     - 0.522 / 0.321 V
     - 0.610 / 0.502 V
     - 0.392 / 0.422 V
   * - regulation, p / n
     - 0.468 / 0.106 V
     - 0.419 / 0.101 V
     - 0.369 / 0.196 V
     - 0.343 / 0.190 V
   * - parked, p / n
     - 0.466 / 0.082 V
     - 0.456 / 0.397 V
     - 0.254 / 0.028 V
     - 0.234 / 0.028 V
   * - re-enable start-up, p / n
     - 0.805 / 0.260 V
     - 0.510 / 0.379 V
     - 0.623 / 0.501 V
     - 0.391 / 0.422 V
   * - row figure (every junction)
     - 0.834 V
     - 0.522 V
     - 0.623 V
     - 0.422 V
   * - plate drivers, junction
     - 0.101 V
     - 0.359 V
     - 0.119 V
     - 0.388 V
   * - plate drivers, terminal pair
     - 2.081 V
     - 2.040 V
     - 2.099 V
     - 2.044 V
   * - park cell, junction
     - 0.509 V
     - 0.496 V
     - 0.324 V
     - 0.279 V
   * - start-up, enable to first trip
     - 2.18 us
     - 6.95 us
     - 2.06 us
     - 3.68 us
   * - output peak
     - 3.047 V
     - 3.067 V
     - 3.073 V
     - 3.056 V

The start-up figure at -40 C fell from 0.834 to 0.522 V and at 105 C from
0.623 to 0.422 V. It is still the largest of the run at both temperatures, and
the row stays open. The drivers' own junctions rose from about 0.1 V to 0.36
and 0.39 V, above the 0.3 V limit, because the drivers' wells now follow the
ramped supply while their outputs are coupled to the pump nodes. The parked
figure is unchanged on the PMOS side (the pump node stranded above the high
plate after disable), and the slow discharge of the high plates moves the
stranded nodes of stage 1 below the stage input by up to 0.40 V at -40 C,
which the discharge switches from each pump node to its stage output would
remove. The regulation figure falls only slightly, since the header is fully
on there.

The change was not kept. The regulate testbench, which runs the default
trapezoidal rule, aborted with the soft start at tt (3.92 us) and at slow
(5.28 us) with "Timestep too small" on the input inverter's output of the
driver of plate a1, while the starved drivers' supply was near its threshold,
so the start-up, output, ripple and supply-current rows were left unmeasured.
Regulate at fast, testmode, clockloss and the model testbench were not run
with it. In stress at fast the start-up was 6.95 us (-40 C) and 3.68 us (105 C),
within the 15 us limit and the 8 us stretch, and the start-up at slow, where
the header's threshold is higher, was not measured.

A first version with 1 MOhm in the gate ramp and 2 pF on the drivers' supply
was amplitude-limited rather than current-limited. Each edge then stepped the
plates by the supply voltage and the transfer came in a burst of a few
nanoseconds, and a shortened stress copy (enable at 1 us, disable at 12 us) at
-40 C gave 0.810 V at start-up.

Stranded pump nodes while parked
--------------------------------

When en falls the plates stop with one plate high. The pump node above it
follows vout down through its PMOS until vout reaches v1 + \|Vtp\|, and then
rests on its own drain junction for as long as the rail is off: b1 0.38 V above
v1 and b2 0.45 V above vout at fast and -40 C. The parked figure of the stage
switches was 0.466 V (-40 C) and 0.254 V (105 C).

The stage now has its pump nodes as ports (a and b, labelled on their
second-metal straps in the drawn stage), and the park joins each pump node to
its stage output through a pfet_g5v0d10v5 of 0.42/0.5 um whose gate is hold,
so the four switches are on while the park is. The body of each switch is the
stage output, which is also the n-well of the stage PMOS, so the switch's
junction on the pump node is the same junction voltage as the stage PMOS drain
and adds none of its own. In regulation hold is at vout and the switches see at
most 0.47 V from source to gate, below the thick-oxide threshold. With them
stress at fast gives 0.132 V (-40 C) and 0.099 V (105 C) while parked (row
stress_junction_parked). The start-up after the re-enable takes 2.17 us at -40 C,
as the first does.

First bound, from the threshold alone
-------------------------------------

This bound was written before attempt 4 and is replaced by the bound at the
operating point below, because it assumes that the delivering PMOS conducts
only above \|Vtp\| under a full plate swing.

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

Bound at the operating point
----------------------------

The bound of the earlier note splits \|Vtp\| − lift evenly between the two
drain junctions. At the operating point the split is not free. The delivering
PMOS (64/0.15 um) and the NMOS that recharges the falling node (32/0.35 um)
carry the same charge, and each one's current depends on both junctions (the
gate drive of either is d + jp + jn for the PMOS and d + jp for the NMOS, with d
the stage lift). Given the current I and the lift d, the two junction
voltages jp and jn follow. They were found from DC sweeps of one device of each
kind from the kit (sky130.lib.spice, corner ff), jp and jn from 0 to 0.7 V in
10 mV steps at lifts from −0.05 to 0.51 V, with the source junction forward as in
the stage:

.. list-table::
   :header-rows: 1

   * - Lift d
     - I = 0.5 uA, -40 C
     - I = 10 uA, -40 C
     - I = 300 uA, -40 C
     - I = 0.5 uA, 105 C
     - I = 10 uA, 105 C
   * - 0
     - 0.337 / 0.15 V
     - 0.479 / 0.12 V
     - 0.608 / 0.15 V
     - 0.01 / 0.27 V
     - 0.04 / 0.37 V
   * - 0.1 V
     - 0.305 / 0.10 V
     - 0.447 / 0.07 V
     - 0.570 / 0.11 V
     - 0.01 / 0.20 V
     - 0.03 / 0.30 V
   * - 0.2 V
     - 0.272 / 0.05 V
     - 0.409 / 0.03 V
     - 0.525 / 0.08 V
     - 0.01 / 0.12 V
     - 0.03 / 0.23 V
   * - 0.51 V
     - 0.089 / 0.01 V
     - 0.213 / 0.01 V
     - 0.341 / 0.04 V
     - 0.01 / 0.01 V
     - 0.01 / 0.03 V

(jp / jn in each cell.) At -40 C the NMOS is so much stronger that the PMOS
drain carries almost the whole sum, and at 105 C the reverse holds.

Start-up. Stage 1 must lift 47 pF (the 20 pF load, 2 pF of gates and the 3 pF
reservoir, seen through two stages) by 0.51 V to 3.0 V at 1.98 V, and supply
the divider (0.4 to 0.6 uA) and the bleed. Integrating the lift at the largest
current that keeps the worse junction at J gives the shortest start-up that
any plate drive can reach:

.. list-table::
   :header-rows: 1

   * - Worse junction J
     - current at d = 0, -40 C
     - shortest lift, -40 C
     - current at d = 0, 105 C
     - shortest lift, 105 C
   * - 0.30 V
     - 0.22 uA
     - never (below the divider's current)
     - 1.1 uA
     - 2.3 us
   * - 0.35 V
     - 0.59 uA
     - 18.6 us
     - 6.1 uA
     - 0.2 us
   * - 0.40 V
     - 1.9 uA
     - 4.1 us
     - 304 uA
     - 0.02 us
   * - 0.45 V
     - 5.1 uA
     - 1.1 us
     - 981 uA
     - 0.01 us

The comparator is ready about 1.16 us after enable at fast, which leaves about
13.8 us of the 15 us start-up limit and 6.8 us of the 8 us stretch. At -40 C the
start-up therefore needs a PMOS drain junction of at least about 0.36 V even
with an ideal drive, and about 0.39 V within the stretch. With the PMOS drain
below 0.34 V the stage cannot even feed the divider at zero lift. At 105 C an
ideal drive could meet 0.3 V in about 2.3 us. The soft start reaches 0.52 V
(-40 C) and 0.42 V (105 C), because its current rises with time and not with
the lift, so it runs at about 10 uA while the lift is still near zero.

Regulation. A fired edge moves about 1 pC. Spread over the 50 ns half period
this is 20 uA, which needs 0.15 V at -40 C and a lift of 0.51 V, and even 1 mA
needs only 0.27 V. The 0.42 to 0.47 V seen in regulation is set by the plate
edges (the rising node runs ahead of its gate, the falling node), not by the
charge per edge.

Parked. The pump node above the high plate needs no current and rests where
disable left it. Lowering the plate, as the soft start's discharge does, moves
about 1.3 pC through a latch device whose gate is at the stage input. At
-40 C the NMOS in that connection carries 5.5 nA at 0.3 V (the PMOS above the
stage output 19 nA), so a plate fall within the 60 us off time of the stress
testbench needs about 0.34 V. At 105 C the same device carries 1 uA at 0.3 V.
Only a switch that ties each pump node to its stage output while parked brings
this phase under 0.3 V at -40 C.

The row is not met. The best figures with the soft start are 0.52 V at
start-up, 0.42 V in regulation, 0.46 V while parked and 0.51 V at the re-enable
start-up (all -40 C), and 0.42 V at 105 C. With this stage the start-up bound
at -40 C is about 0.36 V within the start-up limit, so the row stays out of
reach at -40 C whatever the plate drive.

The kept design (no soft start, the drivers' hold PMOS, the park's pump-node
switches and the clock generator's slowed edges) gives these figures of the
stage switches in stress at fast, gear, 0.5 ns steps (``signoff sim
signoff/kavra.toml stress --corner fast --at temp=-40`` and ``--at temp=105``):

.. list-table::
   :header-rows: 1

   * - Phase
     - -40 C
     - 105 C
   * - start-up, enable to the first trip
     - 0.844 V
     - 0.639 V
   * - regulation
     - 0.486 V
     - 0.410 V
   * - parked
     - 0.132 V
     - 0.099 V
   * - every other junction of the circuit
     - 0.075 V
     - 0.111 V

The clock generator's slowed edges (doc/failures/clockgen-overshoot.rst)
lengthen the phase overlap by about 0.05 ns at fast, and at 1 ns steps they
raised the start-up figure from 0.802 to 0.847 V (-40 C) and from 0.602 to
0.638 V (105 C), and the regulation figure from 0.473 to 0.481 V and from
0.360 to 0.410 V. That was accepted for the 35 mV of pair margin that they give
the clock generator, since the row is out of reach either way.

Start-up sets the row's figure at both temperatures. Regulation is also over
0.3 V, because of the plate edges. Only the parked phase and the junctions
outside the stage switches meet the limit.

Runs: ``signoff sim signoff/kavra.toml stress --corner fast --at temp=-40`` and
``--at temp=105`` on a scratch copy of the stress testbench with the phase
figures, before and after the change; the shortened copy for the first version;
ngspice DC sweeps of one pfet_01v8 (64/0.15 um, 8 fingers) and one nfet_01v8
(32/0.35 um, 4 fingers) at ff, -40 C and 105 C.
