# Kavra

Kavra is an untrimmed 3.0 V auxiliary rail for a power-management chip on SKY130. It biases the gates of high-side NMOS load switches and holds 3.0 V at 4 uA from the 1.62 to 1.98 V core supply. Two cross-coupled charge-pump stages in series lift the supply, and a pulse-skip regulator passes single clock edges to the pump only while the divided output is below a 0.6 V reference. The chip duty-cycles the rail, so it reaches regulation within 15 us of enable. Under test mode a sequencer in SystemVerilog counts clock cycles from enable to the first trip, so that a production tester can read the start-up time as a number.

Each stage's NMOS pair sits in its own isolated p-well tied to the stage input, inside a deep n-well tied to the stage output together with the PMOS n-well. No switch sees body effect, and no terminal pair sees more than about one clock amplitude while every stage output stays at or above its input. A park cell holds v1 and vout at vdd while the rail is disabled, with the load still connected.

A second output level, 2.4 V, is selected by the level pin. At that level stage 2 runs alone from v1 held at vdd, and the park holds stage 1 with its pump nodes joined to v1 while its clock generator holds its plates still, so that the running stage lifts about as much as each stage does at 3.0 V.

## Block diagram

```
 clk ─► kavra_clockgen (stop at vss) ── pa, pb ───► kavra_driver x2 ─► plates of stage 2
 clk ─► kavra_clockgen (stop = level) ─ pa1, pb1 ─► kavra_driver x2 ─► plates of stage 1
          ▲ run (each generator passes or holds each clk edge)
          │
 vref ─► kavra_comparator ◄─ tap ─ kavra_divider ◄─ vout ◄─ stage 2 ◄─ v1 ◄─ stage 1 ◄─ vdd
          │ trip  ▲ en_run        ▲ en_run, level  └ 20 pF load   reservoir, bleed, kavra_park (ready, level)
          ▼       └───── kavra_clockmon ◄─ clk, en
 kavra_sequencer ◄─ clk, en, test_en, window_min, window_max ─► count, done, pass
```

kavra_clockmon passes en on to the regulator (en_run) only while clk toggles, so a stopped clock parks the rail as a disable would.

## Results

The figures below come from one `make test` of commit bbfccd9 on a clean clone with an empty HOME (`signoff run` on signoff/kavra.toml, which ended SIGNOFF OPEN, and on signoff/kavra_core.toml and signoff/kavra_regulator.toml, which ended SIGNOFF PASS). The stage, the plate driver, the divider and the comparator are drawn (doc/layout.rst) and every simulation uses their extracted netlists. The two clock generators, the clock monitor and the park are schematic, with estimated junction areas and wire loads between blocks. doc/datasheet.rst carries the same figures in tables generated from that run by `make datasheet`. signoff marks a row "schematic" while any cell of its run is schematic. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high resistance and capacitance) and fast (ff, 1.98 V, 105 C, low resistance and capacitance, and also -40 C where a row says so).

