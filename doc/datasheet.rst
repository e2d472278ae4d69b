Kavra datasheet
===============

Kavra is an untrimmed 3.0 V auxiliary rail for a power-management chip on
SKY130. It runs from the 1.62 to 1.98 V core supply and holds 3.0 V at a load
of 4 uA, for the gates of high-side NMOS load switches. Two cross-coupled
charge-pump stages in series lift the supply, and a pulse-skip regulator
passes single clock edges to the pump only while the divided output is below
a 0.6 V reference. The rail is duty-cycled by the chip, so it reaches
regulation within 15 us of enable. A sequencer in SystemVerilog counts clock
cycles from enable to the first trip under test mode, so that a production
tester can read the start-up time as a number.

A second output level of 2.4 V is selected by the level pin. At that level
stage 2 runs alone from v1 held at vdd, and stage 1 is parked with its plates
still.

Each stage's NMOS pair sits in its own isolated p-well tied to the stage
input, inside a deep n-well that is tied to the stage output together with the
PMOS n-well. No switch sees body effect. While the rail is disabled a park
cell holds the intermediate node v1 and the output at vdd with the load still
connected.

Block diagram
-------------

.. code-block:: text

    clk ──► kavra_clockgen (stop at vss) ── pa, pb ──► kavra_driver x2 ──► plates of stage 2
    clk ──► kavra_clockgen (stop = level) ── pa1, pb1 ──► kavra_driver x2 ──► plates of stage 1
              ▲ run
              │
    vref ──► kavra_comparator ◄── tap ── kavra_divider ◄── vout ◄── stage 2 ◄── v1 ◄── stage 1 ◄── vdd
              ▲  │ trip, ready                ▲ level     20 pF load     reservoir, bleed, kavra_park (ready, level)
              │  ▼
    clk, en ─► kavra_clockmon ── en_run to the divider and comparator

    kavra_sequencer ◄── clk, rst_n, en, test_en, trip, window_min, window_max ──► count, done, pass

The clock generator turns each clk edge that run lets through into a change
of its two phases (pa, pb), which are never both low, and four inverter
drivers carry them to the bottom plates of the pump capacitors. Each stage has
its own generator, and stage 1's holds its phases while level is high. The
divider's tap sits at one fifth of vout, so the comparator trips at 3.00 V, or
at one fourth with level high, where a thick-oxide switch shorts the divider's
top unit, so that it trips at 2.40 V. The
comparator's ready delay holds trip and run low after en rises, and ready
releases the park cell. The clock monitor passes en on to the divider and
comparator only while clk toggles.

Pins
----

.. list-table:: Macro pins
   :header-rows: 1
   :widths: 12 12 16 60

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - core supply, pump input and all control
   * - vss
     - ground
     - 0 V
     - ground and p-substrate
   * - clk
     - input
     - vdd
     - 10 MHz clock, free-running; if it stops while en is high, the rail is parked
   * - en
     - input
     - vdd
     - high runs the rail, low parks v1 and vout at vdd, with edges as in Operating conditions
   * - vref
     - input
     - 0.6 V
     - reference, high impedance, from a source within the bound in Operating conditions and valid before the comparator is ready (see Integrator constraints)
   * - level
     - input
     - vdd
     - low selects 3.0 V, high 2.4 V (see Output levels), with edges as in Operating conditions
   * - vout
     - output
     - 3.0 V or 2.4 V
     - the rail, with its 20 pF load capacitor inside the macro
   * - trip
     - output
     - vdd
     - high while the divided output is above vref, held low until the comparator is ready

.. list-table:: Sequencer pins (kavra_sequencer)
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - the macro's clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - en
     - input
     - the macro's en, through a two-flop synchronizer
   * - test_en
     - input
     - high lets the sequencer count, low clears count, done and pass
   * - trip
     - input
     - the macro's trip; a rising edge is held in a flop at once, so a pulse shorter than a clk period is kept, and the flop passes a two-flop synchronizer
   * - window_min[9:0]
     - input
     - lowest count that passes
   * - window_max[9:0]
     - input
     - highest count that passes
   * - count[9:0]
     - output
     - clk cycles from the synchronized en to the synchronized trip, starting at 1 and stopping at 1023 (102.3 us at 10 MHz)
   * - done
     - output
     - high once the count has stopped, at the first trip or at 1023
   * - pass
     - output
     - high with done when the count lies within window_min to window_max, low when the count stopped at 1023

Operation
---------

While en is low the clock is held, the comparator is off with trip, run and
ready low, the divider's foot is open with the tap held at vdd, and the park
switches tie v1 and vout to vdd and join each pump node to its stage output. When en rises the foot closes and the tap
falls toward vout/5. No edge reaches the pump until the ready delay has
passed, after which the park releases and the pump runs on every clk edge
until vout crosses the trip point. From then on run passes single clk edges
only while the tap is below vref, and the output ripples about 3.0 V. When en
falls, the park switches return v1 and vout to vdd.

