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

None yet. The testbench keeps the trapezoidal rule and 1 ns steps, so its pair
figure overstates the clock generator, and the row stands in signoff/pending.
A figure of 2.10 V against a 2.1 V limit is no margin, so the gear runs do not
close it either. The clockgen testbench (10 ps steps, own rows clockgen_pair
and clockgen_junction) is the check that stands in for the clock generator and
the drivers. Closing the row needs the drivers' plate node kept off the rails
and the stress run at a step that resolves the clock generator.

Run: ``signoff sim signoff/kavra.toml stress --corner fast --at temp=-40`` and
``--at temp=105``, on copies with ``.options method=gear`` and with
``tran 0.25n 92u 0 0.25n`` in benches/stress.sp, and with abstol removed from
signoff/kavra.toml.
