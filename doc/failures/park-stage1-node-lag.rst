Park: stage 1's pump nodes behind v1 at the lower level
=======================================================

Design
------

At the lower level the park parks stage 1 alone: xp1 holds v1 at vdd and the
pump-node switches xd1a and xd1b join a1 and b1 to v1. xp1 grew from 4 um to
20 um, so that stage 2's intake from v1 leaves v1 within 27 mV of vdd on
average at slow instead of 90 mV.

Failure
-------

With xd1a and xd1b at the minimum 0.42 um, the park bench's change from 3.0 V
to 2.4 V left a1 0.337 V above v1 at ff, 1.98 V and -40 C (0.368 V at tt,
0.418 V at slow), over the 0.3 V junction limit, on the switches' own p+
drains in their n-well at v1.

Cause
-----

The wider xp1 takes v1 from about 2.5 V to vdd in a few nanoseconds, while a
pump node, with 1 pF of pump capacitor on it, follows only through its own
pump-node switch. A minimum switch needs tens of nanoseconds, so the node
rests above v1 on its drain junction meanwhile.

Fix
---

xd1a and xd1b are 2 um wide, which gives 0.209 V at ff and -40 C, 0.189 V at
105 C, 0.242 V at tt and 0.247 V at slow in the park bench. Their drains grow
from 0.122 to 0.58 um², and with them the charge that these thick-oxide drains
inject into the substrate at start-up, which the park's layout must ring
(review G7). A series resistor of about 3 MOhm on xp1's gate also held the
node (0.163 V in one run), but slowed xp1's release by tens of nanoseconds,
against the first plate edge after ready (review G8).

Run
---

``signoff sim signoff/kavra.toml park --corner fast --at temp=-40`` and at
105 C, tt and slow, on the park alone with its pump stand-in.
