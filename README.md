# Kavra

Kavra is an untrimmed 3.0 V auxiliary rail for a power-management chip on SKY130. It biases the gates of high-side NMOS load switches and holds 3.0 V at 4 uA from the 1.62 to 1.98 V core supply. Two cross-coupled charge-pump stages in series lift the supply, and a pulse-skip regulator passes single clock edges to the pump only while the divided output is below a 0.6 V reference. The chip duty-cycles the rail, so it reaches regulation within 15 us of enable. Under test mode a sequencer in SystemVerilog counts clock cycles from enable to the first trip, so that a production tester can read the start-up time as a number.

Each stage's NMOS pair sits in its own isolated p-well tied to the stage input, inside a deep n-well tied to the stage output together with the PMOS n-well. No switch sees body effect, and no terminal pair sees more than about one clock amplitude while every stage output stays at or above its input. A park cell holds v1 and vout at vdd while the rail is disabled, with the load still connected.

## Block diagram

```
 clk ─► kavra_clockgen ─ pa, pb ─► kavra_driver x4 ─ plates a1 b1 a2 b2
          ▲ run (passes or holds each clk edge)          │
          │                                               ▼
 vref ─► kavra_comparator ◄─ tap ─ kavra_divider ◄─ vout ◄─ kavra_stage ◄─ v1 ◄─ kavra_stage ◄─ vdd
          │ trip  ▲ en_run             ▲ en_run  20 pF load ┘   (stage 2)   │     (stage 1)
          ▼       └───── kavra_clockmon ◄─ clk, en             reservoir, bleed, kavra_park (ready)
 kavra_sequencer ◄─ clk, en, test_en, window_min, window_max ─► count, done, pass
```

kavra_clockmon passes en on to the regulator (en_run) only while clk toggles, so a stopped clock parks the rail as a disable would.

## Results

The figures below come from one `make test` of commit 7a61f84 on a clean clone with an empty HOME (`signoff run` on signoff/kavra.toml, which ended SIGNOFF OPEN, and on signoff/kavra_core.toml and signoff/kavra_regulator.toml, which ended SIGNOFF PASS). The stage, the plate driver, the divider and the comparator are drawn (doc/layout.rst) and every simulation uses their extracted netlists. The clock generator, clock monitor and park are schematic, with estimated junction areas and wire loads between blocks. doc/datasheet.rst carries the same figures in tables generated from that run by `make datasheet`. signoff marks a row "schematic" while any cell of its run is schematic. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high resistance and capacitance) and fast (ff, 1.98 V, 105 C, low resistance and capacitance, and also -40 C where a row says so).

