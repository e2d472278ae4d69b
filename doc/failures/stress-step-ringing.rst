Stress testbench: clock generator pairs inflated by the time step
=================================================================

Failure
-------

Once the stress testbench read every MOSFET of the whole circuit, its pair
figure at fast came out at 3.60 V (-40 C) and 4.14 V (105 C), all of it in the
clock generator, on the netlist whose own clockgen testbench gives 2.089 V and
2.082 V. On earlier netlists the same figure moved between 3.7 and 9.8 V from
run to run with changes that do not touch the clock generator, and the worst
node jumped several volts within one time step. The CI run of ``make test`` on
the same netlist gave 3.57 V and 4.21 V.

Cause
-----

stress runs 92 us with steps of up to 1 ns. The clock generator's inner nodes
are small and switch in tens of picoseconds, and at such steps the trapezoidal
rule rings on them past the rails. The clockgen testbench showed the same
ringing at 50 ps (0.15 V past the rails) and none at 10 ps. The current
tolerance of 100 pA (abstol=1e-10, kept from the first circuit) adds to it on
nodes that float between two off devices: with the default tolerance the figure
of the earlier clock generator fell from 7.17 to 3.66 V at fast and -40 C.

Runs and figures
----------------

.. list-table::
   :header-rows: 1

   * - stress at fast, this netlist
     - pair, -40 C
     - pair, 105 C
     - CPU of one run
   * - trapezoidal, steps up to 1 ns (as signed)
     - 3.605 V
     - 4.144 V
     - 244 to 256 s
   * - gear, steps up to 1 ns
     - 2.082 V
     - 2.100 V
     - not measured
   * - gear, steps up to 0.25 ns
     - 2.078 V
     - 2.096 V
     - 650 to 680 s

With the gear method the clock generator falls to 2.07 V and 2.05 V, in line
with its own testbench, and the worst pair moves to the plate drivers (2.08 V
and 2.10 V). The drivers reach 2.015 V in the clockgen testbench, where the pump
nodes are held through 200 Ohm, so part of that is the real pump's coupling
into the plates. The gear runs also move the park's junction figure from 0.19
to 0.44 V at -40 C, which was not explained.

Fix
---

stress runs on the gear method, which damps instead of ringing. With gear at
1 ns steps the pair figure fell to 2.081 V (-40 C) and 2.099 V (105 C), on the
plate drivers (doc/failures/driver-plate-lift.rst), and a quarter-step run at
fast and -40 C agreed within 3 mV on the pair, junction and peak figures and
within 20 mV on the park's kick (0.509 and 0.489 V). The park's junction kick
read 0.509 V against 0.12 V with the trapezoidal rule, which was real
(doc/failures/park-level-shifter-kick.rst).

After the clock generator's edges were slowed (doc/failures/clockgen-overshoot.rst),
gear at 1 ns gave 2.415 V and 0.471 V at fast and -40 C on the phase NAND's
series node na, and the same run at 0.25 ns gave 2.054 V and 0.076 V. The
node sank in one step of 1 ns that took a whole late phase toggle at once:
qn, pa, pad, pb and pbd all moved within that step, so the order in which the
NAND's two NMOS devices turned off was lost. stress now runs at steps of up to
0.5 ns. ``make convergence`` runs stress and clockloss at fast and -40 C at
their own step and at a quarter of it, with CPU times (doc/convergence.rst).

clockloss first ran at steps of up to 2 ns. ``make convergence`` compared it
with a run at 0.5 ns, then the 0.5 ns step with 0.125 ns, and a copy of the
testbench ran at 0.03125 ns (31 ps). All four are at fast and -40 C, on
2026-12-25 (commits a36e2fe and 752a0b0, the same circuit). The largest
junction figure of each block that moved:

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 ns
     - 0.5 ns
     - 0.125 ns
     - 31 ps
   * - divider (its foot below vss)
     - 41 mV
     - 89 mV
     - 44 mV
     - 37 mV
   * - comparator
     - 68 mV
     - 99 mV
     - 77 mV
     - 81 mV
   * - clock monitor, the row's figure (fresh_high above vdd)
     - 101.4 mV
     - 101.6 mV
     - 101.8 mV
     - 122.1 mV
   * - restart after clk runs again
     - 2.410 us
     - 2.412 us
     - 2.413 us
     - 2.413 us
   * - CPU
     - 272 s
     - 326 s
     - 824 s
     - 2968 s

From 0.5 to 0.125 ns the row's figure moved 0.2 mV, and from 0.125 ns to
31 ps it moved 20 mV, so the quarter-step check was blind to it. The largest
step was not what limited the steps there: with ngspice's default trtol of 7
the step control passed that edge in the same steps at 0.5 and 0.125 ns. The
monitor's figure is fresh_high, whose only pull-up is the 0.42/1 um PMOS,
0.12 V above vdd at the first clk edge after clk runs from its low stop
(1.45 ns after 32 us, in a copy that printed each monitor node's largest
forward bias and its time). The divider's and the comparator's figures come
from the edge when en_run falls at a stop.

Fix: stress and clockloss set ``trtol=1``, which holds the estimated truncation error seven
times tighter, so steps shorten where the circuit moves fast and leaves the long
settled stretches alone. clockloss on copies at fast and -40 C, on the
circuit of commit 752a0b0:

.. list-table::
   :header-rows: 1

   * - Figure
     - 0.5 ns, trtol 1
     - 0.125 ns, trtol 1
     - 31 ps, trtol 7
   * - clock monitor, the row's figure
     - 122.7 mV
     - 123.3 mV
     - 122.1 mV
   * - divider
     - 36.3 mV
     - 35.9 mV
     - 36.9 mV
   * - comparator
     - 67.9 mV
     - 75.9 mV
     - 81.4 mV
   * - clock generator
     - 75.5 mV
     - 75.3 mV
     - 65.5 mV
   * - restart after clk runs again
     - 2.412 us
     - 2.413 us
     - 2.413 us
   * - CPU
     - 347 s
     - 892 s
     - 2968 s

With trtol=1 the row's figure at 0.5 ns agrees with the quarter step within
0.6 mV and with the 31 ps run within 0.6 mV, for 6 % more CPU. The
comparator's own figure still moves 8 mV at the quarter step and stays 47 mV
under the row's. ``make convergence`` records both benches with trtol=1
(doc/convergence.rst). The 0.122 V lies 0.18 V under the 0.3 V limit, so the
row stays met.

Runs
----

``signoff sim signoff/kavra.toml stress --corner fast --at temp=-40`` and
``--at temp=105`` on copies with ``.options method=gear`` and with ``tran 0.25n
92u 0 0.25n`` in benches/stress.sp, and with abstol removed from
signoff/kavra.toml, for the trapezoidal figures. For the 1 ns and 0.25 ns gear
runs on the slowed clock generator, the same command on copies of
benches/stress.sp that print every pair and junction of the clock generator.

For the clockloss figures at 31 ps, ``signoff sim signoff/kavra.toml clockloss
--corner fast --at temp=-40`` on a copy with ``tran 0.03125n 80u`` in
benches/clockloss.sp and the clockloss time-out raised, and on copies that
printed the largest forward bias and its time for each junction of the
divider, the comparator and the clock monitor (the last up to 50 us). For the
trtol=1 figures, the same printing copy with ``.options method=gear trtol=1``
and ``tran 0.5n 80u`` or ``tran 0.125n 80u``.
