Model bench read a negative bleed at fast
=========================================

Failure
-------

The first model bench took the bleed of v1 from the current that v1's source
supplied with the clock held and 0.6 V of lift on each stage, and set a
resistance from it. At ff and 105 C that current flowed into the source
(0.69 uA), so the bleed came out at -0.87 MOhm. The same correction also
inflated C_v1 to 6.7 pF against 4.6 pF from the later bench.

Cause
-----

With the clock held, stage 2's switches leak from vout into v1 at 105 C, more
than the 10 MOhm bleed draws. The held current is not a resistance to vdd.

Fix
---

Each lift point of the pump simulation lets run fall after ten periods and
reads the held currents of v1 and vout at that lift (v1_hold, out_hold). The
tables of charge per edge are the pumping currents less the held ones, and the
state equations carry the held currents between edges. out_hold reaches
-1.1 uA at 1.2 V of lift at fast. C_v1 is taken from the ramp less the held
current at the ramp's lift.