| Row | Limit | Typical | Slow | Fast | Bench | Status |
|---|---|---|---|---|---|---|
| Average output at 4 uA, 5 us after start-up | 2.88 to 3.12 V | 3.011 V | 2.997 V | 3.023 V | regulate | met |
| Ripple, peak to peak, same window | at most 150 mV | 51.3 mV | 48.3 mV | 66.5 mV | regulate | met |
| Ripple, stretch | at most 80 mV | 51.3 mV | 48.3 mV | 66.5 mV | regulate | met |
| Start-up, enable to first trip, 4 uA | at most 15 us | 3.29 us | 5.40 us | 2.32 us | regulate | met |
| Start-up, stretch | at most 8 us | 3.29 us | 5.40 us | 2.32 us | regulate | met |
| Supply current at 1.8 V, 27 C, 4 uA | at most 50 uA | 26.9 uA | | | regulate | met |
| Output peak, no load, from enable | at most 3.4 V | | | 3.049 V (-40 C), 3.066 V (105 C) | stress | met |
| Terminal pair of any 1.8 V MOSFET | at most 2.1 V | | | 2.066 V (-40 C), 2.057 V (105 C) | stress | met, 34 mV margin |
| Junction forward bias | at most 0.3 V | | | 0.848 V (-40 C), 0.645 V (105 C) | stress | **not met**, pending |
| Start-up in the overstress run, no load (own row) | at most 15 us | | | 2.33 us (-40 C), 2.16 us (105 C) | stress | met |
| Average output in the overstress run, 5 us before disable (own row) | 2.88 to 3.12 V | | | 3.023 V (-40 C), 3.026 V (105 C) | stress | met |
| Junction forward bias outside the stage switches' own sources and drains, same run (own row) | at most 0.3 V | | | 0.208 V (-40 C), 0.189 V (105 C) | stress | met |
| Junction forward bias of the stage switches while parked, same run (own row) | at most 0.3 V | | | 0.180 V (-40 C), 0.097 V (105 C) | stress | met |
| Terminal pair, clock generator and plate drivers (own row) | at most 2.1 V | | | 2.065 V (-40 C), 2.058 V (105 C) | clockgen | met, 35 mV margin |
| Junction forward bias, clock generator and plate drivers (own row) | at most 0.3 V | | | 0.085 V (-40 C), 0.078 V (105 C) | clockgen | met |
| Clock edges missing or extra, phases or plates both low (own rows) | 0 | 0, 0 | 0, 0 | 0, 0 | clockgen | met |
| Junction forward bias of the park, released and parked twice (own row) | at most 0.3 V | | | 0.067 V (-40 C), 0.069 V (105 C) | park | met |
| Comparator offset sigma at the OTA input | at most 5 mV | 3.62 mV extracted (2.66 mV schematic) | 3.57 mV extracted (2.67 mV schematic) | 4.01 mV extracted (2.81 mV schematic) | offset, 50 samples (kavra.toml and kavra_regulator.toml; slow and fast by `make mismatch`) | met |
| Trip point sigma at the output | at most 25 mV | 19.8 mV extracted (16.8 mV schematic) | 19.6 mV extracted (16.8 mV schematic) | 21.4 mV extracted (17.2 mV schematic) | offset, 50 samples (slow and fast by `make mismatch`) | met |
| Test-mode count against the start-up | within 2 cycles | 0.14 | 1.00 | 0.78 | testmode | met |
| Model start-up against transistors | within 10 % | 0.14 % | 0.33 % | 1.35 % | model | met |
| Sequencer bench around the rail model, failures | 0 | 0 | | | sequencer | met |
| Sequencer outputs unknown after reset | 0 | 0 | | | reset | met |
| Routed sequencer: setup slack, hold slack, routing violations (ss and ff at -40 C, 5 % derate) | at least 0 ns, at least 0 ns, 0 | 76.76 ns, 0.087 ns, 0 | | | flow | met |
| Decision after enable from a decayed rail (own row) | 0 wrong | 0 | 0 | 0 | reenable | met |
| Junction forward bias outside the stage switches' own sources and drains, clk stopped low and then high for 20 us each (own row) | at most 0.3 V | 0.170 V | 0.186 V | 0.188 V | clockloss | met |
| Start-up after clk runs again, the longer of the two restarts (own row) | at most 15 us | 3.29 us | 5.40 us | 2.32 us | clockloss | met |
| Average output after clk runs again, the one farther from 3.0 V (own row) | 2.88 to 3.12 V | 3.010 V | 2.998 V | 3.023 V | clockloss | met |
| Open-loop output of the drawn core at 5 uA, every edge clocked | at least 3.12 V | 3.823 V | 3.612 V | 3.957 V | core (kavra_core.toml) | met |

The terminal-pair figure covers every pair of terminals of every 1.8 V MOSFET of the whole circuit, and the junction figure every well and deep n-well diode and every source and drain junction of every MOSFET to its own body, from enable on. The probes are generated from cells/ by `make probes`, and after every run `python3 benches/probes.py check` reads the deck that signoff simulated and fails the testbench if a MOSFET or diode of it, extracted cells included, has a pair or junction that the probes leave out. stress also prints the worst of each block.

