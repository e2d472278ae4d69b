Waveforms at the typical corner
===============================

The regulate testbench was run at tt (1.8 V, 27 C) on the schematic with the
plates, pump nodes, v1, vout, tap, trip, run and the park gate saved, and the
waveforms were read node by node. The run is ``signoff sim signoff/kavra.toml
regulate --corner tt`` with those nodes added to the save list. Start-up was
3.17 us in that run.

Start-up
--------

The park switches hold v1 and vout within 30 mV of vdd through the ready delay,
with the 4 uA load already connected (v1 1.786 V, vout 1.771 V). The park is
released and run rises within 3 ns of each other, 1.58 us after en. From there
every clock edge fires and vout rises at about 0.7 V/us. The first trip comes
at 3.068 V, 68 mV above the static trip, because the output moves in steps of
one pump edge and the trip follows the loop delay.

Regulation
----------

Over 4.5 us of regulation 19 of 90 clock edges fired. Each trip pulse matched
one run pulse, so the loop skips single edges and never bursts. vout stayed
between 2.980 and 3.031 V (51 mV peak to peak once the start-up overshoot has
decayed), and the tap followed it between 0.597 and 0.609 V. v1 sat at 2.37 to
2.56 V, so each stage lifts about 0.6 V. The pump nodes swing 1.1 V: stage 1's
between 1.70 and 2.80 V and stage 2's between 2.33 and 3.42 V.

The plates of a stage overlap high by 1.5 ns at each fired edge, and the higher
plate never fell below 1.29 V, so the plates are never both low. In regulation
the PMOS drains of stage 1 and stage 2 rise 0.35 and 0.44 V above their n-well
and the NMOS drains fall 0.10 and 0.13 V below their p-well. In the first edges
after the park releases, with each stage output still near its input, the PMOS
drains rise up to 0.79 V (stage 1) and 0.86 V (stage 2) above their n-well. This
is the drain forward bias that the junction row now counts.

Disable
-------

When en falls the park connects vdd, v1 and vout. vout falls from 3.0 V to
1.83 V within 0.5 us while v1 stays below it, and both settle 15 to 30 mV below
vdd with the load connected. v1 never rose more than 0.15 V above vout over the
whole run, and never fell more than 0.05 V below vdd.
