Clock generator: internal nodes kicked above vdd
================================================

Design
------

kavra_clockgen passes or holds each clk edge. early closes one transmission-gate
latch, select moves the set and reset muxes to that latch's decision detectors,
and late opens the other latch. set and reset pull the phase latch q through
1 um nfets, and the phase NANDs with their overlap delay chains drive pa and pb.

Failure
-------

The terminal-pair limit is 2.1 V, and each block should stay at or below
2.07 V. After the plate-driver fix the clock generator was the worst block. On
the clockgen testbench it gave 2.098 V at fast and -40 C and 2.082 V at fast and
105 C. A per-pair probe of the same testbench named the nodes below. All of them
sit at a rail and are kicked past it through gate capacitance.

.. list-table:: Worst pairs before the fix, fast, -40 C
   :header-rows: 1

   * - Pair
     - Devices
     - Figure
   * - open1n to toggle
     - xpl1
     - 2.099 V
   * - set to vss, reset to vss
     - xnu1, xnu2, xnq3 and xnv1, xnv2, xnq4
     - 2.086 V
   * - pbd to vss
     - xnd8, xna1
     - 2.080 V
   * - pb3 to vss, pa3 to vss
     - xnd7, xnd8 and xnd3, xnd4
     - 2.077 V, 2.076 V
   * - open2n to toggle
     - xpl5
     - 2.075 V (2.081 V at 105 C)

Cause
-----

The waveforms of the probe run give one cause for each group.

- When select rises, xpu2 and xpv2 turn off before selectn turns on xpu1 and
  xpv1. A mux output that is high then floats at vdd, and the rising select and
  the Miller bump on selectn kick it 0.106 V above vdd.
- set and reset swap levels in about 40 ps, because each mux output is only a
  few femtofarads and the new detector output behind it carries 32 fF. The
  falling one pulls q or qn up to 0.08 V below ground through the gate-drain
  capacitance of xnq4 or xnq3 while the latch pair is changing over. toggle
  follows q through the run mux.
