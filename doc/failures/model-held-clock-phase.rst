Model bench: the held clock's phase is left to the operating point
==================================================================

Design
------

The pump simulation of the model bench has one copy of the clock generator
and pump core whose run input is tied to vss, so the clock is held, and
ramps v1 and vout of that copy at 0.5 and 1 V/us. The capacitance of each
node is its ramp current, less the held current at the same lift, over the
slope; the rail model takes C_v1 and C_out from it.

Failure
-------

Which phase the held clock generator sits in is set by the operating point
alone. At tt, with the pump simulation of ``make test`` of commit bbfccd9
run twice on 2026-12-27, once on each matrix solver, the operating point
came out of dynamic gmin stepping on KLU with pa high, and on Sparse 1.3,
where dynamic gmin stepping failed and true gmin stepping was used, with pb
high. The ramp current on v1 read 2.374 uA on KLU and 2.467 uA on Sparse,
so C_v1 reads 4.58 pF on KLU, in the model bench of that ``make test``,
against 4.76 pF on Sparse, in ``make params`` of 2026-12-26 on the same
circuit. The model's start-up at tt read 3.288 and 3.338 us in those two
runs, against 3.283 us for the whole circuit: an error of 0.15 % against
1.67 %. C_out moved by 0.3 %. At slow and fast the two runs gave C_v1 within
0.1 %; which phase they held there was not read.

Cause
-----

The bench does not set the held phase, and the two phases load v1
differently by about 0.19 pF. Which devices of the core make the difference
was not split.

Fix
---

Not fixed. Issue 22 leaves the testbenches as they are, so the bench still
holds whichever phase the operating point gives. A fix would hold each phase
in turn, or set the clock generator's state before the ramp, and take the
mean. model/params/ now holds the parameters that the bench gives on KLU,
which every configuration uses. The row model_held_clock_phase of
signoff/pending holds the item.

Run
---

The two pump simulations are the deck pump.sp that the model bench wrote at
tt in ``make test`` of commit bbfccd9, run with ngspice alone, with the plate
and pump nodes of the held copy printed at 1.3 us; the stage, driver, divider
and comparator are extracted.
