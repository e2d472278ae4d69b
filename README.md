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

The figures below come from one `make test` on a clean clone with an empty HOME (`signoff run` on signoff/kavra.toml, which ended SIGNOFF OPEN, and on signoff/kavra_core.toml, which ended SIGNOFF PASS). The stage and the plate driver are drawn (doc/layout.rst) and every simulation uses their extracted netlists. The clock generator, clock monitor, park, divider and comparator are schematic, with estimated junction areas and wire loads between blocks. doc/datasheet.rst carries the same figures in tables generated from that run by `make datasheet`. signoff marks a row "schematic" while any cell of its run is schematic. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high resistance and capacitance) and fast (ff, 1.98 V, 105 C, low resistance and capacitance, and also -40 C where a row says so).

| Row | Limit | Typical | Slow | Fast | Bench | Status |
|---|---|---|---|---|---|---|
| Average output at 4 uA, 5 us after start-up | 2.88 to 3.12 V | 3.012 V | 3.004 V | 3.022 V | regulate | met |
| Ripple, peak to peak, same window | at most 150 mV | 51.5 mV | 54.9 mV | 66.3 mV | regulate | met |
| Ripple, stretch | at most 80 mV | 51.5 mV | 54.9 mV | 66.3 mV | regulate | met |
| Start-up, enable to first trip, 4 uA | at most 15 us | 3.08 us | 5.09 us | 2.22 us | regulate | met |
| Start-up, stretch | at most 8 us | 3.08 us | 5.09 us | 2.22 us | regulate | met |
| Supply current at 1.8 V, 27 C, 4 uA | at most 50 uA | 25.3 uA | | | regulate | met |
| Output peak, no load, from enable | at most 3.4 V | | | 3.047 V (-40 C), 3.073 V (105 C) | stress | met |
| Terminal pair of any 1.8 V MOSFET | at most 2.1 V | | | 3.618 V (-40 C), 4.323 V (105 C) | stress | **not met**, pending |
| Junction forward bias | at most 0.3 V | | | 0.856 V (-40 C), 0.633 V (105 C) | stress | **not met**, pending |
| Start-up in the overstress run, no load (own row) | at most 15 us | | | 2.18 us (-40 C), 2.06 us (105 C) | stress | met |
| Average output in the overstress run, 5 us before disable (own row) | 2.88 to 3.12 V | | | 3.023 V (-40 C), 3.026 V (105 C) | stress | met |
| Terminal pair, clock generator and plate drivers (own row) | at most 2.1 V | | | 2.086 V (-40 C), 2.082 V (105 C) | clockgen | met |
| Junction forward bias, clock generator and plate drivers (own row) | at most 0.3 V | | | 0.106 V (-40 C), 0.089 V (105 C) | clockgen | met |
| Clock edges missing or extra, phases or plates both low (own rows) | 0 | 0, 0 | 0, 0 | 0, 0 | clockgen | met |
| Comparator offset sigma at the OTA input | at most 5 mV | 2.90 mV | | | offset, 50 samples | met |
| Trip point sigma at the output | at most 25 mV | 16.5 mV | | | offset, 50 samples | met |
| Test-mode count against the start-up | within 2 cycles | 0.20 | 0.21 | 0.81 | testmode | met |
| Model start-up against transistors | within 10 % | 0.31 % | 2.91 % | 1.24 % | model | met |
| Sequencer bench around the rail model, failures | 0 | 0 | | | sequencer | met |
| Sequencer outputs unknown after reset | 0 | 0 | | | reset | met |
| Routed sequencer: setup slack, hold slack, routing violations (ss and ff at -40 C, 5 % derate) | at least 0 ns, at least 0 ns, 0 | 76.76 ns, 0.087 ns, 0 | | | flow | met |
| Decision after enable from a decayed rail (own row) | 0 wrong | 0 | 0 | 0 | reenable | met |
| Junction forward bias with clk stopped for 20 us (own row) | at most 0.3 V | 0.032 V | 0.040 V | 0.029 V | clockloss | met |
| Start-up after clk runs again (own row) | at most 15 us | 3.07 us | 5.08 us | 2.22 us | clockloss | met |
| Average output after clk runs again (own row) | 2.88 to 3.12 V | 3.012 V | 3.006 V | 3.021 V | clockloss | met |
| Open-loop output of the drawn core at 5 uA, every edge clocked | at least 3.12 V | 3.884 V | 3.702 V | 4.002 V | core (kavra_core.toml) | met |

