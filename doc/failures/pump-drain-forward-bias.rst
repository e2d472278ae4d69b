Pump switch drains forward-biased in regulation
================================================

Failure
-------

With the first sizing (nfet_01v8 4/0.15 um, pfet_01v8 8/0.15 um) and 1 ns of
overlap at the driver inputs, a regulating stage 2 drove the drain junctions of
its own switches far into forward bias. The rising pump node went 1.01 V above
vout at ff, 1.98 V, -40 C (0.78 V at 105 C) before its PMOS conducted, and the
falling node went 0.36 V (0.42 V at 105 C) below v1 before its NMOS clamped it.

Cause
-----

Both latch devices are gated by the opposite pump node, so in regulation their
gate drive is only the stage lift (out - in, about 0.5 V at fast) plus the
node's own excursion. Until the falling node has dropped, the rising node has no
conducting path and follows its plate, which moves quickly while the node is
unloaded. Overlap at the plates therefore turns directly into drain forward
bias, and the clamp that finally engages works near its threshold, so it needs a
large overdrive to carry the plate current.

Fix
---

* The plates cross close to mid-swing. The driver's falling output lags its
  rising output by 0.45 ns at ff, 105 C (0.2 ns at -40 C, -0.07 ns at slow),
  so 0.1 ns of overlap at vdd/2 of pa and pb gives 0.35 to 0.4 ns at the
  plates, and the inputs need 0.1 to 0.5 ns.
* pfet_01v8 64/0.15 um (8 fingers) and nfet_01v8 32/0.35 um (4 fingers), so the
  clamps carry the plate current with little overdrive.

With 0.1 ns of input overlap the drain forward bias is 0.35 V (PMOS) and
0.22 V (NMOS) at ff, 1.98 V, 105 C. At -40 C the NMOS drains stay at 0.11 V,
but the PMOS drains remain 0.58 V forward. That part is static and follows from
the threshold-limited transfer: after a transfer the delivering node rests near
in + \|Vtp\| (0.93 V at ff, -40 C), while the stage lift in regulation is only
0.2 to 0.5 V. It cannot be removed by timing or width with pfet_01v8. The
junction passes about 1 nA at 0.5 V and -40 C. The p-well to deep n-well
junctions stay reverse-biased by at least 0.26 V in every case.

Run
---

Pump core with ideal 0.2 ns phases into the four drivers, ff, 1.98 V, -40 C and
105 C, v1 starting at 2.5 V, vout held near 3.0 V through 20 to 50 kOhm with
the 22 pF load and 4 uA, every third clock edge fired with alternating phase,
1.5 to 2 us, junction voltages taken as the maximum over the run after 0.1 us.