| Row | Limit | Typical | Slow | Fast | Bench | Status |
|---|---|---|---|---|---|---|
| Average output at 4 uA, 5 us after start-up | 2.88 to 3.12 V | 3.008 V | 2.999 V | 3.021 V | regulate | met |
| Ripple, peak to peak, same window | at most 150 mV | 51.8 mV | 63.1 mV | 66.6 mV | regulate | met |
| Ripple, stretch | at most 80 mV | 51.8 mV | 63.1 mV | 66.6 mV | regulate | met |
| Start-up, enable to first trip, 4 uA | at most 15 us | 3.28 us | 5.38 us | 2.32 us | regulate | met |
| Start-up, stretch | at most 8 us | 3.28 us | 5.38 us | 2.32 us | regulate | met |
| Supply current at 1.8 V, 27 C, 4 uA | at most 50 uA | 29.4 uA |  |  | regulate | met |
| Output peak, no load, from enable | at most 3.4 V |  |  | 3.047 V (-40 C), 3.056 V (105 C) | stress | met |
| Terminal pair of any 1.8 V MOSFET | at most 2.1 V |  |  | 2.063 V (-40 C), 2.059 V (105 C) | stress | met |
| Junction forward bias | at most 0.3 V |  |  | 0.840 V (-40 C), 0.648 V (105 C) | stress | **not met**, pending |
| Start-up in the overstress run, no load (own row) | at most 15 us |  |  | 2.34 us (-40 C), 2.17 us (105 C) | stress | met |
| Average output in the overstress run, 5 us before disable (own row) | 2.88 to 3.12 V |  |  | 3.023 V (-40 C), 3.025 V (105 C) | stress | met |
| Junction forward bias outside the stage switches' own sources and drains, same run (own row) | at most 0.3 V |  |  | 0.207 V (-40 C), 0.188 V (105 C) | stress | met |
| Junction forward bias of the stage switches while parked, same run (own row) | at most 0.3 V |  |  | 0.170 V (-40 C), 0.118 V (105 C) | stress | met |
| Terminal pair, clock generator and plate drivers (own row) | at most 2.1 V |  |  | 2.069 V (-40 C), 2.069 V (105 C) | clockgen | met |
| Junction forward bias, clock generator and plate drivers (own row) | at most 0.3 V |  |  | 0.089 V (-40 C), 0.076 V (105 C) | clockgen | met |
| Clock edges missing or extra, run and stop (own row) | at most 0 edges | 0 | 0 | 0 | clockgen | met |
| Phases or plates both low (own row) | at most 0 points | 0 | 0 | 0 | clockgen | met |
| Junction forward bias of the park, both gates released and parked twice (own row) | at most 0.3 V |  |  | 0.209 V (-40 C), 0.189 V (105 C) | park | met |
| Comparator offset sigma at the OTA input | at most 5 mV | 3.13 mV extracted |  |  | offset, 50 samples (kavra.toml and kavra_regulator.toml) | met |
| Trip point sigma at the output | at most 25 mV | 18.0 mV extracted |  |  | offset, 50 samples | met |
| Test-mode count against the start-up | at most 2 cycles | 0.17 | 0.08 | 0.79 | testmode | met |
| Model start-up against transistors | at most 10 % | 0.15 % | 0.30 % | 1.16 % | model | met |
| Loop delay, vout to trip on a 1 V/us ramp (own row) | at most 50 ns |  |  | 44.4 ns | model | met |
| Sequencer bench around the rail model, failures | at most 0 failures | 0 |  |  | sequencer | met |
| Sequencer outputs unknown after reset | at most 0 outputs | 0 |  |  | reset | met |
| Routed sequencer: setup slack (ss and ff at -40 C, 5 % derate) | at least 0 ns | 76.762 ns |  |  | flow | met |
| Routed sequencer: hold slack | at least 0 ns | 0.087 ns |  |  | flow | met |
| Routed sequencer: routing violations | at most 0 violations | 0 |  |  | flow | met |
| Decision after enable from a decayed rail (own row) | at most 0 decisions | 0 | 0 | 0 | reenable | met |
| Junction forward bias outside the stage switches' own sources and drains, clk stopped low and then high for 20 us each (own row) | at most 0.3 V | 0.168 V | 0.189 V | 0.187 V | clockloss | met |
| Start-up after clk runs again, the longer of the two restarts (own row) | at most 15 us | 3.28 us | 5.39 us | 2.32 us | clockloss | met |
| Average output after clk runs again, the one farther from 3.0 V (own row) | 2.88 to 3.12 V | 3.007 V | 2.998 V | 3.021 V | clockloss | met |
| 2.4 V: average output at 4 uA, 5 us after start-up (own row) | 2.304 to 2.496 V | 2.410 V | 2.399 V | 2.429 V | regulate_low | met |
| 2.4 V: ripple, same window (own row) | at most 150 mV | 61.0 mV | 66.6 mV | 79.2 mV | regulate_low | met |
| 2.4 V: start-up, enable to first trip, 4 uA (own row) | at most 15 us | 2.47 us | 4.06 us | 1.68 us | regulate_low | met |
| 2.4 V: supply current at 1.8 V, 27 C, 4 uA (own row) | at most 50 uA | 22.6 uA |  |  | regulate_low | met |
| 2.4 V: output at the first trip (own row) | 2.35 to 2.45 V | 2.410 V | 2.405 V | 2.413 V | regulate_low | met |
| 2.4 V: stage switches' drains in regulation at 4 uA (own row) | at most 0.7 V |  |  | 0.554 V (-40 C) | regulate_low | met |
| 2.4 V: test-mode count against the start-up (own row) | at most 2 cycles | 0.29 | 0.16 | 0.22 | testmode_low | met |
| Level changes: start-up at 2.4 V, from rest and re-enable, no load (own row) | at most 15 us |  |  | 1.71 us (-40 C), 1.62 us (105 C) | levels | met |
| Level changes: change to 3.0 V to the first trip (own row) | at most 15 us |  |  | 0.68 us (-40 C), 0.59 us (105 C) | levels | met |
| Level changes: average output at 2.4 V (own row) | 2.304 to 2.496 V |  |  | 2.427 V (-40 C), 2.433 V (105 C) | levels | met |
| Level changes: average output at 3.0 V (own row) | 2.88 to 3.12 V |  |  | 3.022 V (-40 C), 3.025 V (105 C) | levels | met |
| Level changes: output peak (own row) | at most 3.4 V |  |  | 3.046 V (-40 C), 3.054 V (105 C) | levels | met |
| Level changes: output after the change to 3.0 V (own row) | at most 3.12 V |  |  | 3.046 V (-40 C), 3.054 V (105 C) | levels | met |
| Level changes: terminal pair of any 1.8 V MOSFET (own row) | at most 2.1 V |  |  | 2.065 V (-40 C), 2.057 V (105 C) | levels | met |
| Level changes: junction forward bias outside the stage switches (own row) | at most 0.3 V |  |  | 0.221 V (-40 C), 0.203 V (105 C) | levels | met |
| Level changes: v1 over vout, stage 2's p-well junction (own row) | at most 0.3 V |  |  | 0.018 V (-40 C), 0.016 V (105 C) | levels | met |
| Level changes: stage switches in regulation at 2.4 V less at 3.0 V (own row) | at most 0.1 V |  |  | 0.039 V (-40 C), 0.058 V (105 C) | levels | met |
| Start-up, enable at four phases of clk (own row) | at most 15 us | 3.25 us to 3.28 us | 5.36 us to 5.39 us | 2.32 us to 2.35 us | phase | met |
| Junction forward bias outside the stage switches, enable at four phases of clk (own row) | at most 0.3 V | 0.101 V to 0.107 V | 0.120 V | 0.145 V to 0.150 V | phase | met |
| Open-loop output of the drawn core at 5 uA, every edge clocked | at least 3.12 V | 3.824 V | 3.612 V | 3.957 V | core (kavra_core.toml) | met |

