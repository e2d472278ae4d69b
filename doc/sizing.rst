Pump sizing
===========

The sizing code in model/ follows the stage model of "Complex model description and main capacitor sizing for the cross-coupled charge pump synthesis process" (J. Marek, J. Hospodka, O. Šubrt). It is applied to Kavra's own stage, cells/kavra_stage.sp, with every device size read from the cells and every device parameter read from the kit's continuous models under $PDK_ROOT/sky130A/libs.tech/combined/continuous, the same files that signoff simulates. A parameter or file that cannot be found stops the run with an error.

Model
-----

The kit reader (model/kit.py) evaluates the corner's parameter files, picks the bin of a MOSFET from its length and its width per finger as ngspice does, and forms the binned values. The stage switches fall into pshort_model.8 (pfet_01v8, 64/0.15 um, 8 fingers) and nshort_model.6 (nfet_01v8, 32/0.35 um, 4 fingers). The binning moves the pfet's vth0 from −0.86 V to −1.05 V and its kt1 from +0.22 V to −0.69 V, so the bin's plain vth0 is not a usable threshold. The threshold is therefore the BSIM4 threshold at zero body bias, with the short-channel, narrow-width, temperature and DIBL terms of the bin. It agrees with the operating point that ngspice prints for the same devices within 1 mV at the three corners.

The pump-node capacitances follow section 2 of the paper (equations 1 to 5). The gate charge of the opposite switch pair is Ward's piecewise charge (accumulation, depletion, inversion, as in CAPMOD=0), with the overlap and fringe capacitances and the drain junctions (area, sidewall and gate edge) of the kit card. The body tie is counted: the NMOS body is the stage input and the PMOS body the stage output, so no switch sees body effect and every junction and gate-to-body charge moves with ``in`` or ``out``. The p-well to deep n-well junction sits between ``in`` and ``out``, and the deep n-well to substrate junction on ``out``, with the areas of the drawn stage from cells/kavra_core.sp and the kit's pw2dn and ps2dn figures.

The plate lift ratio k = C/(C + Cp) comes from the charge that a pump node takes while it rises from ``in`` and the opposite node falls back to ``in``. About 170 fF of the 0.21 to 0.22 pF of Cp is the gate of the opposite pair, so k is 0.80 to 0.84 at every corner.

The transfer is threshold-limited. The delivering PMOS is gated by the opposite pump node, which sits at the stage input, so a node stops near ``in`` + \|Vtp\|. While the stage lift d = ``out`` − ``in`` is below \|Vtp\|, one edge moves C·(k·vdd − \|Vtp\|) whatever the output, and above it C·(k·vdd − d), the usual 1/(2fC) resistance. In regulation d is 0.51 to 0.69 V, below \|Vtp\| at every corner, so both stages work as current sources.

The last stage is solved with the state equations of section 3 (equation 7): the delivering node, the refilling node and the output, with square-law switch currents and the load R_L = V_oA/I_L on C_L. The initial state follows equation 8 (the delivering node lifted by k·vdd from ``in``, the other node fallen by k·vdd from where it stopped, the output at V_oA − V_r/2). scipy's solve_ivp integrates one clock period, and a root search on the output's starting point gives the periodic state. The load bound is equation 12, C_L ≥ T / (2 R_L ln((2 V_oA + V_r) / (2 V_oA − V_r))), whose ripple is equation 11.

Model against the cells
-----------------------

