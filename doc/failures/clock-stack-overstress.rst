Clock generator: stack nodes kicked past the rails
==================================================

Design
------

kavra_clockgen passes or holds each clk edge. Two transmission-gate latches take
q xnor run on the rising and the falling edge, decision detectors watch both
nodes of each latch, and the selected latch's detectors set or reset the phase
latch q. The phase NAND pair with its overlap delay chains drives pa and pb,
and each phase drives one plate driver of each stage.

Failure
-------

The specification's terminal-pair limit (2.1 V) and junction limit (0.3 V) hold
for every 1.8 V MOSFET, at 1.98 V, fast, at -40 C and 105 C. The stress bench
reads only the stage nets, so the clock generator was run alone with its four
drivers while run fired and skipped single edges. Several nodes were kicked
past the rails through gate capacitance:

- The node between the two series 0.42/1 um pfets of each decision detector
  floated at vdd when the detector input rose and was lifted to 2.89 V, 0.9 V
  into the n-well, and held there until the next edge.
- Series nodes of the latch-enable NOR and NAND, the set and reset gates, the
  phase latch, the run gate and the phase NANDs floated at one rail when the
  last device turned off and were kicked 0.2 to 0.5 V past it.
- Outputs of long-channel inverters (the 0.5 um edge-order delay and the
  detectors' long pfet) were kicked 0.25 to 0.47 V past the rails by their own
  gate-drain capacitance at the input edge, because the node they drive is small
  against the long device's gate.

Fix
---

The circuit keeps its function and its overlap chain. The changes are:

- Each detector has one 0.42/2 um pfet, the same pull-up as the two 1 um
  devices. Its DC threshold lies 0.173 V (slow, -40 C), 0.263 V (typical),
  0.256 V (fast, -40 C) and 0.369 V (fast, 105 C) below the latch inverter's,
  against 0.185, 0.264, 0.258 and 0.366 V with the series pair, so an undecided
  latch still reads as neither low. A 32 fF MIM on the output holds the
  gate-charge kick near 0.1 V.
- The NOR and NAND that open the latches put late at the output side. late always
  follows early, so the series node floats only at the rail it was discharged to.
  The phase NANDs put the delayed phase at the output side for the same reason.
- Stacks whose inputs change in either order are removed. The set and reset
  gates are transmission-gate muxes on select, the phase latch is a
  cross-coupled inverter pair that set and reset pull down through 1 um nfets,
  and the run gate is a transmission-gate mux that passes q while run is high
  and qn while it is low.
- The edge-order delay is three minimum inverters into 11 fF MIM loads. Close to
  select now takes 0.36 to 0.43 ns at fast (0.30 to 0.42 ns before) and 1.16 to
  1.49 ns at slow and -40 C (0.67 to 0.90 ns before). A longer delay only
  selects the closed latch later.

The overlap chain (then l = ldelay, 0.75 um) was left for the plate-overlap work
at first, and was the only part over the limits: its inverter outputs were kicked
0.24 V above vdd and 0.32 V below ground by the gate-drain capacitance of the
long devices, most at pa3 and pb3, which drive only a minimum inverter. The
chain is now built of minimum devices (the first junction attempt in
doc/failures/pump-junction-attempts.rst), which removes those kicks and shortens
the plate overlap. The clockgen testbench then gives 2.086 V and 0.106 V at
fast and -40 C and 2.082 V and 0.089 V at 105 C, with no edge error and no time
point with both phases or both plates of a stage below half the supply at fast,
slow and typical.

Run
---

Testbench clockgen (benches/clockgen.sp): kavra_clockgen and four kavra_driver
cells, each plate loaded by two 0.5 pF MIM halves to a pump node held at 2.5 V
through 200 Ohm and by the bottom plate, 0.1 pF as first estimated and 25 fF
(a plates) or 19 fF (b plates) once the stage was drawn and extracted, clk at 10 MHz through
1 kOhm, and run from an inverter firing single rising and falling edges, whole
cycles and runs of four, and moving 1 ns and 0.5 ns before and after single
edges. Every MOSFET's terminal pairs and junctions are taken over the whole
2.8 us at 10 ps steps (the testbench as it was for these runs; it now also
drives the stop input and runs 5.01 us). At 50 ps steps the trapezoidal rule rang up to 0.15 V
past the rails on the fastest gates and missed 0.03 V of the chain's kicks.
Figures are from the schematic, by
``signoff sim signoff/kavra.toml clockgen --corner fast`` (1.98 V, -40 C and
105 C). The figures before the fix come from the same testbench on the previous
netlist. The overlap chain alone gives 2.303 V and 0.323 V at -40 C, and
2.237 V and 0.257 V at 105 C, in both netlists.

The testbench takes its pair and junction figures from the same generated
probes as the stress testbench (benches/probes.py), and the same check after
each run fails it if a device of the simulated netlist is left out. In the
table the figures before the fix and with the 0.75 um chain come from the
testbench's first version, which listed the devices by its own script.

The detector thresholds come from a DC sweep of one detector and one latch
inverter in ngspice with the kit's models at each corner, which is not a project
testbench. The delays were read from the waveforms of the clockgen runs at slow
and fast. The bisection of the run edge against the clk edges that is described
in the note on the undecided latch runt was not repeated on the new netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before, -40 C
     - Before, 105 C
     - After, -40 C
     - After, 105 C
   * - pair_max_v (chain at 0.75 um)
     - 2.886 V
     - 2.645 V
     - 2.303 V
     - 2.236 V
   * - junction_forward_v (chain at 0.75 um)
     - 0.912 V
     - 0.681 V
     - 0.323 V
     - 0.256 V
   * - pair, overlap chain left out
     - 2.886 V
     - 2.645 V
     - 2.098 V
     - 2.082 V
   * - junction, overlap chain left out
     - 0.912 V
     - 0.681 V
     - 0.106 V
     - 0.089 V
   * - edge_errors, both_low_points
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0

The whole circuit still regulates with the new clock generator. From the
schematic, ``signoff sim signoff/kavra.toml regulate`` gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - startup_us
     - vout_avg_v
     - ripple_mv
     - supply_ua
   * - typical
     - 3.172 (3.17 before)
     - 3.009 (3.008)
     - 87.5 (88)
     - 25.7 (24.7)
   * - fast
     - 2.307 (2.31)
     - 3.017 (3.017)
     - 112.3 (112)
     - 39.6
   * - slow
     - 5.218 (5.22)
     - 3.000 (3.001)
     - 72.3 (67)
     - 23.5

At slow and -40 C the detectors' MIM loads and the longer edge-order delay move
pa 2.29 and 3.36 ns after the clk edge for the two phase directions, against 1.60
and 3.26 ns before, and the ripple rose by 5 mV. In the same clockgen run the
two run changes placed 1 ns before a clk edge at the source left the latch
undecided, and those edges came whole, 15.9 and 18.6 ns late, as the set-reset
latch intends.

The stress bench at fast with the new clock generator gave 3.068 V, 1.025 V and
0.136 V for vout_peak_v, pair_max_v and well_forward_v at -40 C and 3.091 V,
0.941 V and 0.165 V at 105 C, as before. diffusion_forward_v, which stands in
the pending list, moved from 0.914 V to 0.927 V at -40 C and from 0.653 V to
0.651 V at 105 C.