The terminal-pair figure covers every pair of terminals of every 1.8 V MOSFET of the whole circuit, and the junction figure every well and deep n-well diode and every source and drain junction of every MOSFET to its own body, from enable on. The probes are generated from cells/ by `make probes`, and after every run `python3 benches/probes.py check` reads the deck that signoff simulated and fails the testbench if a MOSFET or diode of it, extracted cells included, has a pair or junction that the probes leave out. stress also prints the worst of each block.

stress runs 92 us on the gear method at steps of up to 0.5 ns with trtol=1. With the trapezoidal rule at 1 ns steps it rang past the rails on the clock generator's small nodes (3.62 and 4.32 V) and read the park's real 0.51 V junction kick as 0.12 V (doc/failures/stress-step-ringing.rst). `make convergence` (commit f071c03, run on 2026-12-25; doc/convergence.rst) ran stress and clockloss at fast and -40 C at their own step and at a quarter of it. Every voltage of stress agreed within 0.5 mV, and clockloss's row figure within 0.6 mV. trtol=1 came in after clockloss at its default of 7 read the clock monitor's kick 0.102 V at both steps and 0.122 V at 31 ps steps: the largest step did not set the steps across that edge, so the quarter-step check could not see it. With trtol=1 the 0.5 ns run reads 0.123 V. The comparator's own figure in clockloss still moves 8 mV at the quarter step, 47 mV under the row's. `make convergence` on commit 876d162 (run on 2026-12-26, divider and comparator drawn; doc/convergence.rst) gave clockloss at fast and -40 C within 1.2 mV at the quarter step, its row figure 0.207 V on the comparator against 0.206 V. The quarter-step stress run stopped at 81 us of its 92 us with a time step too small on vss, before the re-enable, so it printed no row figure and stress is not shown converged with the regulator drawn; over the 81 us that it ran, the comparator's junction and pair figures agreed within 0.2 mV, and the clock generator's and clock monitor's moved by 5.8 to 7.4 mV, which may be the missing re-enable. `make convergence` on commit 88b4f7d (run on 2026-12-26, second level) added levels: at fast and -40 C every voltage agreed within 2.8 mV at the quarter step, and clockloss within 1.2 mV again. Its two stress runs were stopped by hand after about 30 minutes to give the machine to levels, and its report was written again on the same run folder once levels and clockloss had finished (doc/convergence.rst). signoff/pending holds stress as convergence_regulator_drawn.