- late rises and falls in about 20 ps. It kicks open2n (the NAND output) and,
  through the fast rise of open1, open1n (the NOR's inverter) up to 0.09 V above
  vdd. These bumps come at the same instant as the dip on toggle, which gives
  the open1n and open2n pairs of xpl1 and xpl5.
- The overlap chains are minimum inverters, each loaded by one minimum
  inverter. Their edges take 20 to 30 ps, and each edge kicks the next node up
  to 0.1 V above vdd through the gate-drain capacitance of the stage it drives,
  most at pa3, pb3, pad and pbd.

Fix
---

The logic is unchanged. Four edges are slowed with 11 fF MIM loads
(2.3 um x 2.3 um, bottom plate on vss), each on the node that was kicked or on
the edge that kicked it.

.. list-table::
   :header-rows: 1

   * - Device
     - Node
     - Reason
   * - xcu1, xcv1
     - set, reset
     - holds the float kick near 0.03 V and slows the edges into xnq3 and xnq4
   * - xcs2
     - late
     - late only opens a latch, so its edges can be slow
   * - xcd3, xcd7
     - pa3, pb3
     - slows the edge into the last stage of each chain

The first try put MIMs on set and reset only. It removed the set, reset and
toggle kicks, but pa3 rose to 2.085 V, pad and pbd stayed at 2.079 V and 2.081 V,
and open1n stayed at 2.068 V. MIMs on pad and pbd as well lowered those two to
2.025 V but left pa3. A MIM on pa1 and pb1 as well as on pa3 and pb3 also
removed the last bump at pa2 and pb2 (2.059 V at -40 C), but it lengthened the
phase overlap from 0.17 to 0.32 ns at fast and was not kept.

After the fix the worst pair at fast and -40 C is pa2 to vss at 2.065 V, the
bump from the fast edge of pa1. At 105 C it is fallylow to vss at 2.058 V.

In the whole circuit
--------------------

stress at fast, gear, 0.5 ns steps gives the clock generator 2.047 V (-40 C)
and 2.041 V (105 C), and the row's figure is the drivers' 2.054 V and 2.052 V,
46 mV under the limit at its worst. At 1 ns steps stress read 2.415 V on the
phase NAND's series node na at -40 C, which a 0.25 ns run did not show, so
stress now runs at 0.5 ns (doc/failures/stress-step-ringing.rst).

The longer phase overlap costs the stage switches' junctions. In stress at
1 ns steps the start-up figure rose from 0.802 to 0.847 V (-40 C) and from
0.602 to 0.638 V (105 C), and the regulation figure from 0.473 to 0.481 V and
from 0.360 to 0.410 V. That row is out of reach with or without the loads
(doc/failures/pump-junction-attempts.rst). regulate at slow gave 5.04 us of
start-up, 50.2 mV of ripple and 3.007 V, and at fast 2.22 us, 66.9 mV and
3.022 V, and the drawn core's signoff configuration passed. These come from
``signoff sim signoff/kavra.toml stress --corner fast --at temp=-40`` and
``--at temp=105``, ``signoff sim signoff/kavra.toml regulate --corner slow``
and ``--corner fast``, and ``signoff run signoff/kavra_core.toml``.

Runs
----

All figures are from the schematic of kavra_clockgen with the extracted
kavra_driver, on the clockgen testbench (benches/clockgen.sp), by
``signoff sim signoff/kavra.toml clockgen --corner fast --at temp=-40``,
``--corner fast --at temp=105``, ``--corner slow`` and ``--corner tt``. The
per-pair figures, the node minima and maxima, and the delays come from a scratch
copy of the same deck that prints every terminal pair of the clock generator
and writes its node waveforms, which is not a project testbench. Delays are
crossings at half the supply. The phase overlap is the time with pa and pb both
above half the supply. close to select is from open1n rising (rising clk edge)
or open2 falling (falling clk edge) to select.

.. list-table:: Clockgen testbench
   :header-rows: 1

   * - Figure
     - fast, -40 C
     - fast, 105 C
   * - pair_max_v, before
     - 2.098 V
     - 2.082 V
   * - pair_max_v, after
     - 2.065 V
     - 2.058 V
   * - junction_forward_v, before
     - 0.106 V
     - 0.089 V
   * - junction_forward_v, after
     - 0.085 V
     - 0.078 V
   * - close to select, before
     - 0.295 and 0.344 ns
     - 0.290 and 0.336 ns
   * - close to select, after
     - 0.295 and 0.344 ns
     - 0.290 and 0.336 ns
   * - phase overlap, before
     - 0.17 to 0.19 ns
     - 0.19 to 0.21 ns
   * - phase overlap, after
     - 0.22 to 0.23 ns
     - 0.25 to 0.26 ns

At the slow corner the loads cost time. At -40 C, close to select stays at 1.05
and 1.31 ns, the phase overlap grows from 0.42 to 0.44 ns to 0.61 to 0.62 ns, and
the delay from a fired clk edge to its phase edge grows from 1.95 to 2.97 ns at
its shortest. The edges that run leaves undecided still come whole, the latest
17.7 ns after the clk edge before the fix and 23.4 ns after it.

.. list-table:: Clockgen testbench, rows at every corner after the fix
   :header-rows: 1

   * - Corner
     - pair_max_v
     - junction_forward_v
     - edge_errors
     - both_low_points
   * - fast, -40 C
     - 2.065 V (2.098 V before)
     - 0.085 V (0.106 V)
     - 0 (0)
     - 0 (0)
   * - fast, 105 C
     - 2.058 V (2.082 V)
     - 0.078 V (0.089 V)
     - 0 (0)
     - 0 (0)
   * - slow, worst of -40 C and 105 C
     - 1.752 V (1.753 V)
     - 0.132 V (0.132 V)
     - 0 (0)
     - 0 (0)
   * - tt, worst of its three temperatures
     - 1.898 V (1.916 V)
     - 0.098 V (0.112 V)
     - 0 (0)
     - 0 (0)
