Plate driver: the high plate lifted above vdd
=============================================

Design
------

Each plate driver is two inverters into its 1.1 pF plate (kavra_driver). The
plate inverter's PMOS (xp2, 4.4/0.15 um) holds a high plate at vdd, and its NMOS
(xn2) sees the plate from drain to source while it is off.

Failure
-------

With the gear method, stress gave 2.081 V (-40 C) and 2.099 V (105 C) on the
plate drivers at fast, against the 2.1 V pair limit. The figure lies on the high
plate, from drain to source of xn2, in regulation.

A copy of the stress testbench cut to 13 us, which writes the plates and pump
nodes of stage 1, shows one rising edge of pla1 at fast, -40 C, with the driver
schematic and the stage extracted:

.. list-table:: Stage 1 as pla1 rises from 0 to 0.74 V, before plb1 falls
   :header-rows: 1

   * - Node
     - Before the edge
     - At the peak of plb1
   * - pla1
     - 0.000 V
     - 0.735 V
   * - a1
     - 1.980 V
     - 2.603 V
   * - b1
     - 2.473 V
     - 2.580 V
   * - v1
     - 2.424 V
     - 2.454 V
   * - plb1
     - 1.980 V
     - 2.078 V

Cause
-----

As pla1 rises, a1 climbs 0.62 V while plb1 is still high. b1, the high node, is
held only by the latch PMOS xmpb, whose gate drive is small because a1 is
still rising, so the latch gates' capacitance and the delivery into v1 carry it
up by 0.11 V. plb1 follows b1 through its 1 pF, and xp2 pulls it back only at
its own on-resistance, so the plate stands 0.10 V above vdd for about 0.2 ns.

Fix
---

A wider xp2 (8.8 um) was tried first. It sped the rising plate, so the other
plate was kicked harder, and the lift grew to 0.18 V: plates at 2.162 V and a
pair figure of 2.162 V in the same 13 us run. Wider plate NMOS or input PMOS
(xn2 at 2.5 and 3.75 um, xp1 at 3 um) change the falling edge, not the high
plate's impedance, and were not kept.

The driver now has a hold PMOS (xp5, 8.8/0.15 um) in parallel with xp2, gated
by a NAND of in and out. It turns on once the plate is past mid-swing and turns
off as in falls, so the high plate sees a third of the impedance, while the
first half of the rise, which kicks the other plate, is as slow as before. In
the same 13 us run plb1 peaks at 2.040 V (0.060 V lift) and b1 rises by
0.076 V. The upper half of the rise is faster: the plates rise from 10 to 90 %
in 0.73 to 0.80 ns against 1.55 to 1.79 ns, and fall in 1.46 to 1.91 ns against
1.50 to 1.93 ns (13 edges of each plate of stage 1). The drawn driver carries the NAND and xp5
(doc/layout.rst), and stress with the driver extracted gives the figures below.

.. list-table:: Plate drivers in stress at fast, gear, 1 ns steps
   :header-rows: 1

   * - Driver
     - pair_drivers_v, -40 C
     - pair_drivers_v, 105 C
   * - two inverters, as drawn before
     - 2.081 V
     - 2.099 V
   * - with the hold PMOS
     - 2.048 V
     - 2.051 V

The stage switches' junction figures did not rise: 0.802 V at start-up and
0.473 V in regulation at -40 C, against 0.834 V and 0.468 V before. With the
clock generator's later change (doc/failures/clockgen-overshoot.rst) and
stress at 0.5 ns steps, the drivers give 2.054 V (-40 C) and 2.052 V (105 C),
46 and 48 mV under the limit, and they are the row's worst block.

Runs
----

The 13 us runs use ``signoff sim`` on copies of signoff/kavra.toml whose
driver is schematic, at ``--corner fast --at temp=-40``, with a copy of
benches/stress.sp cut to 13 us that writes the waveforms. The stress figures
come from ``signoff sim signoff/kavra.toml stress --corner fast --at temp=-40``
and ``--at temp=105``, with the stage and driver extracted.