Three junction and pair figures moved when the divider and comparator were drawn (`make test` of commit 7a61f84), each by less than its margin. In a copy of the stress deck at fast and -40 C that printed every probe of the comparator (run on 2026-12-25 on the deck of that `make test`), the comparator's bias_foot, the drain of its bias switch xbiason, went 0.208 V below vss, against 0.079 V for the largest junction outside the stage switches before. The node hangs on the 0.69 MOhm bias resistor alone while xbiason is off, and the drawn layout couples it to en (0.79 fF) and en_buf (0.89 fF), which fall together with xbiason's gate when en falls; that edge is read as the cause from the coupling, and the waveform was not saved. The comparator's block figure also sets clockloss_junction (0.170 to 0.188 V against 0.111 to 0.128 V); its node was not printed in those runs. en_buf went 86 mV above vdd in the same run, which makes the comparator the worst pair of the whole circuit at -40 C, 2.066 V. A route of bias_foot away from the enable wires was not tried. The stage switches' parked figure rose from 0.126 to 0.180 V at -40 C, at the disable edge; it was not split.

The pair row is met with 36 mV of margin in the whole circuit: 2.064 V at -40 C on the comparator and 2.059 V at 105 C on the plate drivers, with the plate drivers at 2.060 V and the two clock generators at 2.062 V at -40 C in the same run, and 2.069 and 2.059 V on the clock generator's own 10 ps testbench (31 mV of margin), which now also moves stop across the edge-order window. A hold PMOS on each driver's high plate keeps the plate from being lifted above vdd through its pump capacitor when the other plate rises (doc/failures/driver-plate-lift.rst), and 11 fF loads slow the clock generator's kicked inner nodes (doc/failures/clockgen-overshoot.rst).

The junction row fails on the drain junctions of the stage switches at start-up, in the first edges after the park releases. stress prints the stage switches' figure by phase: at -40 C and 105 C, start-up 0.840 and 0.644 V, regulation 0.489 and 0.407 V, and parked 0.170 and 0.117 V, the last held by its own row since the park joins each pump node to its stage output while parked. The park's pump-node switches have their drains on the same pump nodes against the same bodies, so they carry the same figures. Every other junction of the whole circuit has its own row, met at 0.206 V at most in stress and 0.221 V in levels. Four attempts are recorded in doc/failures/pump-junction-attempts.rst with the bound worked at the stage devices' operating point: at ff and -40 C a start-up within 15 us needs a drain junction of at least about 0.36 V whatever the plate drive. The fourth attempt, a soft start of the plate drive, gave 0.522 V at start-up and was not kept, because regulate aborted at tt and slow.

The output at the first trip lies 24 mV (tt), 13 mV (slow) and 41 mV (fast) above 3.00 V in regulate, and 10, 5 and 19 mV above 2.40 V in regulate_low (vout_first_trip_v), within the 50 mV that the design review asks for. The tap's speed-up capacitor is matched to the comparator's input load (D4 of doc/design_review.rst); with both regulator cells extracted the 45 fF capacitor let the first trip reach 3.058 V at tt, since the drawn cells add about 14 fF of wiring to the tap, and the capacitor became 51 fF in the schematic and the layout; for the second level it is four 5.7 um units, three across the top unit and one across the next three, 51.3 fF in series (doc/layout.rst, Regulator).

