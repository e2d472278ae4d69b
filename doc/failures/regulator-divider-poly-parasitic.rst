Regulator: divider string not compensated by one speed-up cap
=============================================================

Design
------

The divider is five equal res_xhigh_po units with a speed-up MIM capacitor
across the upper four, sized so that the two halves have equal time constants
and the tap follows vout without lag.

Failure
-------

The first units were 1 um wide and 472 um long. Each carries about 47 fF of
poly-to-substrate capacitance, half at each end, so the three nodes inside the
upper four units load the string where the single speed-up capacitor cannot
reach. After a 50 mV step of vout the tap jumped by its full 10 mV and then sagged
by 4 to 5 mV before recovering over about 0.5 us, which is lag in all but name.
The same parasitic set the tap's settling time constant after enable to 190 ns at
the typical corner.

Fix
---

The units are 0.69 um wide and 317 um long, with 23 fF each. The sag after the
step falls to 1.3 to 1.7 mV at every corner, the jump is 0.97 to 1.41 of the
step, and the settling time constant falls to 105 ns (fast) to 134 ns (slow).
Tying the upper units' body to vout was tried as well and overcompensated the
tap by 13 mV on a 10 mV step.

The narrower units match worse, at 0.31 % sigma a unit, and the output-referred
trip spread is 16.4 mV against the 25 mV limit of the Kavra specification.
The jump ratio still moves with the corner, because the comparator input is a
MOS capacitance and the speed-up capacitor is MIM.

Run
---

Divider and comparator with a vout step of 2.975 V to 3.025 V at the typical,
slow and fast corners, and the enable transient with vout at 2.80 V and the tap
held at vdd while disabled.