The terminal-pair figure covers every pair of terminals of every 1.8 V MOSFET of the whole circuit, and the junction figure every well and deep n-well diode and every source and drain junction of every MOSFET to its own body, from enable on. The probes are generated from cells/ by `make probes`, and after every run `python3 benches/probes.py check` reads the deck that signoff simulated and fails the testbench if a MOSFET or diode of it, extracted cells included, has a pair or junction that the probes leave out. stress also prints the worst of each block.

The pair row fails in the clock generator alone. stress runs 92 us with steps of up to 1 ns, at which the trapezoidal rule rings on the clock generator's fast inner nodes, while the clockgen testbench at 10 ps steps holds the same circuit to 2.09 V. With the gear method stress gives 2.08 V and 2.10 V, the plate drivers worst, which leaves no margin, so the row stays open (doc/failures/stress-step-ringing.rst). The junction row fails on the drain junctions of the stage switches in the first edges after the park releases. With a pfet_01v8 latch whose n-well is the stage output the forward bias cannot fall below (\|Vtp\| − lift)/2, 0.36 to 0.45 V at ff and -40 C at start-up. Three attempts and that bound are recorded in doc/failures/pump-junction-attempts.rst.

The output at the first trip lies 25 mV (tt), 12 mV (slow) and 45 mV (fast) above 3.00 V, within the 50 mV that the design review asks for, since the tap's speed-up capacitor was matched to the comparator's input load (D4 of doc/design_review.rst).

Runs too long for CI are recorded in doc/, failures too. `make crossings` ran each block's testbench at the crossings of the ranges (ff at 1.62 V and 105 C, ff at 1.98 V and -40 C, ss with low and ff with high resistance and capacitance, sf and fs, and the poly resistors at their real values at -40 C and 105 C) and found no row missed but the two open overstress rows (doc/crossings.rst). `make mismatch` ran regulate with 20 samples and offset with 50 at slow and fast (doc/mismatch.rst). Every regulate sample met the limits: average output 2.963 to 3.044 V (slow) and 2.978 to 3.065 V (fast), ripple 46.6 to 54.4 mV and 62.0 to 80.5 mV, start-up 4.74 to 5.58 us and 2.06 to 2.36 us. The offset sigma was 2.92 mV (slow) and 3.00 mV (fast). Both records were made before the clock monitor was added and were not run again with it.

The rail model (doc/model.rst) takes its parameters from block simulations at each corner in the model bench and predicts the start-up within 3 % of the transistors. Its real-number twin in SystemVerilog drives the sequencer testbench and the long runs of `make rail-runs` (doc/rail-runs.rst). The sizing code (doc/sizing.rst) sizes the pump and load capacitors from the kit's device cards.

signoff's fault check planted six faults in copies of the project in that run and each one failed its check: the comparator's input pair at minimum length (offset row), the divider's speed-up capacitor tied to vss (ripple row, moving the model's loop delay from 41.5 to 156.6 ns at fast), an open pump-capacitor half in the layout (LVS, signoff/kavra_core.toml), the sign of the ripple term of equation 12 and a missing load-cap parameter in the sizing code (its tests), and a one-flop trip synchronizer in the sequencer (sequencer testbench).

signoff/pending lists every row, cell and fault that is not met or not built, each with its reason, and CI prints it.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | core supply, pump input and all control |
| vss | ground | 0 V | ground and p-substrate |
| clk | input | vdd | 10 MHz clock, free-running. If it stops while en is high, the clock monitor parks the rail at vdd within 0.2 to 0.6 us and starts it afresh when clk runs again (clockloss testbench) |
| en | input | vdd | high runs the rail, low parks v1 and vout at vdd |
| vref | input | 0.6 V | reference, high impedance. It must be valid before the comparator is ready, 1.16 us after en rises at fast. A reference that starts with the rail trips at ready on a rail that never started and forward-biases stage 2's p-well junction by up to 0.44 V (doc/constraints.rst) |
| vout | output | 3.0 V | the rail, with its 20 pF load capacitor inside the macro |
| trip | output | vdd | high while the divided output is above vref, held low until the comparator is ready |

The sequencer kavra_sequencer has clk, rst_n, en, test_en, trip, window_min[9:0] and window_max[9:0] as inputs and count[9:0], done and pass as outputs.

## Running it

The commands below work on a fresh machine of this kind (SKY130 under $PDK_ROOT, ngspice, Verilator and signoff installed):