At the lower level stage 2 runs alone, since two stages from 1.98 V would each lift about 0.2 V and leave their drains about 0.8 V forward through regulation (G1 of doc/design_review.rst). Stage 2 rather than stage 1 runs, because behind the park's 20 um vdd-to-v1 switch it delivered 13.9 uA at slow with ideal phases into 2.4 V, against 10.0 uA for stage 1 behind the v1-to-vout switch. The levels testbench enables at 2.4 V, changes to 3.0 V at 10 us and back at 20 us, disables at 58 us and enables again at 63 us, with no load at fast. The running stage's drains sit 0.054 V (-40 C) and 0.065 V (105 C) above the 3.0 V figure of the same run, v1 stays within 0.018 V of vout at most, and the skip after the change back to 2.4 V lasts 15.9 and 10.6 us. With 4 uA at tt the changes take 2.85 us (to 2.4 V) and 0.90 us (to 3.0 V). The phase testbench enables the rail at four phases of clk, and the start-up moves by no more than one clk half period, so the first plate edges meeting the park's release cost no limit (G8). The planted fault both_stages_low leaves stage 1 running at 2.4 V and reads 0.734 V on the stage drains at fast and -40 C against the 0.7 V of the row low_switches_regulation (0.559 V without it, 0.799 V on the schematic divider while building). In levels with 4 uA at tt the stage switches read 0.348 V while parked after the level changes, over the junction limit, which no row judges; it stands in signoff/pending (parked_switches_lower_level_load).

On the extracted divider and comparator the offset sigma at tt is 3.13 mV and the trip sigma 18.0 mV over 50 samples with the level switch and the split speed-up capacitor drawn, against 3.62 and 19.8 mV before them (commit 7a61f84) and 2.66 and 16.8 mV on the schematic (commit f071c03); the new devices draw mismatch terms of their own, so the 50 samples are a different draw. With 200 samples they are 3.49 and 2.96 mV. The schematic with its pair and mirror split into the drawn fingers gives the same 3.49 mV: each finger draws its own mismatch, and in the kit's cards four fingers carry more than one device of the same area (doc/layout.rst, Offset of the drawn pair).

The offset sigma moved from 2.90 mV to 2.66 mV and the trip sigma from 16.5 to 16.8 mV with the 43 fF capacitor on the divider's foot. It is the only change to the divider, the comparator and the offset testbench between the two runs, and its kit card draws a Gaussian mismatch term, so the 50 samples are a different draw. The offset testbench at tt with 50 samples on the commit before that capacitor (602727c^) gives 2.90 and 16.5 mV again (`signoff sim signoff/kavra.toml offset --corner tt --samples 50`, run on 2026-12-25).

Runs too long for CI are recorded in doc/, failures too. `make crossings` (commit 752a0b0, run on 2026-12-25, before stress and clockloss took trtol=1 and before the divider and comparator were drawn, and not run again since; doc/crossings.rst) ran each block's testbench at the crossings of the ranges (ff at 1.62 V and 105 C, ff at 1.98 V and -40 C, ss with low and ff with high resistance and capacitance, sf and fs), and regulate, reenable, clockloss and stress with the poly resistors at their real values at -40 C and 105 C. It found no row missed but the junction row, 0.844 V (-40 C) and 0.640 V (105 C) with the poly resistors at their real values. Over the crossings the average output lay between 2.993 and 3.032 V, the ripple at most 71.2 mV, the start-up at most 5.52 us, the core's open-loop output at least 3.330 V (ff at 1.62 V), the clock generator's terminal pair at most 2.065 V and its junctions at most 0.135 V, and the stress run's pair figure 2.053 V. clockloss, with clk stopped low and then high, kept every junction outside the stage switches at most 0.116 V, restarted within 5.52 us and regulated at 2.991 to 3.032 V. `make mismatch` (commit 7a61f84, run on 2026-12-25 with the divider and comparator extracted; doc/mismatch.rst) ran regulate with 20 samples and offset with 50 at slow and fast. Every regulate sample met the limits: average output 2.956 to 3.048 V (slow) and 2.978 to 3.089 V (fast), ripple 46.7 to 67.0 mV and 61.0 to 80.8 mV, start-up 5.03 to 5.87 us and 2.18 to 2.46 us. One sample at fast had 80.8 mV of ripple, over the 80 mV stretch figure, which gates nothing. vout at the first trip lay above 3.05 V in two samples at slow (3.063 and 3.064 V) and three at fast (up to 3.081 V), since each sample moves the trip itself (trip sigma about 20 mV); the 50 mV of the design review is judged at the nominal corners. The offset sigma was 3.57 mV (slow) and 4.01 mV (fast), and the trip sigma 19.6 and 21.4 mV, against 2.67 and 2.81 mV and 16.8 and 17.2 mV on the schematic comparator (commit a36e2fe).

`make mismatch` and `make crossings` now run regulate_low beside regulate, but neither was run on the circuit with the second level, so doc/mismatch.rst and doc/crossings.rst still hold the runs named above; signoff/pending lists both (mismatch_record, crossings_record).

