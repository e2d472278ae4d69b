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

The charge per edge is what makes the pump a current source at start-up. The delivering PMOS of a stage is gated by the opposite pump node, which sits at the stage input, so each edge moves nearly the same charge while the lift is below \|Vtp\| (1.22 to 1.34 pC at tt for lifts up to 0.4 V) and falls towards zero at 1.2 V. The stage model in doc/sizing.rst derives the same behaviour from the devices.

Parameters
----------

The model bench (benches/model.py, bench ``model`` of signoff/kavra.toml) finds the parameters at the corner that signoff gives it, from three block simulations on the netlists that signoff supplies, the stage and driver extracted:

* pump: ten periods of the clock generator and kavra_core at each of seven lifts, v1 and vout held by sources at equal stage lifts, then run low for the held currents. A copy with the clock held and both nodes ramped gives C_v1 and C_out, with the macro's load capacitors read from cells/kavra.sp and 2 pF of load-switch gates.
* loop: the divider and comparator, en raised at 1 us with the rail at vdd. run rising gives t_ready. A ramp of 0.05 V/us through the trip gives v_trip and the divider current, and a ramp of 1 V/us, about the start-up slope, gives t_delay.
* start-up: the whole circuit from rest to its first trip at 4 uA, for the comparison.

``make params`` runs the bench at the three corners and copies the parameters to model/params/, from which the real-number model reads them.

.. list-table:: Parameters from ``make params`` (model bench, extracted stage, driver, divider and comparator, other cells schematic, run on 2026-12-25)
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - t_ready, enable to run (us)
     - 1.751
     - 2.618
     - 1.276
   * - v_trip, static trip of the output (V)
     - 2.9981
     - 3.0004
     - 2.9965
   * - t_delay, loop delay on the start-up ramp (ns)
     - 40.3
     - 24.5
     - 41.1
   * - C_v1 (pF)
     - 4.78
     - 3.77
     - 4.64
   * - C_out (pF)
     - 24.47
     - 26.31
     - 21.04
   * - R_div (MOhm)
     - 4.99
     - 5.73
     - 4.24
   * - q2 at lifts of 0, 0.6 and 1.0 V (pC)
     - 1.339, 1.104, 0.279
     - 1.123, 0.763, 0.236
     - 1.476, 1.101, 0.233

Model against the transistors
-----------------------------

The bench prints startup_error_pct, the difference between the model's start-up and the whole circuit's in the same run, which the row model_startup holds to 10 %.

.. list-table:: ``signoff sim signoff/kavra.toml model --corner CORNER``, run by ``make params``
   :header-rows: 1

   * - Corner
     - Model (us)
     - Transistors (us)
     - Error (%)
   * - tt
     - 3.290
     - 3.286
     - 0.14
   * - slow
     - 5.375
     - 5.392
     - 0.33
   * - fast
     - 2.291
     - 2.322
     - 1.35

The largest error is at fast, where the model trips 31 ns early. The parameters were last written before that at commit aeeecd7, before the clock generator's loads, the driver's hold PMOS, the park's switches, the divider's foot capacitor and the drawn divider and comparator; the same bench then gave 3.089 against 3.079 us (tt), 4.928 against 5.080 us (slow) and 2.192 against 2.219 us (fast). t_ready grew by 10 to 14 %, and the start-up with it. The ready delay node of the drawn comparator carries 59 fF of wiring beside its 0.81 pF capacitor, about 7 % of its load; the rest of the change was not split. The real-number model agrees with the Python model within 1 % on the start-up with each committed parameter file (tests/test_rail.py, in Icarus).

The planted fault divider_speedup_to_ground ties the divider's speed-up capacitor from the tap to vss. On the circuit of commit aeeecd7, at fast it moved t_delay from 41.5 to 156.6 ns, and the model's start-up from 2.19 to 2.31 us against 2.35 us on the transistors, and the regulate testbench showed 214 mV of ripple at fast, so the ripple row failed; that run was not repeated on the drawn divider.

Long runs
---------

``make rail-runs`` runs the real-number model through load steps from 0 to 4 uA and back and through 100 enables with on and off times drawn from 2 to 60 us, at each corner, and records the start-up and average output of each enable in doc/rail-runs.rst.

The model holds only while the pump can carry the load. It has no junctions, so a load beyond the charge of one edge per half period (about 27 uA at tt) drives vout below vdd and on without a floor. The sequencer testbench uses such a load (30 uA) only to hold the trip off for its saturation case.