| Command | What it does |
|---|---|
| `make regulate` | installs the packages that the project uses, builds the sequencer, and runs the whole circuit at the typical corner, printing its figures |
| `make test` | the same set-up, then the unit tests, `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `make layout` | draws the stage and the plate driver into build/gds/ (both `make regulate` and `make test` do it first) |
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
| stress | benches/stress.sp | whole circuit, no load: enable, start-up, regulation, disable, 60 us off, re-enable, on the gear method, every junction and terminal pair by block and the stage switches' junctions by phase | STRESS_CPU |
| offset | benches/offset.sp | divider and comparator, vout ramped through the trip, one mismatch sample a run | 2 to 3 s |
| reenable | benches/reenable.sp | four dividers and comparators enabled with the rail held at 2.60, 2.80, 2.95 and 3.05 V | a few seconds |
| clockgen | benches/clockgen.sp | clock generator and its four plate drivers on MIM plate loads, run firing and skipping single edges and moving close to clk edges, every MOSFET's terminal pairs and junctions at 10 ps steps | about 4 min a temperature (not measured again) |
| testmode | benches/testmode.sp | whole circuit with the sequencer in Verilator through d_cosim, 4 uA | 140 s |
| core | benches/core.sp | drawn pump core through the clock generator, every edge, 22 pF and 5 uA (signoff/kavra_core.toml) | 89 s |
| clockloss | benches/clockloss.sp | whole circuit at 4 uA on the gear method, clk held low for 20 us in regulation, running again, then held high for 20 us and running again, the clock monitor's park and restart, every junction through the stress probes | CLOCKLOSS_CPU |
| park | benches/park.sp | the park alone on the core's loads at 10 ps steps, released and parked twice by ready from an inverter | PARK_CPU |
| model | benches/model.py | block simulations of the pump core, divider and comparator give the rail model's parameters, then the model's start-up is compared with the whole circuit's from rest at 4 uA | 2 to 3 min |
| reset | benches/reset.sh, benches/reset_tb.sv | the sequencer in Icarus, reset from unknown inputs and from 40 seeded random ones, counting outputs still unknown | under 1 s |
| sequencer | benches/sequencer.sh, benches/sequencer_tb.sv | the sequencer in Icarus around the rail model with the tt, slow and fast parameter files, one log line a case | 12 s for the three parameter files |
| flow | flow/run.sh | stock OpenROAD flow on the sequencer (sky130hd), then timing at the ss -40 C 1.60 V and ff -40 C 1.95 V libraries with a 5 % derate | 119 s (94 s of wall time on 2 threads) |

The whole `make test` on a clean clone with an empty HOME took 18.6 min of wall time on 8 cores, with the stage and driver extracted, the model, clockloss, sequencer, reset and flow testbenches, and six planted faults (the CPU total was not measured). The CPU figures above are the user time of one `signoff sim` of the bench at one corner on a shared machine, with the stage and driver extracted. Every simulation carries rshunt=1e12 and abstol=1e-10, set once in signoff/kavra.toml. The well junctions are plain diode cards with the kit's junction figures, because the kit's pw2dn and ps2dn cards lose their anode current to rounding in ngspice (doc/failures/sim-kit-diode-current.rst).

## Repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, hand-written, with the reason for each size beside the device |
| benches/ | ngspice decks, probes.py, which writes the overstress probes (\*_probes.inc) and checks them after each run, and the sequencer's Icarus testbenches with their scripts |
| rtl/ | kavra_sequencer.sv, its d_cosim wrapper and the Makefile that builds it with vlnggen |
| flow/ | ORFS configuration, SDC, the flow script and the timing script of the sequencer |
| layout/ | pump.py, the klayout.db script that draws kavra_stage and kavra_driver |
| model/ | size.py, the sizing command, with the cross-coupled stage model (stage.py) and the reader of the kit's model cards (kit.py), the rail model in Python (rail.py) and in SystemVerilog with real numbers (kavra_rail.sv), its long-run testbench (sequences_tb.sv) and its parameters at the three corners (params/, written by the model bench) |
| signoff/ | the configurations (kavra.toml of kind models, kavra_core.toml of kind analog for the drawn core), the copied locked limits, the pending list, in crossings/ the configurations that add the crossing corners, and in constraints/ the one that adds the constraint testbenches |
| tests/ | unit tests of the project's own measurements and the sizing code (pytest), their inputs in tests/cases/ |
| tests/faults/ | planted faults, applied by signoff to a copy |
| doc/ | design review table, the waveform reading at typical, the pump core layout, the pump sizing, and design failure notes in doc/failures/ |
| doc/datasheet.rst | the datasheet, with its generated tables and curves beside it |
| tools/ | set-up, test and record scripts, and the pinned Python packages of the tests, the sizing code and the datasheet |
