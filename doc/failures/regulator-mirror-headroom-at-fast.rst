Regulator: comparator gain lost at the fast corner
==================================================

Design
------

The comparator is a five-transistor OTA with a pfet_01v8_lvt input pair and an
nfet_01v8 mirror load. The mirror's share of the offset falls as its W·L grows
and its gm falls, which pulls toward long, narrow mirror devices.

Failure
-------

A mirror of 1 um by 4 um (W/L of 0.25) needs 0.87 V of gate voltage at the fast
corner (1.98 V, 105 C), while the lvt pair holds the tail at only 1.04 V there.
The input devices had 0.17 V across them and left saturation. The OTA output then
moved by 30 mV for a 10 mV input step, the decision inverter never crossed, and
run did not toggle for plus and minus 5 mV of overdrive.

Fix
---

The mirror is 3 um by 3 um (W/L of 1, W·L of 9 um²). Its gate voltage is 0.66 V at
fast, which leaves 0.36 V across the input devices. Its gm is 1.2 times that of the
input devices, so it adds about 1.9 mV of sigma to the 2.4 mV of the input pair.
The offset measured over 50 samples is 2.9 mV sigma.

Run
---

Divider and comparator with vout steps and ramps of 50 mV across the trip, at the
typical, slow and fast corners.
