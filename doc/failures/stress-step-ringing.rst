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

clockloss first ran at steps of up to 2 ns. Its quarter-step run at 0.5 ns
(``make convergence`` of commit a36e2fe, 2026-12-25) gave the row's figure
within 0.3 mV (0.1014 and 0.1016 V, on the clock monitor), but the divider's
and the comparator's own junction figures, from their kicks when en_run falls,
read 41 and 68 mV at 2 ns against 89 and 99 mV at 0.5 ns. At slow, where the
comparator's 0.105 V lies close to the row's 0.111 V, the row's figure could
not stand on the 2 ns run. clockloss now runs at steps of up to 0.5 ns too,
which cost 371 s of CPU against 272 s.

Runs
----

``signoff sim signoff/kavra.toml stress --corner fast --at temp=-40`` and
``--at temp=105`` on copies with ``.options method=gear`` and with ``tran 0.25n
92u 0 0.25n`` in benches/stress.sp, and with abstol removed from
signoff/kavra.toml, for the trapezoidal figures. For the 1 ns and 0.25 ns gear
runs on the slowed clock generator, the same command on copies of
benches/stress.sp that print every pair and junction of the clock generator.