stress runs 92 us on the gear method at steps of up to 0.5 ns with trtol=1. With the trapezoidal rule at 1 ns steps it rang past the rails on the clock generator's small nodes (3.62 and 4.32 V) and read the park's real 0.51 V junction kick as 0.12 V (doc/failures/stress-step-ringing.rst). `make convergence` (commit f071c03, run on 2026-12-25; doc/convergence.rst) ran stress and clockloss at fast and -40 C at their own step and at a quarter of it. Every voltage of stress agreed within 0.5 mV, and clockloss's row figure within 0.6 mV. trtol=1 came in after clockloss at its default of 7 read the clock monitor's kick 0.102 V at both steps and 0.122 V at 31 ps steps: the largest step did not set the steps across that edge, so the quarter-step check could not see it. With trtol=1 the 0.5 ns run reads 0.123 V. The comparator's own figure in clockloss still moves 8 mV at the quarter step, 47 mV under the row's. `make convergence` on commit 876d162 (run on 2026-12-26, divider and comparator drawn; doc/convergence.rst) gave clockloss at fast and -40 C within 1.2 mV at the quarter step, its row figure 0.207 V on the comparator against 0.206 V. The quarter-step stress run stopped at 81 us of its 92 us with a time step too small on vss, before the re-enable, so it printed no row figure and stress is not shown converged with the regulator drawn; over the 81 us that it ran, the comparator's junction and pair figures agreed within 0.2 mV, and the clock generator's and clock monitor's moved by 5.8 to 7.4 mV, which may be the missing re-enable. signoff/pending holds that as convergence_regulator_drawn.

Three junction and pair figures moved when the divider and comparator were drawn, each by less than its margin. In a copy of the stress deck at fast and -40 C that printed every probe of the comparator (run on 2026-12-25 on the deck of that `make test`), the comparator's bias_foot, the drain of its bias switch xbiason, went 0.208 V below vss, against 0.079 V for the largest junction outside the stage switches before. The node hangs on the 0.69 MOhm bias resistor alone while xbiason is off, and the drawn layout couples it to en (0.79 fF) and en_buf (0.89 fF), which fall together with xbiason's gate when en falls; that edge is read as the cause from the coupling, and the waveform was not saved. The comparator's block figure also sets clockloss_junction (0.170 to 0.188 V against 0.111 to 0.128 V); its node was not printed in those runs. en_buf went 86 mV above vdd in the same run, which makes the comparator the worst pair of the whole circuit at -40 C, 2.066 V. A route of bias_foot away from the enable wires was not tried. The stage switches' parked figure rose from 0.126 to 0.180 V at -40 C, at the disable edge; it was not split.

The pair row is met with 34 mV of margin in the whole circuit: 2.066 V at -40 C on the comparator's en_buf and 2.057 V at 105 C on the plate drivers, with the plate drivers at 2.058 V and the clock generator at 2.063 V at -40 C in the same run, and 2.065 and 2.058 V on its own 10 ps testbench (35 mV of margin). A hold PMOS on each driver's high plate keeps the plate from being lifted above vdd through its pump capacitor when the other plate rises (doc/failures/driver-plate-lift.rst), and 11 fF loads slow the clock generator's kicked inner nodes (doc/failures/clockgen-overshoot.rst).

The junction row fails on the drain junctions of the stage switches at start-up, in the first edges after the park releases. stress prints the stage switches' figure by phase: at -40 C and 105 C, start-up 0.848 and 0.645 V, regulation 0.490 and 0.414 V, and parked 0.180 and 0.097 V, the last held by its own row since the park joins each pump node to its stage output while parked. Every other junction of the whole circuit has its own row, met at 0.208 V at most. Four attempts are recorded in doc/failures/pump-junction-attempts.rst with the bound worked at the stage devices' operating point: at ff and -40 C a start-up within 15 us needs a drain junction of at least about 0.36 V whatever the plate drive. The fourth attempt, a soft start of the plate drive, gave 0.522 V at start-up and was not kept, because regulate aborted at tt and slow.

