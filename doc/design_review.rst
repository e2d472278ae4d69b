Design review
=============

The architecture was reviewed against the specification before any design work, by working concrete cases through it at the worst corner. Each finding below has its failing case, its severity, the fix built into the first circuit, and the bench figure that covers it with where that figure stands now. A second reading of the plan added the cases C1 to C4, and a review of the first circuit added D1 to D4, whose figures come from the whole circuit with the stage and driver extracted, from the ``make test`` run recorded in the README where the row names a row of the specification. A review of the drawn core, the model and the logic added E1 to E6, whose figures come from stress and clockloss on the gear method with the stage and driver extracted. A review of the park, the clock blocks and the second level added G1 to G8, whose figures come from ``signoff sim signoff/kavra.toml BENCH --corner CORNER`` on commit 88b4f7d (run on 2026-12-26) with the stage, driver, divider and comparator extracted, unless the row says otherwise. Every figure is from the schematic, by ``signoff sim signoff/kavra.toml BENCH --corner CORNER`` on the first whole circuit, unless the row says otherwise.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and where it stands
   * - R1
     - The delivering PMOS stops near in + \|Vtp\|, and \|Vtp\| of pfet_01v8 is about 1.0 V at ss and -40 C against a 1.38 V plate swing. With 0.5 pF a stage gives 4.5 to 5.8 uA against 4.7 uA, and start-up at slow takes 20 to 80 us.
     - serious
     - Pump capacitors of 1.0 pF a node (two 0.5 pF halves), short PMOS switches (64/0.15 um).
     - regulate at slow: start-up 5.22 us (limit 15 us). Open-loop core at slow, 5 uA, every edge, through the clock generator: 3.359 V against 3.12 V (core bench of signoff/kavra_core.toml, extracted layout). The earlier pump-core bench with ideal phases gave 3.88 V. With ideal phases overlapping by 0.1 ns the drawn core gives 3.739 V, and by 2 ns 3.236 V (doc/layout.rst), so the plate overlap sets much of the margin. The model's start-up is not built.
   * - R2
     - One fired whole cycle at fast adds about 100 mV, and a 150 ns comparator with tap lag gives bursts of 3 to 5 cycles, 160 to 240 mV of ripple.
     - serious
     - Single clk edges gated and sampled on both clk edges, compensated tap, 4 uA tail.
     - regulate at fast: ripple 66 mV (limit 150 mV), 51 mV at tt and 54 mV at slow, with the stage and driver extracted (112, 88 and 67 mV on the first circuit). Loop delay on the start-up ramp at fast: 67 ns (D4). The whole circuit at fast with 1.62 V is in doc/crossings.rst.
   * - R3
     - An ordinary PMOS input pair at a 0.6 V common mode needs 1.75 V of supply at ss and -40 C, so the tail collapses.
     - serious
     - pfet_01v8_lvt input pair of 14/2.9 um (40.6 um²), tail from four 4/1 um units.
     - regulate at slow printed the tail current over the regulation window: 2.15 uA, and the loop regulated at 3.001 V. Since the comparator is extracted its devices are renumbered, so regulate prints the voltage across the tail instead (tail_headroom_v): 0.301 V at slow, and the loop regulates at 2.997 V (``signoff sim signoff/kavra.toml regulate --corner slow``, drawn divider and comparator, run on 2026-12-25). Comparator block testbench at ss, 1.62 V, -40 C: 0.285 V across the tail, loop delay 40 to 58 ns on a 5 mV tap step. The tail sits at half its typical 4 uA because its bias follows vdd less the PMOS threshold.
   * - R4
     - At enable the tap starts at vdd and the comparator is released at once, so trip pulses within 0.2 us and start-up reads 0.1 us.
     - serious
     - Ready delay from res_xhigh_po and MIM with a Schmitt threshold (1.58 us at tt, 2.28 us at slow, 1.16 us at fast on the schematic; 1.75, 2.62 and 1.28 us in the model bench with the comparator extracted) that holds trip and run low after en, and clears at once when en falls.
     - regulate prints vout at the first trip: 3.024 V at tt, 3.010 V at slow and 3.045 V at fast, within 50 mV of the 3.00 V trip since the tap compensation of D4 (3.068, 3.039 and 3.093 V on the first circuit). No false early trip occurs.
   * - R5
     - After disable v1 had no discharge path and vout fell below it after 75 us, forward-biasing stage 2's p-well to deep n-well junction by 0.5 V.
     - serious
     - 10 MOhm bleed on v1, and the park cell (C2) that ties vdd, v1 and vout together while en is low.
     - stress at fast, -40 C and 105 C: the well junctions reach 0.135 V (-40 C) and 0.162 V (105 C) over the whole sequence including 60 us off and the re-enable, within 0.3 V. The junction row now also counts the drain junctions (C1), and fails.
   * - R6
     - Plates both low in the dead time pull v1 below vdd and forward-bias stage 1's p-well junction at the first edge.
     - serious
     - Plates never both low: the clock generator's NAND pair overlaps the phases high by 0.7 to 1.3 ns, and v1 has a 3 pF reservoir.
     - stress at fast, both temperatures: well junctions 0.135 V and 0.162 V. The overlap widens the drain forward bias (C1).
   * - R7
     - A 2.95 V trip with loop undershoot at slow puts the average at 2.87 V at 3 sigma.
     - serious
     - Trip at 3.00 V from five equal 1 MOhm units.
     - regulate average output: 3.008 V (tt), 3.001 V (slow), 3.017 V (fast). offset trip sigma 16.5 mV over 50 samples.
   * - R8
     - With the foot at vdd while disabled, the tap sits at 2.2 V at fast, above 2.1 V against OTA nodes near vss.
     - minor
     - Foot open and a PMOS holding the tap at vdd while en is low.
     - Comparator bench at fast: tap peak 1.995 V, worst pair in the divider and comparator 2.07 V. stress at fast, which now covers every device: divider 2.03 V (-40 C) and 2.01 V (105 C), within 2.1 V. The comparator's worst pair (3.09 V and 4.25 V) is on run_series, the series node of its run NOR, which is not met (D1).
   * - R9
     - With the kit's Pelgrom figures a wide input pair at minimum length may still meet 5 mV, so the planted fault would not be caught.
     - minor
     - Input devices 14 um wide, so that 14/0.35 um misses 5 mV.
     - offset over 50 samples: 2.90 mV sigma. The planted fault (minimum length) gives 8.67 mV and is caught by signoff's fault check.
   * - R10
     - About 20 whole-circuit runs of 3 min take 60 min in series.
     - minor
     - signoff runs benches in parallel, stress has a 6 min budget.
     - The whole CI run took 18.6 min of wall time on 8 cores with the model, clockloss, sequencer, reset and flow testbenches and six planted faults, against 9.3 min before them. A regulate run takes 184 s of CPU and a stress run 352 s.
   * - C1
     - The junction row left out the drain junctions that the plate overlap forward-biases: at fast a rising pump node follows its plate until the other plate falls, and its p+ drain forward-biases the n-well by about 0.6 V.
     - serious
     - junction_forward_v now includes every source and drain junction of the stage and park switches to its own well. Switches of 32/0.35 um (NMOS) and 64/0.15 um (PMOS). The plates must cross near mid-swing (0.1 to 0.5 ns of overlap at the driver inputs).
     - stress at fast: junction_forward_v 0.856 V (-40 C) and 0.633 V (105 C) with the stage extracted and the overlap chain at its shortest (0.914 and 0.653 V on the first circuit), from the drain junctions of the stage switches. Out of reach with the specified latch and pending (D3).
   * - C2
     - With the 4 uA load connected while disabled, vout falls below v1 and settles about 1.4 V below vdd on the well junctions, and the next start-up is late.
     - serious
     - kavra_park: two pfet_g5v0d10v5 switches, vdd to v1 to vout, on while en is low, gates from a level shifter in the vout domain.
     - regulate keeps the load on from rest and re-enables after 2 us off: start-up after re-enable 3.16 us (tt), 5.17 us (slow), 2.31 us (fast). The park is held until the comparator is ready, so the load cannot pull vout under v1 during the ready delay.
   * - C3
     - Trip pulses shorter than a clk period, or trips around skipped falling edges only, can be missed by a synchronizer on rising clk edges.
     - serious
     - trip sets a flop cleared while en is low, and that flop feeds the two-flop synchronizer.
     - testmode: count error 0.20, 0.21 and 0.81 cycles at tt, slow and fast. The d_cosim check with 30 ns trips around alternate falling edges counted 60 against 60.1. The sequencer testbench sweeps 22 en-to-clk phases and feeds trips of 1 to 54 ns at and beside rising and skipped falling clk edges, around the rail model with the tt, slow and fast parameters: no failure in 183 cases, and 140 failures with the planted one-flop synchronizer.
   * - C4
     - Re-enabling a partly decayed rail ends a 1 us ready delay with 50 mV of tap settling left, so trip fires 200 mV below the trip point.
     - serious
     - Ready delay of at least 7.2 tap time constants at every corner, cleared at once when en falls.
     - reenable bench: no wrong decision at tt, slow and fast, with the rail at 2.60, 2.80 and 2.95 V (no trip) and 3.05 V (trip).

   * - D1
     - The node between the two series 0.42/1 um pfets of each decision detector in kavra_clockgen reached 2.73 to 2.89 V at ff, 1.98 V, -40 C, up to 0.9 V into its n-well, and stack nodes of the latch, NOR, NAND and delay gates reached 2.16 to 2.28 V across a device. The stress testbench read only the stage nets (1.03 V). Once it read every device, the comparator's trip and run NOR series nodes also reached 3.1 to 4.2 V.
     - serious
     - Clock generator without floating stack nodes (doc/failures/clock-stack-overstress.rst), an overlap chain of minimum devices, and transmission gates in place of the comparator's two NOR gates. pair_max_v and junction_forward_v of stress now cover every pair and junction of every MOSFET and well diode of the whole circuit, with the worst of each block beside them. The probes are generated from cells/ by benches/probes.py, and a check after every run fails the testbench if the simulated netlist, extracted cells included, has a device that they leave out. The clockgen testbench uses the same probes at 10 ps steps.
     - clockgen at fast: 2.086 V and 0.106 V (-40 C), 2.082 V and 0.089 V (105 C), met. stress at fast: 3.62 V (-40 C) and 4.32 V (105 C), all in the clock generator, where the 1 ns steps of the 92 us run let the trapezoidal rule ring (doc/failures/stress-step-ringing.rst). With the gear method the same run gave 2.08 V and 2.10 V, the drivers' plate node the worst, which left no margin, and the row is now met with margin (E2, E3).
   * - D2
     - stress printed only maxima, so a pump that never started at fast and -40 C would pass the overstress rows.
     - serious
     - stress prints its start-up (enable to the first trip) and the average output over the 5 us before disable, held by the rows stress_startup and stress_vout_avg at fast and both temperatures.
     - stress at fast: start-up 2.19 us (-40 C) and 2.06 us (105 C), average output 3.023 V and 3.026 V. Met.
   * - D3
     - PMOS drains 0.91 V forward at start-up and 0.50 V in regulation at ff, -40 C, and b of stage 2 0.25 to 0.40 V above vout after disable.
     - serious
     - Three recorded attempts and the bound with the specified latch (doc/failures/pump-junction-attempts.rst). The shortest overlap chain was kept. The two attempts whose plates cross near mid-swing were not kept, because they leave both plates low for about 0.5 ns an edge. The drawn stage has a tapped n-well column between the PMOS pair and the isolated p-well, and taps beside every switch (doc/layout.rst).
     - stress at fast: 0.856 V (-40 C) and 0.633 V (105 C), extracted stage. The bound (\|Vtp\| - d)/2 at d = 0 is 0.36 to 0.45 V at ff and -40 C, above the 0.3 V limit. Out of reach with a pfet_01v8 latch whose n-well is the stage output, and pending with its best figure. E4 has the figures on the gear method and the bound at the operating point.
   * - D4
     - On the start-up ramp at fast, vout passed 3.00 V about 100 ns before trip rose, against the plan's 50 ns, and the first overshoot made most of the 112 mV of ripple.
     - minor
     - A copy of the regulate testbench split the loop delay on the start-up ramp into tap lag, comparator and gate, from vout crossing 3.00 V to trip rising. At fast it was 104 ns: the tap lagged vout/5 by 51 ns, because the comparator's input pair loads the tap with about 180 fF against the 120 fF that the 30 fF speed-up cap compensates, the comparator took 53 ns and the gate 1 ns. The speed-up cap is now about 45 fF (4.6 um MIM).
     - The same copy at fast: tap lag 1.6 ns, comparator 65 ns, gate 0.4 ns. The split is not kept in regulate, because a sample whose comparator trips below 3.00 V has no such crossing (slow sample 6 of the mismatch run). vout at the first trip 3.045 V (fast), 3.024 V (tt) and 3.010 V (slow), within 50 mV of the nominal trip, against 3.093, 3.068 and 3.039 V. Ripple 66, 51 and 54 mV. The tap lag read within about 50 ns at tt and slow, because vout crosses 3.00 V in steps of one pump edge. The comparator's delay, which grows as the overdrive ramps from zero, was not cut. With the divider and comparator drawn, the tap's extracted wiring (about 14 fF) let the first trip reach 3.058 V at tt with the 45 fF capacitor; it is now 51 fF (4.9 um), and the first trip lies at 3.020 V (tt), 3.007 V (slow) and 3.040 V (fast) on the extracted cells (doc/layout.rst, Regulator).
   * - D5
     - clk stopped while en is high: the pump stops with the park open, and vout falls at 4 uA on 24 pF past v1 and vdd onto the well junctions and the park switch's source junction.
     - serious
     - kavra_clockmon passes en to the divider and comparator only while clk toggles, so a stopped clock clears ready and the park holds the rail at vdd as on a disable (doc/failures/clock-loss-junctions.rst). Before it, the clock-loss testbench reached 0.86 V (tt) and 1.01 V (slow) on the park source junction, 5.2 to 6.2 us after the stop.
     - clockloss, clk held low for 20 us: ready cleared 0.34 us (tt), 0.56 us (slow) and 0.19 us (fast) after the stop, junctions at most 0.040 V, restart 3.07, 5.08 and 2.22 us, average output 3.012, 3.006 and 3.021 V afterwards. Rows clockloss_junction, clockloss_restart and clockloss_regulated. The junctions were then the well junctions and the park switch's source junction only; E1 and E6 give the figures on every junction outside the stage switches and with clk stopped high as well.
   * - D6
     - vref below the parked tap (about vdd/5) when ready rises: trip goes high on a rail that then falls onto the junctions, and the test-mode count reads a start-up that never happened.
     - serious
     - Stated as an operating constraint: vref must be within its range before the comparator is ready, 1.16 us after en at fast on the schematic and 1.28 us with the comparator extracted. testmode now sets window_min to 18 cycles, below the fastest start-up and above the ready delay at tt and fast, so a trip at ready reads as a fail there; with the comparator extracted the ready delay at tt is 1.75 us, 17.5 cycles, half a cycle under that window. A ready that waits for the comparator to see the rail below the trip was not built, because it would hold off ready on a rail re-enabled above the trip, which the reenable row expects to trip.
     - vrefstart outside CI (`make constraints`, doc/constraints.rst), vref ramped from 0 over 10 us: trip rose at ready, 1.58 us (tt) and 2.30 us (slow) after en, on a rail still at vdd, which then fell to 1.37 V and forward-biased stage 2's p-well junction by 0.44 V (tt) and 0.27 V (slow). The real start-up came at 8.87 and 9.08 us. At fast the simulation stopped with a time step too small 0.73 us after ready, while the rail was falling. Run again by ``make constraints`` on commit 7a61f84 with the divider and comparator extracted: trip at ready 1.75 us (tt) and 2.62 us (slow) after en, stage 2's p-well junction 0.46 V (tt) and 0.22 V (slow) forward, real start-up at 9.03 and 9.11 us; at fast the simulation again stopped with a time step too small while the rail was falling. The datasheet and the README's port table state the constraint.
   * - E1
     - When ready falls, the park's xnr turns off before xpr turns on, and holdb, with no load of its own, is pulled below ground through the gate charge. Its n+ drain was forward-biased by 0.509 V (-40 C) and 0.324 V (105 C) in stress at fast with gear, and by 0.539 V on the park alone at 10 ps steps, on every disable and every park after a clock loss. The junction row's larger figure on the stage drains hid it.
     - serious
     - 43 fF MIM capacitors to vss on hold and holdb (doc/failures/park-level-shifter-kick.rst). The divider's foot, which floats in the same way when en_run falls (0.231 V at tt in clockloss), carries 43 fF as well (doc/failures/divider-foot-kick.rst). New rows: stress_junction_other holds every junction outside the stage switches' own sources and drains to 0.3 V at fast and both temperatures from the stress run, and park_junction holds the park testbench. clockloss reads every junction through the same probes.
     - park testbench: 0.067 V (fast, -40 C), 0.069 V (fast, 105 C), 0.089 V (slow), release 20.6 ns at slow. stress_junction_other at fast: 0.079 V (-40 C) and 0.115 V (105 C). clockloss_junction, clk stopped low and then high, every junction outside the stage switches' own sources and drains: 0.111 V (tt), 0.114 V (slow) and 0.128 V (fast) in ``make test`` of commit f071c03, against 0.231 V (tt) and 0.172 V (slow) on the divider's foot before it was held. Met. With the divider and comparator extracted (``make test`` of commit 7a61f84): stress_junction_other 0.208 V (-40 C) and 0.189 V (105 C), clockloss_junction 0.170, 0.186 and 0.188 V, each the comparator's block figure. In a copy of the stress deck at fast and -40 C that printed every comparator probe the node was bias_foot, which hangs on the bias resistor while en is low and carries 0.79 and 0.89 fF of drawn coupling to en and en_buf. Met.
   * - E2
     - The plate drivers reached 2.081 V (-40 C) and 2.099 V (105 C) against the 2.1 V pair limit in stress with gear. When pla1 rises, a1 climbs 0.62 V while plb1 is still high, b1 rises 0.11 V with it, and plb1 follows through its 1 pF to 0.10 V above vdd, across the plate inverter's NMOS.
     - serious
     - A hold PMOS (8.8/0.15 um) on the high plate of each driver, gated by a NAND of in and out, so it turns on only once the plate is past mid-swing (doc/failures/driver-plate-lift.rst). A wider plate PMOS was tried first and raised the lift to 0.18 V. The drawn driver carries the NAND and the hold PMOS.
     - stress pair_drivers_v with the hold PMOS: 2.048 V (-40 C) and 2.051 V (105 C). The clock generator, then the worst block at 2.081 V, had its kicked nodes loaded with 11 fF MIM capacitors (doc/failures/clockgen-overshoot.rst): 2.065 V and 2.058 V on its own testbench. stress at fast, 0.5 ns steps with trtol=1 (``make test`` of commit f071c03): 2.058 V (-40 C) and 2.057 V (105 C), the drivers worst and the clock generator at 2.057 and 2.046 V, so at least 42 mV of margin in the whole circuit and 35 mV on the clockgen testbench. overstress_pair is met and off signoff/pending.
   * - E3
     - stress integrated 92 us with the trapezoidal rule at steps of up to 1 ns, which rang past the rails on the clock generator's small nodes (3.62 and 4.32 V) and read the park's 0.51 V kick as 0.12 V.
     - serious
     - stress and clockloss use the gear method at steps of up to 0.5 ns with trtol=1 (doc/failures/stress-step-ringing.rst). At 1 ns one step took a whole phase toggle of the clock generator. At the default trtol of 7, clockloss read the clock monitor's kick 0.102 V at largest steps of 0.5 and 0.125 ns alike and 0.122 V at 31 ps, so the step control, and not the largest step, had to be tightened. ``make convergence`` runs both at fast and -40 C at their own step and at a quarter of it (doc/convergence.rst).
     - ``make convergence`` of commit f071c03 (2026-12-25), fast, -40 C. stress at 0.5 and 0.125 ns: every voltage within 0.5 mV, pair 2.058 V at both, junction 0.848 V at both, start-up 2.173 and 2.174 us, CPU 599 and 1132 s. clockloss at 0.5 and 0.125 ns: row figure 0.123 V at both (0.6 mV apart) against 0.122 V at 31 ps, restart 2.412 and 2.413 us, CPU 438 and 930 s. The comparator's own figure in clockloss moves 7.9 mV at the quarter step (0.068 and 0.076 V), 47 mV under the row's figure. ``make convergence`` of commit 876d162, with the divider and comparator drawn: clockloss within 1.2 mV; the quarter-step stress run stopped at 81 us with a time step too small, so stress is pending (convergence_regulator_drawn).
   * - E4
     - The junction row was written up as out of reach from (\|Vtp\| − lift)/2, which assumes conduction only above \|Vtp\|. The stranded pump nodes rested 0.38 V (b1 − v1) and 0.45 V (b2 − vout) forward while parked, and the drains sat 0.43 to 0.47 V forward in regulation.
     - serious
     - The stage's pump nodes are ports, and four pfet_g5v0d10v5 switches in the park join each to its stage output while parked. Attempt 4, a soft start of the plate drive from a PMOS header whose gate ramps on 10 MOhm, lowered the start-up figure to 0.52 V (-40 C) and 0.42 V (105 C) and was not kept, because regulate aborted at tt and slow and the drivers' junctions rose to 0.39 V. The bound was redone at the operating point from DC sweeps of the stage devices against the charge that the start-up must carry (doc/failures/pump-junction-attempts.rst). stress prints the stage switches' figure by phase.
     - stress at fast, stage switches by phase at -40 C and 105 C: start-up 0.848 and 0.641 V, regulation 0.490 and 0.413 V, parked 0.126 and 0.099 V (row stress_junction_parked, met), against 0.466 and 0.254 V parked before the switches (``make test`` of commit f071c03). With the divider and comparator extracted (commit 7a61f84): start-up 0.848 and 0.645 V, regulation 0.490 and 0.414 V, parked 0.180 and 0.097 V; the parked figure at -40 C comes at the disable edge (21.0 us) and was not split. At -40 C a start-up within 15 us needs at least about 0.36 V with any plate drive, so overstress_junction stays in signoff/pending with these figures.
   * - E5
     - The pair row's pending reason said that the figure lay all in the clock generator, from the trapezoidal run.
     - minor
     - The pending reasons state what the gear run shows.
     - signoff/pending: the pair row is met and removed, and the junction row's reason gives each phase's figure and the bound.
   * - E6
     - doc/crossings.rst and doc/mismatch.rst were made before the clock monitor, clockloss had not run at the crossings or with the poly resistors at their real values, and clk stopping high was not benched.
     - minor
     - clockloss stops clk low for 20 us and then high for 20 us, and runs at the crossings and with the poly resistors at their real values at -40 C and 105 C. Both records made again on this circuit.
     - ``make crossings`` of commit 752a0b0 and ``make mismatch`` of commit a36e2fe, both run on 2026-12-25, before stress and clockloss took trtol=1. Crossings: no row missed but the junction row, 0.844 V (-40 C) and 0.640 V (105 C) with the poly resistors at their real values. clockloss at the seven crossings and with the poly resistors at their real values at -40 C and 105 C: every junction outside the stage switches at most 0.116 V, restart at most 5.52 us, average output 2.991 to 3.032 V. Mismatch: every regulate sample met the limits, one sample at fast had 80.55 mV of ripple, over the 80 mV stretch figure, and the offset sigma was 2.67 mV (slow) and 2.81 mV (fast).
   * - G1
     - Second level with both stages running: from 1.98 V each stage lifts only 0.09 to 0.42 V, and through regulation at 2.4 V the stage PMOS drains sit 0.80 V forward, against 0.55 V at 3.0 V in the same run.
     - serious
     - One stage runs at the lower level. Stage 2 runs from v1 held at vdd by the park's xp1, and stage 1 is parked with its pump nodes joined to v1 and its plates still, held by its own clock generator whose stop input is level. Stage 2 rather than stage 1, because with ideal phases at slow and vout held at 2.4 V, stage 2 behind a 20 um xp1 delivered 13.9 uA (9.7 uA at 4 um), and stage 1 behind xp2 10.0 uA. The parked stage's p-well junction, vdd over v1, then carries stage 2's intake dip (0.22 V at ff, -40 C, continuous pumping, in that run).
     - levels at fast: stage switches in regulation at 2.4 V 0.541 V (-40 C) and 0.471 V (105 C), against 0.486 and 0.407 V at 3.0 V in the same run, a difference of 0.054 and 0.065 V (row levels_switches_difference, at most 0.1 V, met). regulate_low at fast and -40 C with 4 uA: 0.559 V (row low_switches_regulation, at most 0.7 V, met); the planted fault both_stages_low reads 0.734 V there in ``make test`` of commit 6a36133 (0.799 V with the schematic divider while building). Every junction outside the stage switches in levels: 0.221 V (-40 C) and 0.203 V (105 C), met.
   * - G2
     - Level changed from 3.0 to 2.4 V: v1 stays at 2.45 V behind the bleed while vout falls to 2.39 V, and stage 2's p-well junction and drains are forward-biased.
     - serious
     - Stage 1 parks at once on the change: level reaches the park's gate for xp1 and the pump-node switches directly, while stage 1's plates stop on the next whole clk edge.
     - levels at fast: largest v1 - vout from enable on 0.018 V (-40 C) and 0.016 V (105 C) (row levels_v1_over_vout, at most 0.3 V, met). The park testbench, level changed from 3.0 to 2.4 V and back twice with a stand-in pump, every park junction at most 0.209 V (-40 C) and 0.189 V (105 C) (row park_junction, met), after stage 1's pump-node switches went from 0.42 to 2 um (doc/failures/park-stage1-node-lag.rst).
   * - G3
     - A speed-up capacitor switched in at the lower level leaves a floating plate that the disable or the enable kicks past a junction or across a 1.8 V device.
     - serious
     - No capacitor is switched. Three 5.7 um MIM units (about 205 fF) across the top unit and one (68 fF) across the next three, 51.3 fF in series against the 51 fF before; the level switch shorts the top unit and its capacitor together. The level switch is W/L 20 (30/1.5 um), not 30 to 40, to keep its off leakage under 1 pA at ff and 105 C (doc/failures/divider-level-switch-leakage.rst).
     - levels at fast over enable, both changes, disable and re-enable: the divider's own junctions at most 0.088 V (-40 C) and 0.086 V (105 C), and its terminal pairs at most 1.994 V. The drawn divider passes DRC and LVS (``signoff run signoff/kavra_regulator.toml``, SIGNOFF PASS, offset sigma 3.13 mV at tt).
   * - G4
     - The first trip reads 2.488 V at a 2.4 V start-up and 3.127 V after a change from 2.4 to 3.0 V with stand-in compensation.
     - serious
     - The unit capacitor was set from a ramp at each level on the drawn divider and comparator: at 0.5 V/us the tap leads vout/5 by 3 to 54 ns and vout/4 by 28 to 97 ns over the corners, and lags nowhere.
     - regulate_low, vout at the first trip: 2.410 V (tt), 2.405 V (slow), 2.419 V (fast) (row low_first_trip, within 50 mV of 2.40 V, met). regulate at 3.0 V: 3.024 V (tt), 3.013 V (slow) and 3.041 V (fast), within the 50 mV of D4. levels at fast: largest output after the change to 3.0 V 3.046 V (-40 C) and 3.054 V (105 C) (row levels_after_raise, at most 3.12 V, met).
   * - G5
     - The skip after a change from 3.0 to 2.4 V lasts about 3 us at 4 uA but 7 to 31 us with no load, where the overstress benches run.
     - minor
     - levels changes back to 2.4 V at 20 us and regulates until 58 us, long enough for the no-load skip, and prints it.
     - levels at fast, no load: skip 15.9 us (-40 C) and 10.6 us (105 C), then regulation at 2.427 and 2.433 V. levels at a quarter of its step (``make convergence`` on commit 88b4f7d, fast, -40 C): every voltage within 2.8 mV (doc/convergence.rst). With 4 uA at tt (``--corner tt --at temp=27 --at load=4e-6``): skip 2.85 us, and 0.90 us from the change to 3.0 V to the first trip. In that run the stage switches read 0.348 V while parked, from the disable at 2.4 V to the re-enable, over the junction limit; no row judges the parked state with a load (stress_junction_parked runs with no load, 0.111 and 0.071 V in levels), the moment within the parked window was not read from that run's waveform, and it stands in signoff/pending. A 15 us copy that enables at 2.4 V and disables at 8 us with 4 uA read at most 0.120 V over the parked window, so the figure follows from the level changes before the disable.
   * - G6
     - The park's pump-node switches have their drains on the stage's pump nodes, forward-biased as the stage drains are, yet the park testbench claimed every junction of the park and left them out, and stress counted them in no row.
     - serious
     - benches/park.sp measures all 23 source and drain junctions of the park, the four pump-node switches among them. In stress and levels their drain junctions are the same node pairs as the stage PMOS drains (a1, b1 over v1, a2, b2 over vout), so the probes count them with the stage switches; the pending reason of overstress_junction says so, and the park's cell comment says what they add.
     - park testbench: 0.209 V (fast, -40 C) and 0.189 V (fast, 105 C), the largest on a1 over v1 after the change to 2.4 V (row park_junction, met). stress at fast: stage switches and pump-node switches at start-up 0.840 V (-40 C) and 0.644 V (105 C), in the pending row.
   * - G7
     - The pump-node switches are thick-oxide devices, whose n-wells cannot share the stage's ring, so each forward-biased p+ drain injects into bare substrate; the cell comment said they add no junction.
     - serious
     - The cell comment now says that their drains carry the stage's forward bias and, drawn in their own thick-oxide wells, inject it into the substrate. The park's layout, with an n+ tap ring on each thick-oxide well and an outer p+ ring to vss, is not drawn yet.
     - Open until the park is drawn. Stage 1's pump-node switches grew to 2 um (G2), so their drains are 0.58 um2 each instead of 0.122 um2.
   * - G8
     - The first plate edges can come while the park's hold is still releasing, in about 40 % of clk alignments at slow.
     - serious
     - benches/phase.sp enables the rail at four phases of clk across one period (0, 25, 50 and 75 ns) and prints the start-up and every junction outside the stage switches until the first trip.
     - phase at the four phases: start-up 3.254 to 3.283 us (tt), 5.360 to 5.390 us (slow) and 2.321 to 2.349 us (fast), every junction outside the stage switches at most 0.107, 0.119 and 0.147 V (rows phase_startup and phase_junction_other, met). The start-up moves by no more than the 50 ns between clk edges, so the race costs no limit and run does not wait for the park's release. The park testbench gives hold1's release by ready in 25.7 ns at slow (20.6 ns before the second gate), against first plate edges 24 to 32 ns after ready in the review's runs.
   * - H1
     - At fast, en from a strong buffer lifts the clock monitor's fresh_low over the 2.1 V pair limit, and vref through 1 MOhm widens ripple past 150 mV.
     - serious
     - The datasheet's Operating conditions bound both.
     - No row judges them.

Points checked and found sound
------------------------------

The two-flop synchronizers keep the count within one cycle of the start-up, and the count saturates far beyond 15 us. Terminal pairs of the stage switches stay well under 2.1 V while a switch conducts. The supply current is far under 50 uA.
