# Kavra

Kavra is an untrimmed 3.0 V auxiliary rail for a power-management chip on SKY130. It biases the gates of high-side NMOS load switches and holds 3.0 V at 4 uA from the 1.62 to 1.98 V core supply. Two cross-coupled charge-pump stages in series lift the supply, and a pulse-skip regulator passes single clock edges to the pump only while the divided output is below a 0.6 V reference. The chip duty-cycles the rail, so it reaches regulation within 15 us of enable. Under test mode a sequencer in SystemVerilog counts clock cycles from enable to the first trip, so that a production tester can read the start-up time as a number.

Each stage's NMOS pair sits in its own isolated p-well tied to the stage input, inside a deep n-well tied to the stage output together with the PMOS n-well. No switch sees body effect, and no terminal pair sees more than about one clock amplitude while every stage output stays at or above its input. A park cell holds v1 and vout at vdd while the rail is disabled, with the load still connected.

## Block diagram

```
 clk ─► kavra_clockgen ─ pa, pb ─► kavra_driver x4 ─ plates a1 b1 a2 b2
          ▲ run (passes or holds each clk edge)          │
          │                                               ▼
 vref ─► kavra_comparator ◄─ tap ─ kavra_divider ◄─ vout ◄─ kavra_stage ◄─ v1 ◄─ kavra_stage ◄─ vdd
          │ trip                                 20 pF load ┘   (stage 2)   │     (stage 1)
          ▼                                                    reservoir, bleed, kavra_park (ready)
 kavra_sequencer ◄─ clk, en, test_en, window_min, window_max ─► count, done, pass
```

## Results

Every figure in the first table comes from the schematic (transistor netlists of cells/ with estimated junction areas and wire loads), from one `signoff run signoff/kavra.toml` made by `make test` on a clean clone with an empty HOME, before the pump core was drawn. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high resistance and capacitance) and fast (ff, 1.98 V, 105 C, low resistance and capacitance, and also -40 C for the overstress rows).

| Row | Limit | Typical | Slow | Fast | Bench | Status |
|---|---|---|---|---|---|---|
| Average output at 4 uA, 5 us after start-up | 2.88 to 3.12 V | 3.008 V | 3.001 V | 3.017 V | regulate | met |
| Ripple, peak to peak, same window | at most 150 mV | 88 mV | 67 mV | 112 mV | regulate | met |
| Ripple, stretch | at most 80 mV | 88 mV | 67 mV | 112 mV | regulate | missed at tt and fast (stretch, gates nothing) |
| Start-up, enable to first trip, 4 uA | at most 15 us | 3.17 us | 5.22 us | 2.31 us | regulate | met |
| Start-up, stretch | at most 8 us | 3.17 us | 5.22 us | 2.31 us | regulate | met |
| Supply current at 1.8 V, 27 C, 4 uA | at most 50 uA | 24.7 uA | | | regulate | met |
| Output peak, no load, from enable | at most 3.4 V | | | 3.068 V (-40 C), 3.091 V (105 C) | stress | met |
| Terminal pair of any 1.8 V MOSFET | at most 2.1 V | | | 3.659 V (-40 C), 8.985 V (105 C) | stress | **not met**, pending |
| Junction forward bias | at most 0.3 V | | | 0.914 V (-40 C), 0.653 V (105 C) | stress | **not met**, pending |
| Start-up in the overstress run, no load (own row) | at most 15 us | | | 2.24 us (-40 C), 2.12 us (105 C) | stress | met |
| Average output in the overstress run, 5 us before disable (own row) | 2.88 to 3.12 V | | | 3.022 V (-40 C), 3.023 V (105 C) | stress | met |
| Terminal pair, clock generator and plate drivers | at most 2.1 V | | | 2.303 V (-40 C), 2.236 V (105 C) | clockgen | **not met**, pending |
| Junction forward bias, clock generator and plate drivers | at most 0.3 V | | | 0.323 V (-40 C), 0.256 V (105 C) | clockgen | **not met**, pending |
| Clock edges missing or extra, phases both low (own rows) | 0 | 0, 0 (27 C) | 0, 0 (-40 C) | 0, 0 (-40 C and 105 C) | clockgen | met |
| Comparator offset sigma at the OTA input | at most 5 mV | 2.90 mV | | | offset, 50 samples | met |
| Trip point sigma at the output | at most 25 mV | 16.5 mV | | | offset, 50 samples | met |
| Test-mode count against the start-up | within 2 cycles | 0.28 | 0.23 | 0.07 | testmode | met |
| Model start-up against transistors | within 10 % | | | | model | not built, pending |
| Sequencer bench, reset test, flow slack and routing | 0 failures, 0 unknown, no negative slack, 0 violations | | | | sequencer, reset, flow | not built, pending |
| Decision after enable from a decayed rail (own row) | 0 wrong | 0 | 0 | 0 | reenable | met |

