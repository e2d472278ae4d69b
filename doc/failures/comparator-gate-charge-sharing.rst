Comparator: trip pulsed when ready rose
=======================================

Failure
-------

The comparator's trip and run outputs were NOR gates of ready_b with the
decision. Once the stress testbench read every MOSFET, the series node of each
NOR showed 3.1 to 4.2 V across a device at fast: the node floats while both
pfets are off, and the gate edges kicked it past the rails. The NOR gates were
replaced by transmission gates that pass above to trip and above_b to run while
ready is high, with an nfet holding each output low before. The next offset run
then gave an offset sigma of 20 mV and a trip sigma of 100 mV over 50 samples at
tt, against 2.9 mV and 16.5 mV before, and the planted minimum-length fault
could no longer be told from the clean circuit.

Cause
-----

In most samples trip rose at the moment ready rose, with the rail still at
2.8 V. When ready_b fell, the run gate joined run (held at 0 V with 15 fF of
load) to above_b, which the decision inverter drives through its 0.42/1 um
pfet. above_b dipped to 0.66 V, the inverter that makes above flipped to 1.08 V
for about 1 ns, and the trip gate, now open, passed that pulse to trip.

Fix
---

above is driven by a stronger inverter (0.84 and 2 um), and a second inverter of
the same size makes below, which the run gate passes in place of above_b. The
decision node now drives only those gate inputs. The offset testbench at tt gave
3.65 mV and 18.6 mV over 8 samples, the reenable testbench found no wrong
decision at tt, slow and fast, and regulate at fast gave the same start-up,
average and ripple as before (2.22 us, 3.023 V, 66 mV).

Run
---

``signoff run signoff/kavra.toml`` (offset rows and the fault), then
``signoff sim signoff/kavra.toml offset --corner tt --samples 8`` on a copy of
the offset testbench that also wrote above, above_b, trip, ready and ready_b
around the first trip, and the same testbenches after the fix.
