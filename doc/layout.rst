Layout
======

Four cells are drawn: the two pump stages and their plate drivers by
layout/pump.py, and the divider and comparator of the regulator by
layout/regulator.py. Both are klayout.db scripts that write one GDS a cell to
build/gds/ (``make layout``); no GDS is committed. The pump cells are listed
with their layout in signoff/kavra_core.toml, the regulator cells in
signoff/kavra_regulator.toml (both kind analog), and all four in
signoff/kavra.toml, so every simulation of the whole circuit uses their
extracted netlists. The clock generator, clock monitor, park, the level above
the stages (kavra_core, with the reservoir, bleed and well diodes) and the top
cell are not drawn; the wire loads between blocks stay estimates in their
schematics.

Pump core
---------

Stage
~~~~~

The switches sit in one deep n-well of 20.1 x 14.3 um inside an n-well ring of
2.0 um, which overlaps the deep n-well by 1.5 um and extends 0.5 um beyond it.
The PMOS pair is placed on the left in the n-well, and the NMOS pair on the right
in an isolated p-well of 7.8 x 11.3 um. A tapped n-well column between them is
the guard between the PMOS drains and the p-well. The ring, the column and the
PMOS sources are tied to out in second metal, and a p-tap frame around the NMOS
pair is tied to in with the NMOS sources.

Each pair is one diffusion row with the sources shared, so the two devices of a
latch see the same diffusion and the same stress. The left device of a row has
its gates on b and its drains on a, and the right device the reverse. The left
gates are joined above the row and the right ones below it, so three
second-metal straps (b at the top, the sources in the middle, a at the bottom)
reach every strip and gate bar without a crossing.

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - Finger width
     - Length
   * - xmpa, xmpb (pfet_01v8)
     - 8 each
     - 8 um
     - 0.15 um
   * - xmna, xmnb (nfet_01v8)
     - 4 each
     - 8 um
     - 0.35 um
   * - pump capacitor halves (cap_mim_m3_1)
     - 4
     - 15.65 um
     - 15.65 um