The rail model (doc/model.rst) takes its parameters from block simulations at each corner in the model bench and predicts the start-up within 3 % of the transistors. Its real-number twin in SystemVerilog drives the sequencer testbench and the long runs of `make rail-runs` (doc/rail-runs.rst). The sizing code (doc/sizing.rst) sizes the pump and load capacitors from the kit's device cards.

signoff's fault check planted eight faults in copies of the project in that run and each one failed its check: the comparator's input pair at minimum length in the schematic and the layout (offset row, 10.1 mV, now in signoff/kavra_regulator.toml), the top units of the divider's speed-up capacitor tied to vss instead of vout in the schematic and the layout (loop-delay row, 204.9 ns at fast against 44.4 ns without it), stage 1 left running at the lower level by tying its clock generator's stop and the park's level input to vss (row low_switches_regulation, 0.750 V at fast and -40 C against 0.7 V, 0.554 V without the fault, so it is caught with 50 mV to spare), an open pump-capacitor half in the layout (LVS, signoff/kavra_core.toml), one divider segment joined to the wrong unit in the layout script (LVS, signoff/kavra_regulator.toml: the tap lacks one resistor end), the sign of the ripple term of equation 12 and a missing load-cap parameter in the sizing code (its tests), and a one-flop trip synchronizer in the sequencer (sequencer testbench, 141 failures, and 139 in `signoff sim signoff/kavra.toml sequencer` on a patched copy with the parameter files that the model bench now gives, in model/params/).

signoff/pending lists every row, cell and fault that is not met or not built, each with its reason, and CI prints it.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | core supply, pump input and all control |
| vss | ground | 0 V | ground and p-substrate |
| clk | input | vdd | 10 MHz clock, free-running. If it stops while en is high, the clock monitor parks the rail at vdd within 0.2 to 0.6 us and starts it afresh when clk runs again (clockloss testbench) |
| en | input | vdd | high runs the rail, low parks v1 and vout at vdd, with edges as in the datasheet's Operating conditions |
| vref | input | 0.6 V | reference, high impedance, from a source within the bound in the datasheet's Operating conditions. It must be valid before the comparator is ready, 1.28 us after en rises at fast (model bench, drawn divider and comparator). A reference that starts with the rail trips at ready on a rail that never started and forward-biases stage 2's p-well junction by up to 0.46 V (doc/constraints.rst) |
| level | input | vdd | low selects 3.0 V, high 2.4 V, with edges as in the datasheet's Operating conditions. A change takes effect at once while the rail runs, and a level set while en is low at the next enable |
| vout | output | 3.0 V or 2.4 V | the rail, with its 20 pF load capacitor inside the macro |
| trip | output | vdd | high while the divided output is above vref, held low until the comparator is ready |

The sequencer kavra_sequencer has clk, rst_n, en, test_en, trip, window_min[9:0] and window_max[9:0] as inputs and count[9:0], done and pass as outputs.

## Running it

The commands below work on a fresh machine of this kind (SKY130 under $PDK_ROOT, ngspice, Verilator and signoff installed):