The output at the first trip lies 20 mV (tt), 7 mV (slow) and 40 mV (fast) above 3.00 V in the regulate runs of that `make test` (vout_first_trip_v), within the 50 mV that the design review asks for. The tap's speed-up capacitor is matched to the comparator's input load (D4 of doc/design_review.rst); with both regulator cells extracted the 45 fF capacitor let the first trip reach 3.058 V at tt, since the drawn cells add about 14 fF of wiring to the tap, and the capacitor is now 51 fF in the schematic and the layout (doc/layout.rst, Regulator).

On the extracted divider and comparator the offset sigma at tt is 3.62 mV and the trip sigma 19.8 mV over 50 samples, against 2.66 and 16.8 mV on the schematic (the run of commit f071c03). With 200 samples they are 3.49 and 2.96 mV. The schematic with its pair and mirror split into the drawn fingers gives the same 3.49 mV: each finger draws its own mismatch, and in the kit's cards four fingers carry more than one device of the same area (doc/layout.rst, Offset of the drawn pair).

The offset sigma moved from 2.90 mV to 2.66 mV and the trip sigma from 16.5 to 16.8 mV with the 43 fF capacitor on the divider's foot. It is the only change to the divider, the comparator and the offset testbench between the two runs, and its kit card draws a Gaussian mismatch term, so the 50 samples are a different draw. The offset testbench at tt with 50 samples on the commit before that capacitor (602727c^) gives 2.90 and 16.5 mV again (`signoff sim signoff/kavra.toml offset --corner tt --samples 50`, run on 2026-12-25).

Runs too long for CI are recorded in doc/, failures too. `make crossings` (commit 752a0b0, run on 2026-12-25, before stress and clockloss took trtol=1 and before the divider and comparator were drawn, and not run again since; doc/crossings.rst) ran each block's testbench at the crossings of the ranges (ff at 1.62 V and 105 C, ff at 1.98 V and -40 C, ss with low and ff with high resistance and capacitance, sf and fs), and regulate, reenable, clockloss and stress with the poly resistors at their real values at -40 C and 105 C. It found no row missed but the junction row, 0.844 V (-40 C) and 0.640 V (105 C) with the poly resistors at their real values. Over the crossings the average output lay between 2.993 and 3.032 V, the ripple at most 71.2 mV, the start-up at most 5.52 us, the core's open-loop output at least 3.330 V (ff at 1.62 V), the clock generator's terminal pair at most 2.065 V and its junctions at most 0.135 V, and the stress run's pair figure 2.053 V. clockloss, with clk stopped low and then high, kept every junction outside the stage switches at most 0.116 V, restarted within 5.52 us and regulated at 2.991 to 3.032 V. `make mismatch` (commit 7a61f84, run on 2026-12-25 with the divider and comparator extracted; doc/mismatch.rst) ran regulate with 20 samples and offset with 50 at slow and fast. Every regulate sample met the limits: average output 2.956 to 3.048 V (slow) and 2.978 to 3.089 V (fast), ripple 46.7 to 67.0 mV and 61.0 to 80.8 mV, start-up 5.03 to 5.87 us and 2.18 to 2.46 us. One sample at fast had 80.8 mV of ripple, over the 80 mV stretch figure, which gates nothing. vout at the first trip lay above 3.05 V in two samples at slow (3.063 and 3.064 V) and three at fast (up to 3.081 V), since each sample moves the trip itself (trip sigma about 20 mV); the 50 mV of the design review is judged at the nominal corners. The offset sigma was 3.57 mV (slow) and 4.01 mV (fast), and the trip sigma 19.6 and 21.4 mV, against 2.67 and 2.81 mV and 16.8 and 17.2 mV on the schematic comparator (commit a36e2fe).

The rail model (doc/model.rst) takes its parameters from block simulations at each corner in the model bench and predicts the start-up within 3 % of the transistors. Its real-number twin in SystemVerilog drives the sequencer testbench and the long runs of `make rail-runs` (doc/rail-runs.rst). The sizing code (doc/sizing.rst) sizes the pump and load capacitors from the kit's device cards.

