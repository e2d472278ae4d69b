Rail model
==========

The rail model predicts the start-up and the pulse-skip regulation of the whole macro from a handful of block figures. It is written twice with the same equations, in Python (model/rail.py) for the model bench and in SystemVerilog with real numbers (model/kavra_rail.sv) for the sequencer testbench and the long runs. Both read the same parameter file.

Equations
---------

The state is the intermediate node v1 and the output vout. While en is low both sit at vdd. The comparator is ready t_ready after en rises, and from then on every clk edge, rising or falling, at which run is high fires one pump edge. run is the comparator's decision (vout above v_trip) delayed by the loop delay t_delay, inverted and gated by ready, and trip is the same delayed decision gated by ready.

A fired edge moves charge through both stages at once:

.. math::

   v_1 \leftarrow v_1 + \frac{q_1(v_1 - v_{dd}) - q_2(v_{out} - v_1)}{C_{v1}}, \qquad
   v_{out} \leftarrow v_{out} + \frac{q_2(v_{out} - v_1)}{C_{out}}

where q1 and q2 are each stage's charge per edge at its own lift. Stage 2 takes from v1 what it delivers to vout, because its pump nodes return to the same voltage every cycle. Between edges the nodes move by the currents that flow with no edge fired, the load and the divider:

.. math::

   C_{v1} \frac{dv_1}{dt} = h_1(v_1 - v_{dd}), \qquad
   C_{out} \frac{dv_{out}}{dt} = h_2(v_{out} - v_1) - I_{load} - \frac{v_{out}}{R_{div}}

h1 contains the bleed and the leakage of the stage switches into v1, h2 the leakage out of vout, which reaches 1.1 uA at ff and 105 C. Both models integrate these in Euler steps of 1 ns. The tables are linear between lifts of 0 to 1.2 V in steps of 0.2 V and extrapolated beyond, and a negative charge per edge counts as zero.

The charge per edge is what makes the pump a current source at start-up. The delivering PMOS of a stage is gated by the opposite pump node, which sits at the stage input, so each edge moves nearly the same charge while the lift is below \|Vtp\| (1.24 to 1.34 pC at tt for lifts up to 0.4 V) and falls towards zero at 1.2 V. The stage model in doc/sizing.rst derives the same behaviour from the devices.

Parameters
----------

The model bench (benches/model.py, bench ``model`` of signoff/kavra.toml) finds the parameters at the corner that signoff gives it, from three block simulations on the netlists that signoff supplies, the stage and driver extracted:

* pump: ten periods of the clock generator and kavra_core at each of seven lifts, v1 and vout held by sources at equal stage lifts, then run low for the held currents. A copy with the clock held and both nodes ramped gives C_v1 and C_out, with the macro's load capacitors read from cells/kavra.sp and 2 pF of load-switch gates.
* loop: the divider and comparator, en raised at 1 us with the rail at vdd. run rising gives t_ready. A ramp of 0.05 V/us through the trip gives v_trip and the divider current, and a ramp of 1 V/us from vdd, about the start-up slope, gives t_delay. The row loop_delay holds t_delay at fast to 50 ns, the delay that the ripple budget allows there.
* start-up: the whole circuit from rest to its first trip at 4 uA, for the comparison.

``make params`` runs the bench at the three corners and copies the parameters to model/params/, from which the real-number model reads them.

.. list-table:: Parameters from the commands of ``make params``, run side by side on commit bbfccd9 (model bench, extracted stage, driver, divider and comparator, other cells schematic, run on 2026-12-27); the files equal those that the model bench of ``make test`` of that commit wrote
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - t_ready, enable to run (us)
     - 1.750
     - 2.618
     - 1.276
   * - v_trip, static trip of the output (V)
     - 2.9981
     - 3.0005
     - 2.9962
   * - t_delay, loop delay on the start-up ramp (ns)
     - 38.0
     - 22.4
     - 44.4
   * - C_v1 (pF)
     - 4.58
     - 3.76
     - 4.62
   * - C_out (pF)
     - 24.62
     - 26.38
     - 21.09
   * - R_div (MOhm)
     - 4.97
     - 5.70
     - 4.23
   * - q2 at lifts of 0, 0.6 and 1.0 V (pC)
     - 1.340, 1.105, 0.283
     - 1.123, 0.763, 0.236
     - 1.476, 1.100, 0.234

Model against the transistors
-----------------------------

The bench prints startup_error_pct, the difference between the model's start-up and the whole circuit's in the same run, which the row model_startup holds to 10 %.

.. list-table:: ``signoff sim signoff/kavra.toml model --corner CORNER``, the same runs
   :header-rows: 1

   * - Corner
     - Model (us)
     - Transistors (us)
     - Error (%)
   * - tt
     - 3.288
     - 3.283
     - 0.15
   * - slow
     - 5.372
     - 5.388
     - 0.30
   * - fast
     - 2.294
     - 2.321
     - 1.16

The largest error is at fast, where the model trips 27 ns early. The bench leaves the phase of its held clock to the operating point, which on Sparse 1.3 gave 1.67 % at tt (doc/failures/model-held-clock-phase.rst). At commit 7a61f84, before the second level and the fix of the loop simulation's fast ramp (doc/failures/model-loop-ramp-slope.rst), the same bench gave 3.290 against 3.286 us (tt), 5.375 against 5.392 us (slow) and 2.291 against 2.322 us (fast). The real-number model agrees with the Python model within 1 % on the start-up with each committed parameter file (tests/test_rail.py, in Icarus).

The planted fault divider_speedup_to_ground ties the top units of the divider's speed-up capacitor to vss instead of vout. At fast it moves t_delay from 44.4 to 204.9 ns, over the 50 ns of the row loop_delay, and the model's start-up from 2.29 to 2.45 us against 2.49 us on the transistors (`signoff run signoff/kavra.toml --only faults`, run on 2026-12-26).

Long runs
---------

``make rail-runs`` runs the real-number model through load steps from 0 to 4 uA and back and through 100 enables with on and off times drawn from 2 to 60 us, at each corner, and records the start-up and average output of each enable in doc/rail-runs.rst.

The model holds only while the pump can carry the load. It has no junctions, so a load beyond the charge of one edge per half period (about 27 uA at tt) drives vout below vdd and on without a floor. The sequencer testbench uses such a load (30 uA) only to hold the trip off for its saturation case.