The figures below come from ``build/venv/bin/python model/size.py pump``. The corners are tt (tt, 1.8 V, 27 C, nominal capacitance), slow (ss, 1.62 V, −40 C, high capacitance) and fast (ff, 1.98 V, 105 C, low capacitance). The stage current needed is the 4 uA load, the divider (3.0 V on 5 MOhm) and the bleed of v1 (10 MOhm), with a margin of 2, so that half the stage current is left to charge the rail at start-up. The load of the cells is the ten cap_mim_m3_1 of 31.6 x 31.6 um in cells/kavra.sp at the corner, 2 pF of load-switch gates as in the testbenches, and the stage's output capacitance.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - \|Vtp\| and Vtn (V)
     - 0.802, 0.639
     - 0.988, 0.717
     - 0.557, 0.551
   * - C a node in the cells (pF, 1.0 pF drawn)
     - 0.999
     - 1.127
     - 0.878
   * - Top-plate parasitic (pF) and k
     - 0.217, 0.821
     - 0.209, 0.844
     - 0.223, 0.797
   * - Stage lift in regulation (V)
     - 0.600
     - 0.690
     - 0.510
   * - Stage current with the cells (uA)
     - 13.5
     - 8.52
     - 17.9
   * - Stage current needed (uA)
     - 4.66
     - 4.67
     - 4.65
   * - C a node needed, margin 2 (pF, as drawn at nominal capacitance)
     - 0.77
     - 1.06
     - 0.62
   * - Load in the cells and testbenches (pF)
     - 22.3
     - 24.8
     - 19.9
   * - Output step of one fired edge at 3.0 V (mV)
     - 33.6
     - 17.3
     - 53.1
   * - C_L for one edge within 150 mV and 80 mV (pF)
     - 5.0, 9.4
     - 2.9, 5.4
     - 7.1, 13.2
   * - C_L of equation 12 for 150 mV and 80 mV (pF)
     - 1.53, 2.88
     - 1.53, 2.88
     - 1.53, 2.88
   * - Every edge fired, v1 held, equation 7: average (V) and ripple (mV)
     - 3.660, 11.6
     - 3.491, 9.6
     - 3.812, 13.6
   * - Ripple of equation 11 at the same average (mV)
     - 10.3
     - 9.3
     - 11.5

The slow corner sets C. With a margin of 2 it asks for 1.06 pF drawn, and the cells' 1.0 pF gives 8.5 uA there, 1.8 times the need. The model is conservative on this point. tests/test_sizing.py runs the schematic stage (tests/cases/sizing/stage_current.sp, ideal plates with 2 ns edges, ``in`` and ``out`` held at the regulation levels) in ngspice at each corner, and it delivers 21.6 uA (tt), 14.8 uA (slow) and 22.8 uA (fast) against the model's 13.5, 8.5 and 17.9 uA. The excess amounts to a node that stops 0.3 to 0.4 V below ``in`` + \|Vtp\| at tt and slow. The pump nodes were not probed, and the likely cause is the PMOS's conduction below threshold for the rest of each half period, which the square-law model leaves out. The test holds the model between half and all of the schematic's current.

The load capacitor is where the model and the cells differ most. Equation 12 asks for only 1.5 pF (150 mV) and 2.9 pF (80 mV), because equation 11 assumes a rail that is topped up at every edge and discharges continuously for half a period. The pulse-skip loop instead lets the rail fall to the trip point and then fires single edges, so the real ripple is one fired edge plus the overshoot of the loop delay. One edge moves 53 mV at fast with the cells' load, and keeping it within 80 mV needs 13.2 pF. The 20 pF of the cells leaves the rest of the 80 mV target to the loop delay. The regulate testbench gives 51.5, 53.8 and 66.4 mV of ripple (README), against the model's edge steps of 34, 17 and 53 mV. The every-edge solution of equation 7 and the ripple of equation 11 agree within 18 %, which checks the two against each other but not against the loop.

The plan assumed k of 0.85 at slow and 0.95 at fast. The model gives 0.84 and 0.80, because the gates of the opposite pair load each pump node.

What was run
------------

``size.py pump`` and the unit tests were run. The tests check the worked example of the paper (10 pF for 4 V, 4 uA, 20 mV and 10 MHz, also through the command line), the ripple of equation 11 recovered from the C_L of equation 12, the no-load level of the state equations, the threshold against ngspice, the stage current against the schematic stage, and the kit reader's known bins and its refusals. The start-up of the whole rail, the two stages together and the loop are not modelled here.
