Clock generator: the stop gate's series node
============================================

Design
------

stop joins run ahead of the clock generator's toggle mux, so that stage 1's
generator holds its phases at the lower level and samples stop on the clk
edges exactly as it samples run.

Failure
-------

The first gate was a stacked NOR of run's complement and stop, with stop on the
vdd side and runn at the output side. The clockgen bench at ff, 1.98 V and
-40 C read 2.143 V on the terminal-pair row and 0.163 V of junction forward
bias: the pull-up's middle node rose 0.16 V above vdd when stop rose while run
was low.

Cause
-----

run and stop change in either order, independently of each other, so either
order of the series pull-up leaves its middle node floating at vdd in one of
the sequences, where the next gate edge kicks it.

Fix
---

One pfet, gated by stop, passes run to fire, and two nfets, gated by runn and
by stop, pull fire to vss. It is the same function with no series node and five
devices instead of six. The bench then read 2.069 V and 0.089 V at -40 C and
2.059 V and 0.079 V at 105 C, with no edge error.

Run
---

``signoff sim signoff/kavra.toml clockgen --corner fast --at temp=-40,105``,
with stop moved across the edge-order window of both clk edges.
