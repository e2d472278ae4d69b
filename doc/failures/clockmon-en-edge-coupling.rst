Clock monitor: a fast en edge lifts fresh_low above vdd
=======================================================

Design
------

The clock monitor passes en on to the divider and comparator only while clk
toggles. Its node fresh_low is held at vdd by xfreshlowp, a 0.42/1 um pfet
whose long channel sets the stale-clock delay, and xpasslown has its source
on en and its gate on fresh_low.

Failure
-------

With en driven by a sky130_fd_sc_hd__buf_8 on the macro's supply (10-90 %
rise of 73 ps at -40 C and 84 ps at 105 C at the en pin), the largest
terminal pair of the whole circuit at fast and no load was 2.119 V (-40 C)
and 2.121 V (105 C), over the 2.1 V limit. It is the drain of xfreshlown,
fresh_low to vss, in the first nanosecond after en rises. The clock monitor
alone, loaded by the divider and comparator as in kavra, gave 2.118 and
2.121 V. From a sky130_fd_sc_hd__buf_2 (161 to 173 ps) the figures were
2.084 and 2.092 V, and with the testbenches' drive (a 1 ns ramp through
1 kOhm) 2.053 and 2.055 V, where the worst pair lies on the plate drivers.

Cause
-----

The rising en couples through the gate overlap of xpasslown into fresh_low.
Only the weak, long xfreshlowp holds that node, so it rises 0.10 to 0.18 V
above vdd for about 0.3 ns.

Fix
---

The datasheet's operating conditions give en and level edges of about 1 ns,
as in the testbenches. The circuit is unchanged. A stronger hold on
fresh_low, or a capacitor from it to vdd, was not tried.

Run
---

Whole-circuit runs under the conditions above (ff, 1.98 V, R and C low, vref
0.6 V, clk 10 MHz), with the stage, driver, divider and comparator extracted,
on the cells and layout of commit 88b4f7d, which have not changed since. Their
testbenches were not kept in the project, and they were not run again when the
condition was written. Their figures were not shown converged at a quarter of
the step or on the other integration method.