| Command | What it does |
|---|---|
| `make regulate` | installs the packages that the project uses, builds the sequencer, and runs the whole circuit at the typical corner, printing its figures |
| `make test` | the same set-up, then the unit tests, `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `make layout` | draws the stage, the plate driver, the divider and the comparator into build/gds/ (both `make regulate` and `make test` do it first) |
| `make probes` | regenerates the overstress probes of the stress, clockloss, levels, phase and clockgen testbenches from cells/ |
| `make crossings` | runs the block testbenches, regulate and regulate_low among them, at the crossings of the supply, temperature and process ranges and writes doc/crossings.rst (outside CI) |
| `make mismatch` | runs regulate and regulate_low with 20 mismatch samples and offset with 50 at slow and fast and writes doc/mismatch.rst (outside CI) |
| `make convergence` | runs stress, clockloss and levels at fast and -40 C at their own step and at a quarter of it and writes doc/convergence.rst (outside CI) |
| `python3 model/size.py load-cap --vout V --iload A --ripple V --fclk HZ` | prints the load capacitor of equation 12 of the stage model as `c_load_pf = X` (doc/sizing.rst) |
| `build/venv/bin/python model/size.py pump` | sizes the pump capacitors and the load capacitor at the three corners from the kit and the cells (needs the scipy that `make setup` installs) |
| `make params` | runs the model bench at the three corners and writes the rail model's parameters to model/params/ |
| `make rail-runs` | runs the real-number rail model through load steps and 100 duty-cycled enables at each corner and writes doc/rail-runs.rst (outside CI) |
| `make constraints` | runs the testbench of a reference that starts with the rail at the three corners and writes doc/constraints.rst (outside CI) |
| `make datasheet` | writes the tables and curves of doc/datasheet.rst (doc/datasheet-tables.rst, doc/datasheet-\*.png) from the folders that `make test` leaves in build/signoff/; it stops at the phase rows unless DATASHEET_RUNS passes `--benches` without phase (datasheet_phase_rows in signoff/pending) |

`make sim BENCH=stress CORNER=fast` runs one bench at one corner. .ci/run calls `make test`.

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. It runs the benches at the corners of the locked limits and judges every figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Benches

| Bench | Deck | What it runs | CPU of one run |
|---|---|---|---|
| regulate | benches/regulate.sp | whole circuit with 4 uA from rest: enable, start-up, 5 us window, disable for 2 us and re-enable, ending at the re-enable's first trip | 1031 s at tt |
| stress | benches/stress.sp | whole circuit, no load: enable, start-up, regulation, disable, 60 us off, re-enable, on the gear method, every junction and terminal pair by block and the stage switches' junctions by phase | 599 s at fast, -40 C |
| regulate_low | benches/regulate_low.sp | whole circuit with 4 uA from rest at level high (2.4 V): enable, start-up and 5 us window, ending 0.1 us after it, on the gear method, with the stage switches' drains over the window | 739 s at tt and tt at -40 C together |
| levels | benches/levels.sp | whole circuit, no load, at fast: enable at 2.4 V, change to 3.0 V at 10 us, back to 2.4 V at 20 us with the skip to its end, disable at 58 us and re-enable at 63 us, on the gear method, every junction and terminal pair and the stage switches by phase | 1600 s at -40 C (wall time, 9 runs on 8 cores) |
| phase | benches/phase.sp | whole circuit with 4 uA, enabled at one of four phases of clk (0, 25, 50 and 75 ns), until the first trip, on the gear method, every junction through the generated probes | 66 to 184 s a phase (wall time, 9 runs on 8 cores) |
| testmode_low | benches/testmode_low.sp | testmode at level high, window 14 to 150 cycles | 215 s at tt |
| offset | benches/offset.sp | divider and comparator, vout ramped through the trip until the trip, one mismatch sample a run | about 30 s a sample, 50 samples on 8 cores |
| reenable | benches/reenable.sp | four dividers and comparators enabled with the rail held at 2.60, 2.80, 2.95 and 3.05 V | a few seconds |
| clockgen | benches/clockgen.sp | clock generator and its four plate drivers on MIM plate loads, run firing and skipping single edges and moving close to clk edges, stop moved across the edge-order window of both clk edges and held over seven edges, every MOSFET's terminal pairs and junctions at 10 ps steps | about 5.5 min a temperature |
| testmode | benches/testmode.sp | whole circuit with the sequencer in Verilator through d_cosim, 4 uA, until done rises | 271 s at tt |
| core | benches/core.sp | drawn pump core through the clock generator, every edge, 22 pF and 5 uA (signoff/kavra_core.toml) | 89 s |
| clockloss | benches/clockloss.sp | whole circuit at 4 uA on the gear method, clk held low for 20 us in regulation, running again, then held high for 20 us and running again, the clock monitor's park and restart, every junction through the stress probes | 438 s at fast, -40 C |
| park | benches/park.sp | the park alone on the core's loads at steps under 10 ps, released and parked twice by ready from an inverter and, with ready high, changed from 3.0 to 2.4 V and back twice by level, all 23 of its junctions | about 5.3 min |
| model | benches/model.py | block simulations of the pump core, divider and comparator give the rail model's parameters, then the model's start-up is compared with the whole circuit's from rest at 4 uA | 595 to 688 s |
| reset | benches/reset.sh, benches/reset_tb.sv | the sequencer in Icarus, reset from unknown inputs and from 40 seeded random ones, counting outputs still unknown | under 1 s |
| sequencer | benches/sequencer.sh, benches/sequencer_tb.sv | the sequencer in Icarus around the rail model with the tt, slow and fast parameter files, one log line a case | 12 s for the three parameter files |
| flow | flow/run.sh | stock OpenROAD flow on the sequencer (sky130hd), then timing at the ss -40 C 1.60 V and ff -40 C 1.95 V libraries with a 5 % derate | 119 s (94 s of wall time on 2 threads) |

The whole `make test` of commit bbfccd9 on a clean clone with an empty HOME took 77.5 min (4651 s) of wall time on 8 cores (`signoff run` on signoff/kavra.toml: spec 4365 s, faults 224 s; signoff/kavra_core.toml and signoff/kavra_regulator.toml ran beside it and ended within its first 10 minutes), against 84.9 min for commit 6a36133, while `make test` of commit a2ece53 did not finish within the 7200 s of CI on another machine. The stress run at fast and -40 C alone took 68.4 min of it, with every core busy. `make test` of commit b8ab648, later the same day on the same machine, read the same figures and took 93.6 min (5618 s; spec 5260 s, faults 299 s), its stress run at fast and -40 C 78.3 min. Since commit a2ece53 the benches end at the last time that a measure reads, the divider fault fails the loop-delay row of the model bench at fast in place of the ripple row at three corners, the comparator fault runs in signoff/kavra_regulator.toml, and every configuration uses the KLU matrix solver, which ran 8 us slices of stress, levels and clockloss about 15 % faster than Sparse 1.3; no bench window, step or tolerance was changed. signoff starts benches in the order of their first rows, so the project's rows put the longest benches first after the locked ones. The specification aims at 30 minutes and the second-level issue at 40, and the row ci_wall_time of signoff/pending holds the miss. The CPU figures above are the user time of one `signoff sim` of the bench at one corner on a shared machine, on Sparse 1.3, and were not all measured again with the regulator drawn, the second level and KLU; those of stress, clockloss and park are user and system time of signoff and its ngspice from the kernel's child accounting (stress and clockloss in doc/convergence.rst). Every simulation carries the KLU solver, rshunt=1e12 and abstol=1e-10, set in the [spice] table of each configuration in signoff/. signoff/kavra.toml and signoff/kavra_core.toml set patience = 3, which triples each of signoff's time-outs. On a slower 8-core machine `make test` of commit ef2ba13 overran the time-outs of regulate and clockloss at tt, stress and levels at fast and -40 C, the core bench and the divider fault, where `signoff sim signoff/kavra.toml regulate --corner tt` alone took 23 min and the core bench 2.5 min. The well junctions are plain diode cards with the kit's junction figures, because the kit's pw2dn and ps2dn cards lose their anode current to rounding in ngspice (doc/failures/sim-kit-diode-current.rst).

## Repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, hand-written, with the reason for each size beside the device |
| benches/ | ngspice decks, probes.py, which writes the overstress probes (\*_probes.inc) and checks them after each run, and the sequencer's Icarus testbenches with their scripts |
| rtl/ | kavra_sequencer.sv, its d_cosim wrapper and the Makefile that builds it with vlnggen |
| flow/ | ORFS configuration, SDC, the flow script and the timing script of the sequencer |
| layout/ | pump.py and regulator.py, the klayout.db scripts that draw kavra_stage and kavra_driver, and kavra_divider and kavra_comparator; plot.py, which writes the layout PNGs |
| model/ | size.py, the sizing command, with the cross-coupled stage model (stage.py) and the reader of the kit's model cards (kit.py), the rail model in Python (rail.py) and in SystemVerilog with real numbers (kavra_rail.sv), its long-run testbench (sequences_tb.sv) and its parameters at the three corners (params/, written by the model bench) |
| signoff/ | the configurations (kavra.toml of kind models, kavra_core.toml and kavra_regulator.toml of kind analog for the drawn core and the drawn regulator), the copied locked limits, the pending list, in crossings/ the configurations that add the crossing corners, and in constraints/ the one that adds the constraint testbenches |
| tests/ | unit tests of the project's own measurements and the sizing code (pytest), their inputs in tests/cases/ |
| tests/faults/ | planted faults, applied by signoff to a copy |
| doc/ | design review table, the waveform reading at typical, the layout of the pump core and the regulator, the pump sizing, and design failure notes in doc/failures/ |
| doc/datasheet.rst | the datasheet, with its generated tables and curves beside it |
| tools/ | set-up, test and record scripts, and the pinned Python packages of the tests, the sizing code and the datasheet |