signoff's fault check planted seven faults in copies of the project in that run and each one failed its check: the comparator's input pair at minimum length in the schematic and the layout (offset row, 11.7 mV), the divider's speed-up capacitor tied to vss in the schematic and the layout (ripple row, 184.8 to 239.6 mV over the three corners; on an earlier circuit it also moved the model's loop delay at fast from 41.5 to 156.6 ns in the model bench, doc/model.rst), an open pump-capacitor half in the layout (LVS, signoff/kavra_core.toml), one divider segment joined to the wrong unit in the layout script (LVS, signoff/kavra_regulator.toml: the tap lacks one resistor end), the sign of the ripple term of equation 12 and a missing load-cap parameter in the sizing code (its tests), and a one-flop trip synchronizer in the sequencer (sequencer testbench, 141 failures).

signoff/pending lists every row, cell and fault that is not met or not built, each with its reason, and CI prints it.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | core supply, pump input and all control |
| vss | ground | 0 V | ground and p-substrate |
| clk | input | vdd | 10 MHz clock, free-running. If it stops while en is high, the clock monitor parks the rail at vdd within 0.2 to 0.6 us and starts it afresh when clk runs again (clockloss testbench) |
| en | input | vdd | high runs the rail, low parks v1 and vout at vdd |
| vref | input | 0.6 V | reference, high impedance. It must be valid before the comparator is ready, 1.28 us after en rises at fast (model bench, drawn divider and comparator). A reference that starts with the rail trips at ready on a rail that never started and forward-biases stage 2's p-well junction by up to 0.46 V (doc/constraints.rst) |
| vout | output | 3.0 V | the rail, with its 20 pF load capacitor inside the macro |
| trip | output | vdd | high while the divided output is above vref, held low until the comparator is ready |

The sequencer kavra_sequencer has clk, rst_n, en, test_en, trip, window_min[9:0] and window_max[9:0] as inputs and count[9:0], done and pass as outputs.

## Running it

The commands below work on a fresh machine of this kind (SKY130 under $PDK_ROOT, ngspice, Verilator and signoff installed):