The stage and the plate driver are now drawn (doc/layout.rst), and signoff/kavra.toml simulates them from their extracted layout, with the other blocks still schematic. The whole configuration has not been run since. The runs below were made on it with `signoff sim signoff/kavra.toml BENCH --corner CORNER` (`--at temp=-40` or `--at temp=105` for stress), and the core row with `signoff run signoff/kavra_core.toml`, which ended in SIGNOFF PASS. The offset and reenable benches hold no part of the core and were not rerun.

| Row | Limit | Typical | Slow | Fast | Bench | Status |
|---|---|---|---|---|---|---|
| Average output at 4 uA, 5 us after start-up | 2.88 to 3.12 V | 3.008 V | 3.000 V | 3.015 V | regulate | met |
| Ripple, peak to peak, same window | at most 150 mV | 81.6 mV | 71.8 mV | 105.6 mV | regulate | met |
| Ripple, stretch | at most 80 mV | 81.6 mV | 71.8 mV | 105.6 mV | regulate | missed at tt and fast (stretch, gates nothing) |
| Start-up, enable to first trip, 4 uA | at most 15 us | 3.13 us | 5.26 us | 2.26 us | regulate | met |
| Supply current at 1.8 V, 27 C, 4 uA | at most 50 uA | 24.3 uA | | | regulate | met |
| Output peak, no load, from enable | at most 3.4 V | | | 3.089 V (-40 C), 3.072 V (105 C) | stress | met |
| Terminal pair of any 1.8 V MOSFET | at most 2.1 V | | | 1.029 V (-40 C), 0.953 V (105 C) | stress | met |
| Junction forward bias | at most 0.3 V | | | 0.938 V (-40 C), 0.680 V (105 C) | stress | **not met**, pending |
| Test-mode count against the start-up | within 2 cycles | 0.68 | 0.73 | 0.63 | testmode | met |
| Open-loop core output at 5 uA, every edge clocked | at least 3.12 V | 3.572 V | 3.359 V | 3.721 V | core | met |

In these runs the output at the first trip lies 59 mV (tt), 38 mV (slow) and 89 mV (fast) above the static trip, and the well junctions alone reach 0.145 V (-40 C) and 0.167 V (105 C).

The terminal-pair figure covers in, out, a and b of each stage, where the rail's voltages meet 1.8 V devices. The divider and comparator pairs were checked in their own block testbench at fast (2.07 V at worst, 1.98 V and -40 C), which is not a signoff bench. The junction row counts every well and deep n-well junction and also every source and drain junction of the stage switches and the park switches to its own well. The well junctions alone reach 0.135 V (-40 C) and 0.162 V (105 C), within the limit. The drain junctions (printed as diffusion_forward_v) reach 0.914 V and 0.653 V. They forward-bias in the first edges after enable, while each stage output is still near its input and the rising pump node follows its plate until the other plate has fallen, and at -40 C also after each transfer in regulation, where the delivering node rests near in + \|Vtp\|. The row stands in signoff/pending.

The probes are generated from cells/ by `make probes` into benches/stress_probes.inc, which saves the 99 nodes that they read and works out the figures after the run. After every stress run, `python3 benches/probes.py check` reads the deck that signoff simulated and fails the bench if any MOSFET or diode of it has a pair or junction that the probes leave out, or if a probe reads a node that is not a device terminal, not in the simulated circuit or not saved. An extracted netlist with new inner nodes therefore fails until the probes are generated for it.
The clockgen rows come from `signoff sim signoff/kavra.toml clockgen` at each corner (slow and typical at -40 C and 27 C with `--at`), run after the clock generator lost its floating stack nodes (doc/failures/clock-stack-overstress.rst). The other rows were made on the previous clock generator. With the new one, `signoff sim` of regulate gave a start-up of 3.172 us, an average output of 3.009 V, 87.5 mV of ripple and 25.7 uA of supply current at typical (3.17 us, 3.008 V, 88 mV and 24.7 uA before) and 2.307 us, 3.017 V and 112.3 mV at fast (2.31 us, 3.017 V and 112 mV before), and 5.218 us, 3.000 V and 72.3 mV at slow (5.22 us, 3.001 V and 67 mV before). The clock generator's pairs and junctions are now over the limits only in the overlap delay chain, whose long inverters are kicked 0.24 V above vdd and 0.32 V below ground by their own gate capacitance. The rest of the clock generator and the drivers reach 2.098 V and 0.106 V. The chain's retiming for plate overlap is still to come, so both rows stand in signoff/pending.