If clk stops at either level while en is high, the clock monitor sees that
level grow stale and removes en from the divider and comparator. ready then
clears at once and the park holds v1 and vout at vdd, as on a disable. When
clk runs again the ready delay starts afresh and the rail starts up as from
an enable. The rows clockloss_junction, clockloss_restart and
clockloss_regulated of the specification table hold this state
(benches/clockloss.sp, clk stopped low for 20 us in regulation at 4 uA, then
high for 20 us).

Start-up is the time from en crossing vdd/2 to the first rising edge of trip
across vdd/2, and it includes the ready delay. Under test mode the sequencer
counts the same interval in clk cycles. The count is read when done rises,
and pass compares it with the window set on window_min and window_max.

Output levels
-------------

level low selects 3.0 V, where the tap sits at vout/5 and both stages run.
level high selects 2.4 V: a thick-oxide switch shorts the divider's top unit,
so the tap sits at vout/4, the park holds v1 at vdd and joins stage 1's pump
nodes to it, and stage 1's clock generator holds its plates still, so stage 2
runs alone from vdd. The pin is asynchronous to clk.

While the rail runs, a change takes effect at once. From 3.0 to 2.4 V stage 1
is parked at once, its plates stop on the next whole clk edge, and the pump
skips until the load and the divider have taken the output below 2.4 V. From
2.4 to 3.0 V stage 1 is released from zero lift, as at start-up, and the pump
runs until the first trip at 3.0 V. A level set while en is low takes effect at
the next enable, since the park holds both stages while en is low.

.. list-table:: Level changes, from the level change to the first trip at the new level
   :header-rows: 1

   * - Change
     - 4 uA, tt
     - No load, fast, -40 C
     - No load, fast, 105 C
   * - 3.0 to 2.4 V (skip until the output falls through 2.4 V)
     - 2.85 us
     - 15.9 us
     - 10.6 us
   * - 2.4 to 3.0 V
     - 0.90 us
     - 0.68 us
     - 0.59 us

The no-load figures come from the levels testbench (``signoff sim
signoff/kavra.toml levels --corner fast --at temp=-40`` and ``--at temp=105``
on commit 88b4f7d, stage, driver, divider and comparator extracted), and the
4 uA figures from the same testbench with ``--corner tt --at temp=27 --at
load=4e-6``. At 2.4 V and 4 uA, regulate_low on the same commit gives:

.. list-table:: The 2.4 V level at 4 uA (regulate_low, commit 88b4f7d)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Start-up, en to the first trip
     - 2.47 us
     - 4.06 us
     - 1.62 us
   * - Output at the first trip
     - 2.410 V
     - 2.405 V
     - 2.419 V
   * - Average output, 5 us after start-up
     - 2.410 V
     - 2.400 V
     - 2.430 V
   * - Ripple, same window
     - 60.7 mV
     - 66.5 mV
     - 73.9 mV
   * - Supply current, same window
     - 22.6 uA
     - 19.8 uA
     - 42.4 uA

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - supply vdd
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 105 C
   * - clk
     - 10 MHz, vdd swing
   * - en and level
     - vdd swing, with edges of about 1 ns, as in the testbenches (a 1 ns ramp
       through 1 kOhm). A much faster en edge, as from a strong standard-cell
       buffer, lifts a node of the clock monitor above vdd and was seen failing
       the 2.1 V terminal-pair row at fast.
   * - vref
     - 0.6 V, from a source of 10 kOhm or less, as in the testbenches. Each
       comparator decision kicks vref, so a much higher source impedance widens
       the ripple, and one was seen taking it over the 150 mV limit at fast.
   * - load on vout
     - up to 4 uA, and 2 pF of load-switch gates beside the 20 pF inside the macro

The rows of the specification are judged at three corners, and the
overstress rows at the fast corner and both ends of the temperature range.

.. list-table:: Corners
   :header-rows: 1
   :widths: 15 15 15 20 35

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast
     - ff
     - 1.98 V
     - 105 C, and -40 C where a row says so
     - low

Integrator constraints
----------------------

The chip must keep to the two conditions below. The macro guards against a
stopped clock, but not against a late reference.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Condition
     - What happens otherwise
     - Testbench and figures
   * - clk keeps running while en is high
     - The clock monitor parks the rail, so vout sits at vdd, not at 3.0 V, and
       the load switches lose their gate drive until clk runs again and the rail
       has started afresh.
     - benches/clockloss.sp, clk held low for 20 us in regulation at 4 uA,
       running again, then held high for 20 us. The rows clockloss_junction,
       clockloss_restart and clockloss_regulated in the tables below.
   * - vref lies within its range before the comparator is ready
     - trip rises at ready on a rail still at vdd, the test-mode count reads a
       start-up that never happened, and vout falls until it forward-biases
       stage 2's p-well junction. The real start-up follows once vref is valid.
     - benches/vrefstart.sp, vref ramped from 0 V to 0.6 V over 10 us from time
       zero and en raised at 1 us, at 4 uA, by ``make constraints``
       (doc/constraints.rst).