| Command | What it does |
|---|---|
| `make regulate` | installs the packages that the project uses, builds the sequencer, and runs the whole circuit at the typical corner, printing its figures |
| `make test` | the same set-up, then the unit tests, `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `make layout` | draws the stage, the plate driver, the divider and the comparator into build/gds/ (both `make regulate` and `make test` do it first) |
| `make probes` | regenerates the overstress probes of the stress, clockloss and clockgen testbenches from cells/ |
| `make crossings` | runs the block testbenches at the crossings of the supply, temperature and process ranges and writes doc/crossings.rst (outside CI) |
| `make mismatch` | runs regulate with 20 mismatch samples and offset with 50 at slow and fast and writes doc/mismatch.rst (outside CI) |
| `make convergence` | runs stress and clockloss at fast and -40 C at their own step and at a quarter of it and writes doc/convergence.rst (outside CI) |
| `python3 model/size.py load-cap --vout V --iload A --ripple V --fclk HZ` | prints the load capacitor of equation 12 of the stage model as `c_load_pf = X` (doc/sizing.rst) |
| `build/venv/bin/python model/size.py pump` | sizes the pump capacitors and the load capacitor at the three corners from the kit and the cells (needs the scipy that `make setup` installs) |
| `make params` | runs the model bench at the three corners and writes the rail model's parameters to model/params/ |
| `make rail-runs` | runs the real-number rail model through load steps and 100 duty-cycled enables at each corner and writes doc/rail-runs.rst (outside CI) |
| `make constraints` | runs the testbench of a reference that starts with the rail at the three corners and writes doc/constraints.rst (outside CI) |
| `make datasheet` | writes the tables and curves of doc/datasheet.rst (doc/datasheet-tables.rst, doc/datasheet-\*.png) from the folders that `make test` leaves in build/signoff/ |

`make sim BENCH=stress CORNER=fast` runs one bench at one corner. .ci/run calls `make test`.

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. It runs the benches at the corners of the locked limits and judges every figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Benches

| Bench | Deck | What it runs | CPU of one run |
|---|---|---|---|
| regulate | benches/regulate.sp | whole circuit with 4 uA from rest: enable, start-up, 5 us window, disable for 2 us and re-enable | 184 s |
| stress | benches/stress.sp | whole circuit, no load: enable, start-up, regulation, disable, 60 us off, re-enable, on the gear method, every junction and terminal pair by block and the stage switches' junctions by phase | 599 s at fast, -40 C |
| offset | benches/offset.sp | divider and comparator, vout ramped through the trip, one mismatch sample a run | 2 to 3 s |
| reenable | benches/reenable.sp | four dividers and comparators enabled with the rail held at 2.60, 2.80, 2.95 and 3.05 V | a few seconds |
| clockgen | benches/clockgen.sp | clock generator and its four plate drivers on MIM plate loads, run firing and skipping single edges and moving close to clk edges, every MOSFET's terminal pairs and junctions at 10 ps steps | about 4 min a temperature (not measured again) |
| testmode | benches/testmode.sp | whole circuit with the sequencer in Verilator through d_cosim, 4 uA | 140 s |
| core | benches/core.sp | drawn pump core through the clock generator, every edge, 22 pF and 5 uA (signoff/kavra_core.toml) | 89 s |
| clockloss | benches/clockloss.sp | whole circuit at 4 uA on the gear method, clk held low for 20 us in regulation, running again, then held high for 20 us and running again, the clock monitor's park and restart, every junction through the stress probes | 438 s at fast, -40 C |
| park | benches/park.sp | the park alone on the core's loads at 10 ps steps, released and parked twice by ready from an inverter | 232 s at fast, -40 C |
| model | benches/model.py | block simulations of the pump core, divider and comparator give the rail model's parameters, then the model's start-up is compared with the whole circuit's from rest at 4 uA | 2 to 3 min |
| reset | benches/reset.sh, benches/reset_tb.sv | the sequencer in Icarus, reset from unknown inputs and from 40 seeded random ones, counting outputs still unknown | under 1 s |
| sequencer | benches/sequencer.sh, benches/sequencer_tb.sv | the sequencer in Icarus around the rail model with the tt, slow and fast parameter files, one log line a case | 12 s for the three parameter files |
| flow | flow/run.sh | stock OpenROAD flow on the sequencer (sky130hd), then timing at the ss -40 C 1.60 V and ff -40 C 1.95 V libraries with a 5 % derate | 119 s (94 s of wall time on 2 threads) |

The whole `make test` of commit 7a61f84 on a clean clone with an empty HOME took 46.2 min (2770 s) of wall time on 8 cores, with two short ngspice runs of 12 us beside it in its last minutes, against 24.9 min for commit f071c03 while `make convergence` ran beside it and 17.9 min for commit 7bfbb1c alone; the specification aims at 30 minutes, and the row ci_wall_time of signoff/pending holds the miss. The extracted comparator slows every whole-circuit run: in that run regulate took 283 to 302 s of wall time a corner, stress 1269 s at fast and -40 C, clockloss 866 s at fast, and the divider fault runs regulate again at the three corners. The CPU figures above are the user time of one `signoff sim` of the bench at one corner on a shared machine, with the stage and driver extracted and the divider and comparator as schematics, and were not measured again with the regulator drawn; those of stress, clockloss and park are user and system time of signoff and its ngspice from the kernel's child accounting (stress and clockloss in doc/convergence.rst). Every simulation carries rshunt=1e12 and abstol=1e-10, set once in signoff/kavra.toml. The well junctions are plain diode cards with the kit's junction figures, because the kit's pw2dn and ps2dn cards lose their anode current to rounding in ngspice (doc/failures/sim-kit-diode-current.rst).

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