The output at the first trip lies 68 mV above the 3.00 V static trip at typical (3.068 V), 39 mV at slow and 93 mV at fast, because the output rises in steps of one pump edge and the trip follows the loop delay. The design review asks for 50 mV, so this is not met at typical and fast. No row of the specification covers it.

signoff/pending lists every row, cell and fault that is not met or not built, each with its reason, and CI prints it.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | core supply, pump input and all control |
| vss | ground | 0 V | ground and p-substrate |
| clk | input | vdd | 10 MHz clock, free-running |
| en | input | vdd | high runs the rail, low parks v1 and vout at vdd |
| vref | input | 0.6 V | reference, high impedance |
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
| `make probes` | regenerates the overstress probes of the stress and clockgen testbenches from cells/ |
| `make crossings` | runs the block testbenches at the crossings of the supply, temperature and process ranges and writes doc/crossings.rst (outside CI) |
| `make mismatch` | runs regulate with 20 mismatch samples and offset with 50 at slow and fast and writes doc/mismatch.rst (outside CI) |

`make sim BENCH=stress CORNER=fast` runs one bench at one corner. .ci/run calls `make test`.

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. It runs the benches at the corners of the locked limits and judges every figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Benches

| Bench | Deck | What it runs | CPU of one run |
|---|---|---|---|
| regulate | benches/regulate.sp | whole circuit with 4 uA from rest: enable, start-up, 5 us window, disable for 2 us and re-enable | 91 to 95 s (wall, one thread) |
| stress | benches/stress.sp | whole circuit, no load: enable, start-up, regulation, disable, 60 us off, re-enable | 240 to 305 s on a shared machine, as before the probes, which add about 1.3 s |
| offset | benches/offset.sp | divider and comparator, vout ramped through the trip, one mismatch sample a run | 2 to 3 s |
| reenable | benches/reenable.sp | four dividers and comparators enabled with the rail held at 2.60, 2.80, 2.95 and 3.05 V | a few seconds |
| clockgen | benches/clockgen.sp | clock generator and its four plate drivers on MIM plate loads, run firing and skipping single edges and moving close to clk edges, every MOSFET's terminal pairs and junctions at 10 ps steps | about 4 min |
| testmode | benches/testmode.sp | whole circuit with the sequencer in Verilator through d_cosim, 4 uA | 65 to 72 s |
| core | benches/core.sp | drawn pump core through the clock generator, every edge, 22 pF and 5 uA (signoff/kavra_core.toml) | 86 to 108 s (wall, three corners at once) |

The whole `make test` took 3.4 min of wall time on 8 cores (17.7 min of CPU). Every simulation carries rshunt=1e12 and abstol=1e-10, set once in signoff/kavra.toml. The well junctions are plain diode cards with the kit's junction figures, because the kit's pw2dn and ps2dn cards lose their anode current to rounding in ngspice (doc/failures/sim-kit-diode-current.rst).

## Repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, hand-written, with the reason for each size beside the device |
| benches/ | ngspice decks, and probes.py, which writes the overstress probes (\*_probes.inc) and checks them after each run |
| rtl/ | kavra_sequencer.sv, its d_cosim wrapper and the Makefile that builds it with vlnggen |
| layout/ | pump.py, the klayout.db script that draws kavra_stage and kavra_driver |
| signoff/ | the configurations (kavra.toml of kind models, kavra_core.toml of kind analog for the drawn core), the copied locked limits, the pending list, and in crossings/ the configurations that add the crossing corners |
| tests/ | unit tests of the project's own measurements (pytest), their inputs in tests/cases/ |
| tests/faults/ | planted faults, applied by signoff to a copy |
| doc/ | design review table, the waveform reading at typical, the pump core layout, and design failure notes in doc/failures/ |
| tools/ | set-up, test and record scripts, and the pinned Python packages of the tests |