The comparator is ready t_ready after en rises, 1.75 us at tt, 2.62 us at
slow and 1.28 us at fast, as the model bench measured it with the divider and
comparator extracted (model/params/, by ``make params``), so vref must be valid
no later than 1.28 us after en. In the
vrefstart runs (``signoff sim signoff/constraints/kavra.toml vrefstart
--corner CORNER`` by ``make constraints`` on commit 7a61f84, with the divider
and comparator extracted; doc/constraints.rst) trip rose at ready, 1.75 us
(tt) and 2.62 us (slow) after en, vout fell to 1.39 V (tt) and 1.38 V (slow)
and forward-biased stage 2's p-well junction by 0.46 V (tt) and 0.22 V (slow),
and the real start-up came at 9.03 and 9.11 us. The fast run stopped with a
time step too small while the rail was falling, so it gave no figures.

Specification
-------------

Every figure below comes from a signoff run named in the runs table under it.
The rows come from signoff/kavra.toml and signoff/kavra_core.toml and the
limits files that they include. In the whole circuit (signoff/kavra.toml) the
pump stage, the plate driver, the divider and the comparator are simulated
from their extracted layout and the two clock generators, the clock monitor
and the park from their schematics, with estimated wire loads between blocks. signoff calls
such a run schematic, since one of its cells is, and the Source column follows
it. The drawn core alone (signoff/kavra_core.toml) and the drawn regulator
alone (signoff/kavra_regulator.toml, whose offset row repeats the whole
circuit's on the same two cells) are simulated wholly from the extracted layout. The model row compares the state-equation model
(model/rail.py, doc/model.rst), whose parameters come from block simulations
at the same corner, with the whole circuit on transistors. The sequencer,
reset and flow rows simulate no transistors, and their Source column names
the RTL, the rail model or the routed sequencer instead. A row given for fewer corners
says why in its configuration, and its other corners read "not judged". Rows
that are not met or not built are listed after the tables with their reasons
from signoff/pending.

stress, clockloss, levels and phase run on the gear method at steps of up to
0.5 ns with trtol=1, and regulate and regulate_low on the gear method at 1 ns. With the regulator as a schematic (commit f071c03), every voltage
of stress and the clockloss_junction figure moved by at most 0.6 mV at a
quarter of that step at fast and -40 C, and a clockloss run at 31 ps steps gave
the row's figure within 0.6 mV (doc/failures/stress-step-ringing.rst). With the
divider and comparator drawn (commit 876d162, doc/convergence.rst) clockloss
agreed within 1.2 mV, but the quarter-step stress run stopped at 81 us with a
time step too small, so the stress figures are not yet shown converged; this
stands in signoff/pending. With the second level (commit 88b4f7d) levels
agreed within 2.8 mV at the quarter step, and clockloss within 1.2 mV again;
the stress runs were stopped by hand and are not compared. These comparisons
ran on the Sparse 1.3 matrix solver. Since commit bbfccd9 every simulation
uses KLU, and no convergence run was made on it. Against ``make test`` of
commit 6a36133, on Sparse with the same circuit and before the model bench's
ramp fix (doc/failures/model-loop-ramp-slope.rst), most voltages of the tables
below moved by 4 mV or less and the test-mode counts by 0.013 cycles or less. Those that hinge on single events moved more:
regulate_low at fast trips one clock edge later (1.678 against 1.624 us), so
its ripple window reads 79.2 against 73.9 mV; levels_switches_difference reads
0.039 against 0.054 V at -40 C and 0.058 against 0.065 V at 105 C; the clock
generator's pair at 105 C reads 2.069 against 2.059 V; and the model's start-up
error at tt reads 0.15 against 1.67 %, because the held clock of the model
bench sits in the other phase (doc/failures/model-held-clock-phase.rst).

The tables below were written from the ``make test`` run of commit bbfccd9
by ``build/venv/bin/python tools/datasheet.py --benches`` with every bench but
phase, because tools/datasheet.py has no column for a row swept over the phase
of clk. The phase rows are in the README's results table.

.. include:: datasheet-tables.rst

Offset and trip spread on the drawn divider and comparator
-----------------------------------------------------------

.. list-table:: Sigma over mismatch samples, 50 a corner
   :header-rows: 1

   * - Corner
     - Offset, extracted layout
     - Offset, schematic
     - Trip, extracted layout
     - Trip, schematic
   * - tt
     - 3.62 mV
     - 2.66 mV
     - 19.8 mV
     - 16.8 mV
   * - slow
     - 3.57 mV
     - 2.67 mV
     - 19.6 mV
     - 16.8 mV
   * - fast
     - 4.01 mV
     - 2.81 mV
     - 21.4 mV
     - 17.2 mV

The extracted figures come from the offset runs of ``make test`` (tt) and
``make mismatch`` (slow and fast) on commit 7a61f84, before the level switch.
With the level switch and the split speed-up capacitor drawn, ``make test`` on
commit bbfccd9 gives 3.13 mV and 18.0 mV at tt (the table above), as on commit 6a36133; slow and fast
were not run again (mismatch_record in signoff/pending). The schematic figures they replace come
from ``make test`` on commit f071c03 (tt) and ``make mismatch`` on commit
a36e2fe (slow and fast). The limits are 5 mV and 25 mV at tt. The drawn pair
and mirror are split into fingers, and in the kit's cards the fingers carry
more mismatch than one device of the same area (doc/layout.rst).

Curves
------

The curves come from the same runs as the tables, by default the
``signoff run signoff/kavra.toml`` that ``make test`` leaves in
build/signoff/kavra. The runs table above names the folder and command of
each.

.. figure:: datasheet-startup.png

   Start-up from rest at 4 uA and 2 pF at each corner, vout against the time
   from en rising, with the first trip marked. Transistors, whole circuit
   (stage, driver, divider and comparator extracted, other cells schematic). Generated by
   tools/datasheet.py from spec/regulate/CORNER/regulate.txt of the regulate
   runs.

.. figure:: datasheet-regulation.png

   vout in regulation at 4 uA, from 2 to 5 us after the first trip, at each
   corner. Transistors, same runs. Generated by tools/datasheet.py from
   spec/regulate/CORNER/regulate.txt of the regulate runs.

.. figure:: datasheet-testmode.png

   The test-mode count read when done rises, against the start-up of the same
   run in clk cycles, (t_trip - t_en) x fclk, at each corner, each point
   labelled with the count less the start-up. The band is the 2-cycle limit
   of the testmode_count row. Transistors with the sequencer in
   Verilator. Generated by tools/datasheet.py from the .meas lines t_en, t_trip
   and count of spec/testmode/CORNER/run.log of the testmode runs.

.. figure:: datasheet-model.png

   The model against the transistors from enable to the first trip, vout and
   v1 at each corner. Solid lines are the whole circuit on transistors, dashed
   lines the model's value after each fired edge, with its parameters from the
   block simulations of the same run. Generated by tools/datasheet.py from
   spec/model/CORNER/startup.txt and model.txt of the model runs.

.. figure:: layout-stage.png

   The drawn pump stage (kavra_stage), written by
   ``python3 layout/plot.py build/gds/kavra_stage.gds doc/layout-stage.png``
   from the layout that layout/pump.py draws. The layout is described in
   doc/layout.rst.

.. figure:: layout-driver.png

   The drawn plate driver (kavra_driver), two inverters, the NAND of in and
   out and the hold PMOS between the vss rail (bottom) and the vdd rail in its
   n-well (top), written by
   ``python3 layout/plot.py build/gds/kavra_driver.gds doc/layout-driver.png``.

.. figure:: layout-divider.png

   The drawn divider (kavra_divider): the array of 22 res_xhigh_po strips,
   the bottom unit's four among the sixteen of the upper units and a dummy at
   each end, with the speed-up and foot capacitors, the foot switch and the
   hold switch under it, written by
   ``python3 layout/plot.py build/gds/kavra_divider.gds doc/layout-divider.png``
   from the layout that layout/regulator.py draws.

.. figure:: layout-comparator.png

   The drawn comparator (kavra_comparator): from the bottom, the mirror, the
   decision inverter in its vss frame, the input pair in its own n-well, the
   tail row, the logic row, the channel, and the bias and ready delay
   resistors under the ready capacitor, written by
   ``python3 layout/plot.py build/gds/kavra_comparator.gds doc/layout-comparator.png``.

Generating the tables and curves
--------------------------------

The tables (doc/datasheet-tables.rst) and the four curves (doc/datasheet-\*.png)
are written by ``make datasheet``, which runs tools/datasheet.py on
build/signoff/kavra and build/signoff/kavra_core, the folders that
``make test`` leaves. The script fails with a one-line error on a missing
file, column, row or corner. ``make datasheet DATASHEET_RUNS="FOLDER ..."``
reads other run folders and merges their rows. For runs of single benches,
``build/venv/bin/python tools/datasheet.py --benches regulate,model FOLDER ...``
limits the tables and curves to those benches and says so above the tables.