The four capacitor halves form one row above the switches in the order a1 b1
b2 a2, so each pump node has the centroid of its capacitor at the row's centre.
The a halves have their own bottom plates, joined by a third-metal bar over the
row (pla), and the b halves share one plate (plb). The top plates are fourth
metal: the a halves meet in a bus under the row and the b halves are joined
across their gap. The halves are 2.2 um apart because every capacitor must keep
1.34 um from third metal of another plate (capm.11 in Magic's rules), which the
first draw with 1.6 um broke. Third-metal risers carry a and b from their straps
to the top plates.

The pump nodes a and b are labelled as ports on their second-metal straps, so
that the park can join each one to its stage output while the rail is off.

The drawn stage is shown in doc/layout-stage.png, written by
``python3 layout/plot.py build/gds/kavra_stage.gds doc/layout-stage.png``.

Driver
~~~~~~

Each driver is two inverters side by side between a vss rail with its substrate
taps and a vdd rail with its n-well taps, each gate contacted to its left
between the NMOS and PMOS diffusions. The first inverter's drain (mid) reaches
the second gate in local interconnect. To their right are the NAND of in and
out, with its two series NMOS devices in one diffusion and its two PMOS devices
sharing the vdd strip, and the 8.8 um hold PMOS, whose gate is the NAND's
output (hold). hold runs along the NMOS row in local interconnect and across to
the hold PMOS in first metal. out joins the plate inverter's drain, the hold
PMOS drain and the NAND's out gate in second metal. The drawn driver is shown
in doc/layout-driver.png, written by ``python3 layout/plot.py
build/gds/kavra_driver.gds doc/layout-driver.png``.

Results
~~~~~~~

The figures come from ``signoff run signoff/kavra_core.toml``, which ended in
SIGNOFF PASS, with the stage and driver simulated from the extracted layout.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck and Magic full rules
     - no error in either cell
   * - LVS
     - both cells match their schematics
   * - Stage area
     - 2746.6 um2
   * - Driver area
     - 97.07 um2
   * - Stage wiring capacitance
     - 246 fF in all
   * - Planted fault (one a half of each stage left unconnected)
     - caught by LVS

.. list-table::
   :header-rows: 1

   * - Corner
     - Open-loop output at 5 uA (limit at least 3.12 V)
   * - typical (tt, 1.8 V, 27 C)
     - 3.823 V
   * - slow (ss, 1.62 V, -40 C)
     - 3.612 V
   * - fast (ff, 1.98 V, 105 C)
     - 3.957 V

These figures are from ``make test`` of commit f071c03 on a clean clone. Before the driver's
hold PMOS, the park's pump-node switches and the clock generator's 11 fF loads
the same bench gave 3.884, 3.702 and 4.002 V. ``signoff sim
signoff/kavra_core.toml core --corner slow`` on the commits between (run on
2026-12-25) splits the 90 mV lost at slow: the hold PMOS and the park's 43 fF
capacitors 11 mV (3.691 V), the pump-node switches less than 1 mV, and the
clock generator's loads 79 mV, since they widen the plate overlap by about
0.2 ns at slow (doc/failures/clockgen-overshoot.rst). The typical and fast
corners were not split.

The core bench (benches/core.sp) drives the core through kavra_clockgen (as
its schematic) with run held high, so every clk edge reaches the plates. The
park holds v1 and vout at vdd until the clock starts at 1 us, and vout is
averaged over 28 to 30 us. These figures are from the clock generator whose
overlap chain is built of minimum devices. With the earlier chain (l = 0.75 um)
``signoff sim signoff/kavra_core.toml core`` gave 3.572 V (typical), 3.359 V
(slow) and 3.721 V (fast). In a copy of that slow run deck with the pump nodes and the plates of
stage 2 saved,
the output had settled to within 1 mV by 10 us, the higher plate of stage 2
never fell below 1.17 V and the plates crossed half the supply 0.37 ns apart.

The plate overlap decides much of the headroom. The first version of the core
bench fed the drivers with ideal phases overlapping high by 2 ns, and
``signoff run signoff/kavra_core.toml`` gave 3.236 V at slow, 3.420 V at
typical and 3.596 V at fast from the extracted layout. A copy of its slow deck
with 0.1 ns of overlap, run by ngspice, gave 3.739 V, because while both plates
are high each high node reverts to its input. The schematic of that version gave
3.434 V at typical (``signoff sim signoff/kavra_core.toml core --corner tt
--schematic``), so extraction costs about 14 mV.

Each pump node carries about 45 fF of wiring to its own plate, 17 to 19 fF to
out, 9 fF to in, 10 fF between a and b, and 2.5 fF (b) to 7.5 fF (a) to the
substrate. The bottom plates have 14.5 fF (pla) and 8.7 fF (plb) to the
substrate, in place of the 100 fF a plate that the schematic had estimated.

In the slow run with the pump nodes saved, the PMOS drains of stage 2 rise up
to 0.76 V above vout (stage 1: 0.98 V above v1) in the first edges after the
park releases and up to 0.13 V late in the run, and the NMOS drains of stage 2
fall up to 0.14 V below v1. This is the
drain forward bias that the junction row of the specification counts and that
stays open.

Well junctions
~~~~~~~~~~~~~~

The well diodes in kavra_core take their areas from the drawn stage: the
isolated p-well (88.14 um2, 38.2 um of sidewall) to the deep n-well, and the
deep n-well (287.43 um2) to the substrate with the ring's outer edge (72.8 um)
as its sidewall. Magic extracts no well junction, so these plain diode cards
stay in the schematic of kavra_core.

Regulator
---------

Divider
~~~~~~~

The five 1 MOhm res_xhigh_po units of kavra_divider are drawn as 20 equal
segments (0.69 um wide, 79.25 um long, four a unit) in one array of vertical
strips at a 1.17 um pitch, with a dummy strip at each end tied to the vss ring.
From left to right the active strips carry the units 1 0 1 1 1 2 0 2 2 2 3 3 3
0 3 4 4 4 0 4, where 0 is the bottom unit (xr0, tap to foot): its four
segments sit in two pairs mirrored about the middle of the array, so their
centroid is that of the sixteen upper segments, and a linear gradient of sheet
resistance leaves the tap ratio alone. Neighbouring segments of a unit are
joined in first metal at their heads; the jumps over another unit's strips run
in second metal over the head rows. The upper chain leaves vout at the bottom
row, so all of its jumps over xr0 land on the top row.

Under the array lie the four speed-up capacitor units (5.7 um MIM, about
68 fF each) in a two by two block, xlower next to the tap column and the three
xtop units round it, so the 3 to 1 ratio of the two capacitors is one of equal
units. xtop's bottom plates are on vout, and xlower's on upper3 through a tab
under it, so that no bottom plate sits on the tap. Beside them lie the foot
capacitor (4.5 um MIM) with its bottom plate on vss, the foot switch with its
substrate tap, and the hold switch in its own n-well at the left edge.

The level switch xbypass sits to the right of the array's ring, beside the top
unit's strips, as two 15 um fingers round one upper3 drain in an hvi n-well on
vout with its own n+ tap. The level shifter's PMOS pair shares that well and
tap, since both sit on vout, and its NMOS pair lies just under the well, with
one hvi over every thick-oxide device. The shifter's two 4.5 um loads share the
foot capacitor's vss plate, and the level inverter has its own n-well on vdd,
more than 2 um from the hvi well. tap, vdd and vss leave at the left edge, en
and vout at the bottom and level at the right, on metal labels. The cell is
38.13 by 100.48 um (3831.1 um2). The drawn divider is shown in
doc/layout-divider.png, written by ``python3 layout/plot.py
build/gds/kavra_divider.gds doc/layout-divider.png``.

Comparator
~~~~~~~~~~

The input pair (pfet_01v8_lvt, 14/2.9 um each) is one row of ten 3.5/2.9 um
fingers, d A A B B B B A A d, with A the tap device and B the vref device, so
both centroids fall on the row's centre, and a dummy at each end gives the end
fingers the same poly neighbours as the inner ones. A unit is two fingers round
its drain, so every outer strip of the row is tail. The pair sits in its own
n-well, tapped to tail all round, under the low-threshold implant. The tail
bands of second metal span the whole row, so both inputs see the same metal
over their fingers.

The NMOS mirror (3/3 um each, four 0.75 um fingers a device) lies below the
pair in the same order with dummies on vss, and the pair is drawn at the
mirror's finger pitch, so each pair drain drops straight in third metal onto
the mirror drain under it, every drain with the same via stack at the same
height. The decision inverter sits between the mirror's ring and the pair's
ring, under the right-hand stage drop, in a frame of vss substrate taps that
stands between it and the pair's ring, tap wire and fingers. The tail row
holds the four 4/1 um tail units and the bias unit, two fingers a unit, in the
order T T B T T with dummies on vdd, so the bias unit at the centre sees the
gradient average of the four units round it.

The logic (enable buffers, ready delay Schmitt trigger, output buffers and the
trip and run gates) is one row of columns above the tail row, behind the tail
row's vdd ring and a vss guard band, with the output buffers to the right of the
pair and the ready group over the tail row, away from the tap and vref wires. A
channel of second-metal tracks joins the blocks and brings the ports to the
edges. The bias resistor (4 segments of 59.5 um) and the ready delay resistor
(10 segments of 54.8 um) are horizontal res_xhigh_po segments above the
channel, under the 20 by 20 um ready capacitor. The cell is 67.96 by 59.97 um
(4075.6 um2). The drawn comparator is shown in doc/layout-comparator.png,
written by ``python3 layout/plot.py build/gds/kavra_comparator.gds
doc/layout-comparator.png``.

The first draw of the comparator put 23.4 fF of wiring on the first stage's
output and made the decision 2.5 times slower
(doc/failures/comparator-stage-wiring.rst); the pitch of the pair and the place
of the decision inverter above are its fix.

Results
~~~~~~~

From ``signoff run signoff/kavra_regulator.toml`` on the cells of this
section, with the level switch drawn (run on 2026-12-26, SIGNOFF PASS):

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck and Magic full rules
     - no error in either cell
   * - LVS
     - both cells match their schematics
   * - Divider area
     - 3831.1 um2 with the level switch (2544.7 um2 before)
   * - Comparator area
     - 4075.6 um2
   * - Planted fault (one divider segment joined to the wrong unit)
     - caught by LVS

Wiring capacitance from Magic's extraction of the run of 2026-12-25, before the
level switch was drawn, summed a net:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
     - Largest parts
   * - tap, in the divider
     - 5.8 fF
     - 2.7 fF to vss, 2.6 fF to vout
   * - tap, in the comparator
     - 11.4 fF
     - 9.1 fF to tail (the tap gates over the pair's n-well)
   * - vref
     - 12.1 fF
     - 10.4 fF to tail
   * - stage (first stage output)
     - 4.0 fF
     - 1.8 fF to vss
   * - mirror
     - 12.6 fF
     - 10.4 fF to vss
   * - tail
     - 63.6 fF
     - 31.4 fF to vss
   * - ready_rc (ready delay node)
     - 59.0 fF
     - 45.3 fF to vss

The tap's wiring of about 14 fF beyond the schematic moved the match of the
speed-up capacitor, which was 45 fF (4.6 um) against the comparator's input
load. With both cells extracted and that capacitor, ``signoff sim
signoff/kavra.toml regulate --corner tt`` gave vout 3.058 V at the first trip,
over the 50 mV that the design review asks for, and a ripple of 75.1 mV, made
by that first overshoot; slow and fast gave 3.027 and 3.037 V. A copy of each
run deck with a plain capacitor added across the upper units gave 3.020 V (tt),
3.007 V (slow) and 3.041 V (fast) with 6 fF, and 3.022, 3.009 V (tt, slow)
with 12 fF, so the capacitor is now 4.9 um (51 fF) in the schematic and the
layout alike. The drawn 4.9 um capacitor then gave 3.020 V (tt), 3.007 V (slow)
and 3.040 V (fast) at the first trip, with 51.3, 48.3 and 66.5 mV of ripple
(``signoff sim signoff/kavra.toml regulate --corner tt``, slow and fast, run on
2026-12-25). The failure and its fix are in
doc/failures/divider-speedup-extracted-load.rst.

For the second level the 51 fF capacitor became four 5.7 um units, three across
the top unit and one across the next three, 51.3 fF in series. The unit was set
on the extracted divider and comparator from a ramp of vout at 0.5 V/us, where
5.7 um made the tap lead vout/5 as the single capacitor had. With it, vout at
the first trip is 3.024 V (tt), 3.013 V (slow) and 3.041 V (fast) in regulate
and 2.410, 2.405 and 2.419 V in regulate_low (``signoff sim signoff/kavra.toml
regulate --corner tt`` and so on, on commit 88b4f7d, run on 2026-12-26).

The bias switch's drain (bias_foot) carries 5.9 fF of wiring in the same
extraction, 0.79 fF of it to en and 0.89 fF to en_buf, and hangs on the bias
resistor alone while en is low. In the stress testbench at fast and -40 C it
went 0.208 V below vss, the largest junction figure outside the stage switches
in the whole circuit (row stress_junction_other, limit 0.3 V, met); with the
regulator as a schematic, commit f071c03 gave 0.079 V for that row. A route of bias_foot away from the
enable wires was not tried.

Offset of the drawn pair
~~~~~~~~~~~~~~~~~~~~~~~~

The offset row on the extracted cells gives an offset sigma of 3.62 mV and a
trip sigma of 19.8 mV over 50 samples at tt (``make test`` of commit 7a61f84:
the offset row in signoff/kavra.toml and signoff/kavra_regulator.toml alike,
the trip row in signoff/kavra.toml), against 2.66 and
16.8 mV on the schematic in the run of commit f071c03. With 200 samples
(``signoff sim signoff/kavra_regulator.toml offset --corner tt --samples 200``,
with and without ``--schematic``, run on 2026-12-25 on commit 7a61f84) the
extracted cells give 3.49 and 19.4 mV and the schematic 2.96 and 16.8 mV.

The rise follows the fingers. Copies of the project whose schematic splits the
devices as drawn, run the same way with ``--schematic``, gave 3.49 mV with both
the pair (four 3.5/2.9 um fingers a device) and the mirror (four 0.75/3 um
fingers a device) split, 3.12 mV with the pair alone split and 3.17 mV with the
mirror alone. Each finger is a device card of its own with its own mismatch
draw, and in the kit's cards four fingers carry more mismatch than one device
of the same total area, so the split costs about 0.5 mV of sigma, shared
between the pair and the mirror. The split schematic gives the extracted
cells' 3.49 mV, so the drawn wiring adds nothing that 200 samples resolve.
The row's limit is 5 mV. Wider mirror fingers (two of 1.5 um) were not tried.
