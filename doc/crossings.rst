Corner crossings
================

This file is written by ``make crossings`` (tools/crossings.sh and
tools/crossings_report.py) and is not edited by hand. Each block's testbench
ran once at the crossings that the supply, temperature and process ranges allow,
with ``signoff sim`` on the configurations in signoff/crossings/, which add these
corners to the signed ones. The poly runs use copies of the cells whose
res_xhigh_po lengths are scaled to the resistance at the run's temperature,
because ngspice drops the kit's temperature coefficients of that resistor.
Drawn cells are simulated as extracted, the rest as schematic.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - fast_low_supply
     - ff
     - 1.62 V
     - 105 C
     - low
   * - fast_cold
     - ff
     - 1.98 V
     - -40 C
     - low
   * - slow_low_rc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - fast_high_rc
     - ff
     - 1.98 V
     - 105 C
     - high
   * - sf
     - sf
     - 1.8 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.8 V
     - 27 C
     - typical
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast
     - ff
     - 1.98 V
     - 105 C
     - low

Results
-------

clockgen_fast_cold
~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml clockgen --corner fast_cold ``

.. code-block:: text

   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0017949..1.9855, run_after=-3.3546e-06..1.9884, fired_edges=10, open_edges=10, edge_errors=0, both_low_points=0, pair_max_v=2.0862, junction_forward_v=0.1062, pair_clockgen_v=2.0862, pair_drivers_v=2.0138, pair_source_v=2.0075, junction_clockgen_v=0.1062, junction_drivers_v=0.027186, junction_source_v=0.027453
   sample_time=1.5051e-07..2.7505e-06, run_before=0.00023491..1.9854, run_after=0.00023158..1.9843, fired_edges=12, open_edges=8, edge_errors=0, both_low_points=0, pair_max_v=2.0815, junction_forward_v=0.088724, pair_clockgen_v=2.0815, pair_drivers_v=2.0136, pair_source_v=2.0079, junction_clockgen_v=0.088724, junction_drivers_v=0.024309, junction_source_v=0.027901
   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0017949..1.9855, run_after=-3.3546e-06..1.9884, fired_edges=10, open_edges=10, edge_errors=0, both_low_points=0, pair_max_v=2.0862, junction_forward_v=0.1062, pair_clockgen_v=2.0862, pair_drivers_v=2.0138, pair_source_v=2.0075, junction_clockgen_v=0.1062, junction_drivers_v=0.027186, junction_source_v=0.027453
   clockgen_pair, met on the schematic: 2.086197 V (at most 2.1) at fast_cold temp=-40; 2 values from 2.0815 to 2.0862
   clockgen_junction, met on the schematic: 0.1061973 V (at most 0.3) at fast_cold temp=-40; 2 values from 0.088724 to 0.1062
   clockgen_edges, met on the schematic: 0 edges (at most 0) at fast_cold
   clockgen_phases, met on the schematic: 0 points (at most 0) at fast_cold

clockgen_fast_high_rc
~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml clockgen --corner fast_high_rc ``

.. code-block:: text

   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0017949..1.9855, run_after=-3.2661e-06..1.9947, fired_edges=10, open_edges=10, edge_errors=0, both_low_points=0, pair_max_v=2.0831, junction_forward_v=0.10041, pair_clockgen_v=2.0831, pair_drivers_v=2.0155, pair_source_v=2.0104, junction_clockgen_v=0.10041, junction_drivers_v=0.027343, junction_source_v=0.030354
   sample_time=1.5051e-07..2.7505e-06, run_before=0.00023491..1.9854, run_after=-0.00092305..1.9932, fired_edges=12, open_edges=8, edge_errors=0, both_low_points=0, pair_max_v=2.0763, junction_forward_v=0.088723, pair_clockgen_v=2.0763, pair_drivers_v=2.0144, pair_source_v=2.0101, junction_clockgen_v=0.088723, junction_drivers_v=0.024332, junction_source_v=0.030148
   sample_time=1.5051e-07..2.7505e-06, run_before=0.00023491..1.9854, run_after=-0.00092305..1.9932, fired_edges=12, open_edges=8, edge_errors=0, both_low_points=0, pair_max_v=2.0763, junction_forward_v=0.088723, pair_clockgen_v=2.0763, pair_drivers_v=2.0144, pair_source_v=2.0101, junction_clockgen_v=0.088723, junction_drivers_v=0.024332, junction_source_v=0.030148
   clockgen_pair, met on the schematic: 2.083059 V (at most 2.1) at fast_high_rc temp=-40; 2 values from 2.0763 to 2.0831
   clockgen_junction, met on the schematic: 0.1004114 V (at most 0.3) at fast_high_rc temp=-40; 2 values from 0.088723 to 0.10041
   clockgen_edges, met on the schematic: 0 edges (at most 0) at fast_high_rc
   clockgen_phases, met on the schematic: 0 points (at most 0) at fast_high_rc

clockgen_fast_low_supply
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml clockgen --corner fast_low_supply ``

.. code-block:: text

   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0016448..1.6262, run_after=-0.0022637..1.6282, fired_edges=10, open_edges=10, edge_errors=0, both_low_points=0, pair_max_v=1.7252, junction_forward_v=0.10403, pair_clockgen_v=1.7252, pair_drivers_v=1.6539, pair_source_v=1.6368, junction_clockgen_v=0.10403, junction_drivers_v=0.03394, junction_source_v=0.016768
   sample_time=1.5051e-07..2.7505e-06, run_before=0.00013703..1.6256, run_after=9.1992e-05..1.646, fired_edges=12, open_edges=10, edge_errors=0, both_low_points=0, pair_max_v=1.7092, junction_forward_v=0.089175, pair_clockgen_v=1.7092, pair_drivers_v=1.6525, pair_source_v=1.6467, junction_clockgen_v=0.089175, junction_drivers_v=0.023551, junction_source_v=0.026687
   sample_time=1.5051e-07..2.7505e-06, run_before=0.00013703..1.6256, run_after=9.1992e-05..1.646, fired_edges=12, open_edges=10, edge_errors=0, both_low_points=0, pair_max_v=1.7092, junction_forward_v=0.089175, pair_clockgen_v=1.7092, pair_drivers_v=1.6525, pair_source_v=1.6467, junction_clockgen_v=0.089175, junction_drivers_v=0.023551, junction_source_v=0.026687
   clockgen_pair, met on the schematic: 1.725181 V (at most 2.1) at fast_low_supply temp=-40; 2 values from 1.7092 to 1.7252
   clockgen_junction, met on the schematic: 0.1040322 V (at most 0.3) at fast_low_supply temp=-40; 2 values from 0.089175 to 0.10403
   clockgen_edges, met on the schematic: 0 edges (at most 0) at fast_low_supply
   clockgen_phases, met on the schematic: 0 points (at most 0) at fast_low_supply

clockgen_fs
~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml clockgen --corner fs ``

.. code-block:: text

   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0022759..1.8057, run_after=-0.0029549..1.8072, fired_edges=10, open_edges=12, edge_errors=0, both_low_points=0, pair_max_v=1.9247, junction_forward_v=0.12472, pair_clockgen_v=1.9247, pair_drivers_v=1.8412, pair_source_v=1.8174, junction_clockgen_v=0.12472, junction_drivers_v=0.04119, junction_source_v=0.017393
   sample_time=1.5051e-07..2.7505e-06, run_before=0.00014645..1.8057, run_after=0.00012171..1.8068, fired_edges=14, open_edges=8, edge_errors=0, both_low_points=0, pair_max_v=1.9041, junction_forward_v=0.10408, pair_clockgen_v=1.9041, pair_drivers_v=1.8342, pair_source_v=1.818, junction_clockgen_v=0.10408, junction_drivers_v=0.029411, junction_source_v=0.018013
   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0026132..1.8057, run_after=-1.6076e-05..1.807, fired_edges=12, open_edges=10, edge_errors=0, both_low_points=0, pair_max_v=1.9152, junction_forward_v=0.11523, pair_clockgen_v=1.9152, pair_drivers_v=1.8342, pair_source_v=1.8217, junction_clockgen_v=0.11523, junction_drivers_v=0.034011, junction_source_v=0.021702
   clockgen_pair, met on the schematic: 1.924723 V (at most 2.1) at fs temp=-40; 2 values from 1.9041 to 1.9247
   clockgen_junction, met on the schematic: 0.1247232 V (at most 0.3) at fs temp=-40; 2 values from 0.10408 to 0.12472
   clockgen_edges, met on the schematic: 0 edges (at most 0) at fs
   clockgen_phases, met on the schematic: 0 points (at most 0) at fs

clockgen_sf
~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml clockgen --corner sf ``

.. code-block:: text

   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0014677..1.8073, run_after=-0.0018976..1.8099, fired_edges=10, open_edges=8, edge_errors=0, both_low_points=0, pair_max_v=1.9168, junction_forward_v=0.10214, pair_clockgen_v=1.9168, pair_drivers_v=1.8419, pair_source_v=1.816, junction_clockgen_v=0.10214, junction_drivers_v=0.030126, junction_source_v=0.016032
   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0021098..1.8065, run_after=-0.00066399..1.8037, fired_edges=10, open_edges=10, edge_errors=0, both_low_points=0, pair_max_v=1.9046, junction_forward_v=0.087198, pair_clockgen_v=1.9046, pair_drivers_v=1.833, pair_source_v=1.8192, junction_clockgen_v=0.087198, junction_drivers_v=0.023695, junction_source_v=0.019198
   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0019419..1.8069, run_after=-0.0022859..1.8074, fired_edges=10, open_edges=8, edge_errors=0, both_low_points=0, pair_max_v=1.9185, junction_forward_v=0.092811, pair_clockgen_v=1.9185, pair_drivers_v=1.8363, pair_source_v=1.8168, junction_clockgen_v=0.092811, junction_drivers_v=0.02556, junction_source_v=0.016819
   clockgen_pair, met on the schematic: 1.916773 V (at most 2.1) at sf temp=-40; 2 values from 1.9046 to 1.9168
   clockgen_junction, met on the schematic: 0.1021405 V (at most 0.3) at sf temp=-40; 2 values from 0.087198 to 0.10214
   clockgen_edges, met on the schematic: 0 edges (at most 0) at sf
   clockgen_phases, met on the schematic: 0 points (at most 0) at sf

clockgen_slow
~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml clockgen --corner slow ``

.. code-block:: text

   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0021789..1.6277, run_after=-0.0030619..1.6306, fired_edges=12, open_edges=8, edge_errors=0, both_low_points=0, pair_max_v=1.7532, junction_forward_v=0.13191, pair_clockgen_v=1.7532, pair_drivers_v=1.6699, pair_source_v=1.6391, junction_clockgen_v=0.13191, junction_drivers_v=0.049934, junction_source_v=0.019116
   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0033594..1.6269, run_after=-0.0022226..1.6285, fired_edges=12, open_edges=10, edge_errors=0, both_low_points=0, pair_max_v=1.7313, junction_forward_v=0.10355, pair_clockgen_v=1.7313, pair_drivers_v=1.653, pair_source_v=1.6373, junction_clockgen_v=0.10355, junction_drivers_v=0.029364, junction_source_v=0.017295
   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0021789..1.6277, run_after=-0.0030619..1.6306, fired_edges=12, open_edges=8, edge_errors=0, both_low_points=0, pair_max_v=1.7532, junction_forward_v=0.13191, pair_clockgen_v=1.7532, pair_drivers_v=1.6699, pair_source_v=1.6391, junction_clockgen_v=0.13191, junction_drivers_v=0.049934, junction_source_v=0.019116
   clockgen_pair, met on the schematic: 1.753239 V (at most 2.1) at slow temp=-40; 2 values from 1.7313 to 1.7532
   clockgen_junction, met on the schematic: 0.131915 V (at most 0.3) at slow temp=-40; 2 values from 0.10355 to 0.13191
   clockgen_edges, met on the schematic: 0 edges (at most 0) at slow
   clockgen_phases, met on the schematic: 0 points (at most 0) at slow

clockgen_slow_low_rc
~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml clockgen --corner slow_low_rc ``

.. code-block:: text

   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0021789..1.6277, run_after=-0.0030622..1.6306, fired_edges=12, open_edges=8, edge_errors=0, both_low_points=0, pair_max_v=1.7546, junction_forward_v=0.13455, pair_clockgen_v=1.7546, pair_drivers_v=1.6698, pair_source_v=1.6391, junction_clockgen_v=0.13455, junction_drivers_v=0.049842, junction_source_v=0.019116
   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0033594..1.6269, run_after=-0.0022226..1.6285, fired_edges=12, open_edges=10, edge_errors=0, both_low_points=0, pair_max_v=1.7303, junction_forward_v=0.10417, pair_clockgen_v=1.7303, pair_drivers_v=1.6529, pair_source_v=1.6339, junction_clockgen_v=0.10417, junction_drivers_v=0.02941, junction_source_v=0.01389
   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0021789..1.6277, run_after=-0.0030622..1.6306, fired_edges=12, open_edges=8, edge_errors=0, both_low_points=0, pair_max_v=1.7546, junction_forward_v=0.13455, pair_clockgen_v=1.7546, pair_drivers_v=1.6698, pair_source_v=1.6391, junction_clockgen_v=0.13455, junction_drivers_v=0.049842, junction_source_v=0.019116
   clockgen_pair, met on the schematic: 1.754553 V (at most 2.1) at slow_low_rc temp=-40; 2 values from 1.7303 to 1.7546
   clockgen_junction, met on the schematic: 0.1345534 V (at most 0.3) at slow_low_rc temp=-40; 2 values from 0.10417 to 0.13455
   clockgen_edges, met on the schematic: 0 edges (at most 0) at slow_low_rc
   clockgen_phases, met on the schematic: 0 points (at most 0) at slow_low_rc

core_fast_cold
~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra_core.toml core --corner fast_cold ``

.. code-block:: text

   vout_open_v=4.2068
   core_headroom, met: 4.206826 V (at least 3.12) at fast_cold

core_fast_high_rc
~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra_core.toml core --corner fast_high_rc ``

.. code-block:: text

   vout_open_v=4.074
   core_headroom, met: 4.073999 V (at least 3.12) at fast_high_rc

core_fast_low_supply
~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra_core.toml core --corner fast_low_supply ``

.. code-block:: text

   vout_open_v=3.3717
   core_headroom, met: 3.371688 V (at least 3.12) at fast_low_supply

core_fs
~~~~~~~

``signoff sim signoff/crossings/kavra_core.toml core --corner fs ``

.. code-block:: text

   vout_open_v=3.8679
   core_headroom, met: 3.867863 V (at least 3.12) at fs

core_sf
~~~~~~~

``signoff sim signoff/crossings/kavra_core.toml core --corner sf ``

.. code-block:: text

   vout_open_v=3.9196
   core_headroom, met: 3.919575 V (at least 3.12) at sf

core_slow
~~~~~~~~~

``signoff sim signoff/crossings/kavra_core.toml core --corner slow ``

.. code-block:: text

   vout_open_v=3.7027
   core_headroom, met: 3.702707 V (at least 3.12) at slow

core_slow_low_rc
~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra_core.toml core --corner slow_low_rc ``

.. code-block:: text

   vout_open_v=3.4911
   core_headroom, met: 3.49111 V (at least 3.12) at slow_low_rc

reenable_fast_cold
~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml reenable --corner fast_cold ``

.. code-block:: text

   false_trips=0, missed_trips=0, wrong_decisions=0, en_rise=1.0006e-06, trip_rise=2.1569e-06, ready_us=1.1564
   reenable_decision, met on the schematic: 0 decisions (at most 0) at fast_cold

reenable_fast_high_rc
~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml reenable --corner fast_high_rc ``

.. code-block:: text

   false_trips=0, missed_trips=0, wrong_decisions=0, en_rise=1.0006e-06, trip_rise=3.0051e-06, ready_us=2.0045
   reenable_decision, met on the schematic: 0 decisions (at most 0) at fast_high_rc

reenable_fast_low_supply
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml reenable --corner fast_low_supply ``

.. code-block:: text

   false_trips=0, missed_trips=0, wrong_decisions=0, en_rise=1.0006e-06, trip_rise=2.2011e-06, ready_us=1.2006
   reenable_decision, met on the schematic: 0 decisions (at most 0) at fast_low_supply

reenable_fs
~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml reenable --corner fs ``

.. code-block:: text

   false_trips=0, missed_trips=0, wrong_decisions=0, en_rise=1.0006e-06, trip_rise=2.7474e-06, ready_us=1.7469
   reenable_decision, met on the schematic: 0 decisions (at most 0) at fs

reenable_poly_fast_cold
~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kavra.toml reenable --corner fast --at temp=-40``

.. code-block:: text

   false_trips=0, missed_trips=0, wrong_decisions=0, en_rise=1.0006e-06, trip_rise=2.3432e-06, ready_us=1.3426
   reenable_decision, met on the schematic: 0 decisions (at most 0) at fast temp=-40.0

reenable_poly_fast_hot
~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kavra.toml reenable --corner fast ``

.. code-block:: text

   false_trips=0, missed_trips=0, wrong_decisions=0, en_rise=1.0006e-06, trip_rise=1.9638e-06, ready_us=0.96323
   reenable_decision, met on the schematic: 0 decisions (at most 0) at fast

reenable_poly_slow_cold
~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kavra.toml reenable --corner slow ``

.. code-block:: text

   false_trips=0, missed_trips=0, wrong_decisions=0, en_rise=1.0005e-06, trip_rise=3.7153e-06, ready_us=2.7147
   reenable_decision, met on the schematic: 0 decisions (at most 0) at slow

reenable_sf
~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml reenable --corner sf ``

.. code-block:: text

   false_trips=0, missed_trips=0, wrong_decisions=0, en_rise=1.0006e-06, trip_rise=2.4349e-06, ready_us=1.4343
   reenable_decision, met on the schematic: 0 decisions (at most 0) at sf

reenable_slow
~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml reenable --corner slow ``

.. code-block:: text

   false_trips=0, missed_trips=0, wrong_decisions=0, en_rise=1.0005e-06, trip_rise=3.2942e-06, ready_us=2.2937
   reenable_decision, met on the schematic: 0 decisions (at most 0) at slow

reenable_slow_low_rc
~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml reenable --corner slow_low_rc ``

.. code-block:: text

   false_trips=0, missed_trips=0, wrong_decisions=0, en_rise=1.0005e-06, trip_rise=2.3429e-06, ready_us=1.3424
   reenable_decision, met on the schematic: 0 decisions (at most 0) at slow_low_rc

regulate_fast_cold
~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml regulate --corner fast_cold ``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=3.4203e-06, vout_first_trip_v=3.0328, cross_vout=3.4017e-06, cross_tap=3.3569e-06, cross_decision=3.4198e-06, vout_avg_v=3.0138, vout_max=3.0403, vout_min=2.9832, charge_start=1.6608, charge_end=3.0039, tail_avg=5.1005e-06, en_rise_again=2.4001e-05, trip_again=2.6396e-05, vout_retrip_v=3.012, startup_rest_us=2.4198, startup_reenable_us=2.3951, startup_us=2.4198, ripple_mv=57.076, supply_ua=26.863, tail_ua=5.1005, loop_tap_ns=-44.828, loop_comparator_ns=62.948, loop_gate_ns=0.496, loop_delay_ns=18.616
   vout_avg, met on the schematic: 3.013815 V (at least 2.88, at most 3.12) at fast_cold
   vout_avg_typical, met on the schematic: 3.013815 V (at least 2.88, at most 3.12) at fast_cold
   ripple, met on the schematic: 57.076 mV (at most 150) at fast_cold
   ripple_stretch, met on the schematic: 57.076 mV (at most 80) at fast_cold
   startup, met on the schematic: 2.419766 us (at most 15) at fast_cold
   startup_stretch, met on the schematic: 2.419766 us (at most 8) at fast_cold
   supply_current, met on the schematic: 26.86296 uA (at most 50) at fast_cold

regulate_fast_high_rc
~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml regulate --corner fast_high_rc ``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=3.9843e-06, vout_first_trip_v=3.0253, cross_vout=3.9526e-06, cross_tap=3.953e-06, cross_decision=3.9841e-06, vout_avg_v=3.0327, vout_max=3.065, vout_min=2.9985, charge_start=2.2609, charge_end=4.135, tail_avg=4.8995e-06, en_rise_again=2.4001e-05, trip_again=2.6984e-05, vout_retrip_v=3.026, startup_rest_us=2.9837, startup_reenable_us=2.9831, startup_us=2.9837, ripple_mv=66.496, supply_ua=37.483, tail_ua=4.8995, loop_tap_ns=0.351, loop_comparator_ns=31.127, loop_gate_ns=0.199, loop_delay_ns=31.677
   vout_avg, met on the schematic: 3.032684 V (at least 2.88, at most 3.12) at fast_high_rc
   vout_avg_typical, met on the schematic: 3.032684 V (at least 2.88, at most 3.12) at fast_high_rc
   ripple, met on the schematic: 66.496 mV (at most 150) at fast_high_rc
   ripple_stretch, met on the schematic: 66.496 mV (at most 80) at fast_high_rc
   startup, met on the schematic: 2.983733 us (at most 15) at fast_high_rc
   startup_stretch, met on the schematic: 2.983733 us (at most 8) at fast_high_rc
   supply_current, met on the schematic: 37.48264 uA (at most 50) at fast_high_rc

regulate_fast_low_supply
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml regulate --corner fast_low_supply ``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=4.4668e-06, vout_first_trip_v=3.0202, cross_vout=4.4037e-06, cross_tap=4.4038e-06, cross_decision=4.4666e-06, vout_avg_v=2.9966, vout_max=3.0205, vout_min=2.9756, charge_start=2.0758, charge_end=3.8343, tail_avg=4.3729e-06, en_rise_again=2.4001e-05, trip_again=2.7467e-05, vout_retrip_v=3.0201, startup_rest_us=3.4663, startup_reenable_us=3.4665, startup_us=3.4665, ripple_mv=44.968, supply_ua=35.17, tail_ua=4.3729, loop_tap_ns=0.154, loop_comparator_ns=62.834, loop_gate_ns=0.174, loop_delay_ns=63.162
   vout_avg, met on the schematic: 2.996593 V (at least 2.88, at most 3.12) at fast_low_supply
   vout_avg_typical, met on the schematic: 2.996593 V (at least 2.88, at most 3.12) at fast_low_supply
   ripple, met on the schematic: 44.968 mV (at most 150) at fast_low_supply
   ripple_stretch, met on the schematic: 44.968 mV (at most 80) at fast_low_supply
   startup, met on the schematic: 3.46651 us (at most 15) at fast_low_supply
   startup_stretch, met on the schematic: 3.46651 us (at most 8) at fast_low_supply
   supply_current, met on the schematic: 35.16956 uA (at most 50) at fast_low_supply

regulate_fs
~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml regulate --corner fs ``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=4.2185e-06, vout_first_trip_v=3.0457, cross_vout=4.1538e-06, cross_tap=4.154e-06, cross_decision=4.2182e-06, vout_avg_v=3.0254, vout_max=3.0506, vout_min=2.9978, charge_start=1.8107, charge_end=3.1051, tail_avg=4.1931e-06, en_rise_again=2.4001e-05, trip_again=2.7198e-05, vout_retrip_v=3.019, startup_rest_us=3.2179, startup_reenable_us=3.1975, startup_us=3.2179, ripple_mv=52.774, supply_ua=25.888, tail_ua=4.1931, loop_tap_ns=0.265, loop_comparator_ns=64.182, loop_gate_ns=0.257, loop_delay_ns=64.704
   vout_avg, met on the schematic: 3.025384 V (at least 2.88, at most 3.12) at fs
   vout_avg_typical, met on the schematic: 3.025384 V (at least 2.88, at most 3.12) at fs
   ripple, met on the schematic: 52.774 mV (at most 150) at fs
   ripple_stretch, met on the schematic: 52.774 mV (at most 80) at fs
   startup, met on the schematic: 3.217919 us (at most 15) at fs
   startup_stretch, met on the schematic: 3.217919 us (at most 8) at fs
   supply_current, met on the schematic: 25.88842 uA (at most 50) at fs

regulate_poly_fast_cold
~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kavra.toml regulate --corner fast --at temp=-40``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=3.5703e-06, vout_first_trip_v=3.0438, cross_vout=3.5037e-06, cross_tap=3.5049e-06, cross_decision=3.5699e-06, vout_avg_v=3.0153, vout_max=3.0438, vout_min=2.9838, charge_start=1.7087, charge_end=3.0195, tail_avg=4.4327e-06, en_rise_again=2.4001e-05, trip_again=2.6544e-05, vout_retrip_v=3.0228, startup_rest_us=2.5698, startup_reenable_us=2.5431, startup_us=2.5698, ripple_mv=60.057, supply_ua=26.214, tail_ua=4.4327, loop_tap_ns=1.24, loop_comparator_ns=64.951, loop_gate_ns=0.456, loop_delay_ns=66.647
   vout_avg, met on the schematic: 3.015334 V (at least 2.88, at most 3.12) at fast temp=-40.0
   vout_avg_typical, met on the schematic: 3.015334 V (at least 2.88, at most 3.12) at fast temp=-40.0
   ripple, met on the schematic: 60.057 mV (at most 150) at fast temp=-40.0
   ripple_stretch, met on the schematic: 60.057 mV (at most 80) at fast temp=-40.0
   startup, met on the schematic: 2.569764 us (at most 15) at fast temp=-40.0
   startup_stretch, met on the schematic: 2.569764 us (at most 8) at fast temp=-40.0
   supply_current, met on the schematic: 26.21426 uA (at most 50) at fast temp=-40.0

regulate_poly_fast_hot
~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kavra.toml regulate --corner fast ``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=3.0142e-06, vout_first_trip_v=3.042, cross_vout=2.9562e-06, cross_tap=2.9546e-06, cross_decision=3.014e-06, vout_avg_v=3.0208, vout_max=3.0531, vout_min=2.9868, charge_start=1.7117, charge_end=3.8043, tail_avg=7.6685e-06, en_rise_again=2.4001e-05, trip_again=2.6014e-05, vout_retrip_v=3.043, startup_rest_us=2.0137, startup_reenable_us=2.0132, startup_us=2.0137, ripple_mv=66.282, supply_ua=41.851, tail_ua=7.6685, loop_tap_ns=-1.561, loop_comparator_ns=59.359, loop_gate_ns=0.259, loop_delay_ns=58.057
   vout_avg, met on the schematic: 3.020751 V (at least 2.88, at most 3.12) at fast
   vout_avg_typical, met on the schematic: 3.020751 V (at least 2.88, at most 3.12) at fast
   ripple, met on the schematic: 66.282 mV (at most 150) at fast
   ripple_stretch, met on the schematic: 66.282 mV (at most 80) at fast
   startup, met on the schematic: 2.0137 us (at most 15) at fast
   startup_stretch, met on the schematic: 2.0137 us (at most 8) at fast
   supply_current, met on the schematic: 41.85058 uA (at most 50) at fast

regulate_poly_slow_cold
~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kavra.toml regulate --corner slow ``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=6.545e-06, vout_first_trip_v=3.0177, cross_vout=6.4609e-06, cross_tap=6.4564e-06, cross_decision=6.5415e-06, vout_avg_v=3.0054, vout_max=3.0306, vout_min=2.9764, charge_start=2.4013, charge_end=3.4605, tail_avg=1.8469e-06, en_rise_again=2.4001e-05, trip_again=2.9491e-05, vout_retrip_v=3.0191, startup_rest_us=5.5444, startup_reenable_us=5.4909, startup_us=5.5444, ripple_mv=54.148, supply_ua=21.185, tail_ua=1.8469, loop_tap_ns=-4.51, loop_comparator_ns=85.06, loop_gate_ns=3.495, loop_delay_ns=84.045
   vout_avg, met on the schematic: 3.005411 V (at least 2.88, at most 3.12) at slow
   vout_avg_typical, met on the schematic: 3.005411 V (at least 2.88, at most 3.12) at slow
   ripple, met on the schematic: 54.148 mV (at most 150) at slow
   ripple_stretch, met on the schematic: 54.148 mV (at most 80) at slow
   startup, met on the schematic: 5.544435 us (at most 15) at slow
   startup_stretch, met on the schematic: 5.544435 us (at most 8) at slow
   supply_current, met on the schematic: 21.18458 uA (at most 50) at slow

regulate_sf
~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml regulate --corner sf ``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=4.0156e-06, vout_first_trip_v=3.0329, cross_vout=3.9595e-06, cross_tap=3.9548e-06, cross_decision=4.0147e-06, vout_avg_v=3.0065, vout_max=3.0328, vout_min=2.979, charge_start=1.8785, charge_end=3.0581, tail_avg=3.716e-06, en_rise_again=2.4001e-05, trip_again=2.6997e-05, vout_retrip_v=3.0059, startup_rest_us=3.015, startup_reenable_us=2.9967, startup_us=3.015, ripple_mv=53.819, supply_ua=23.592, tail_ua=3.716, loop_tap_ns=-4.669, loop_comparator_ns=59.893, loop_gate_ns=0.81, loop_delay_ns=56.034
   vout_avg, met on the schematic: 3.006465 V (at least 2.88, at most 3.12) at sf
   vout_avg_typical, met on the schematic: 3.006465 V (at least 2.88, at most 3.12) at sf
   ripple, met on the schematic: 53.819 mV (at most 150) at sf
   ripple_stretch, met on the schematic: 53.819 mV (at most 80) at sf
   startup, met on the schematic: 3.015004 us (at most 15) at sf
   startup_stretch, met on the schematic: 3.015004 us (at most 8) at sf
   supply_current, met on the schematic: 23.5923 uA (at most 50) at sf

regulate_slow_low_rc
~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml regulate --corner slow_low_rc ``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=5.7293e-06, vout_first_trip_v=3.0131, cross_vout=5.66e-06, cross_tap=5.6557e-06, cross_decision=5.7265e-06, vout_avg_v=2.9937, vout_max=3.0208, vout_min=2.9692, charge_start=2.2325, charge_end=3.4765, tail_avg=2.8195e-06, en_rise_again=2.4001e-05, trip_again=2.8669e-05, vout_retrip_v=3.0181, startup_rest_us=4.7288, startup_reenable_us=4.6688, startup_us=4.7288, ripple_mv=51.568, supply_ua=24.88, tail_ua=2.8195, loop_tap_ns=-4.37, loop_comparator_ns=70.868, loop_gate_ns=2.774, loop_delay_ns=69.272
   vout_avg, met on the schematic: 2.993707 V (at least 2.88, at most 3.12) at slow_low_rc
   vout_avg_typical, met on the schematic: 2.993707 V (at least 2.88, at most 3.12) at slow_low_rc
   ripple, met on the schematic: 51.568 mV (at most 150) at slow_low_rc
   ripple_stretch, met on the schematic: 51.568 mV (at most 80) at slow_low_rc
   startup, met on the schematic: 4.728767 us (at most 15) at slow_low_rc
   startup_stretch, met on the schematic: 4.728767 us (at most 8) at slow_low_rc
   supply_current, met on the schematic: 24.8803 uA (at most 50) at slow_low_rc

stress_poly_fast_cold
~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kavra.toml stress --corner fast --at temp=-40``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=3.3485e-06, vout_avg_v=3.0261, vout_peak_v=3.0482, startup_us=2.3479, pair_max_v=3.6195, junction_forward_v=0.84599, pair_clockgen_v=3.6195, pair_drivers_v=2.0853, pair_stage1_v=0.99087, pair_stage2_v=0.99922, pair_park_v=2.142, pair_divider_v=2.0234, pair_comparator_v=2.1963, junction_clockgen_v=0.22875, junction_drivers_v=0.10529, junction_stage1_v=0.84599, junction_stage2_v=0.82972, junction_park_v=0.12707, junction_divider_v=0.0478, junction_comparator_v=0.15557
   overstress_peak, met on the schematic: 3.048183 V (at most 3.4) at fast temp=-40.0
   overstress_pair, missed on the schematic: 3.619538 V (at most 2.1) at fast temp=-40.0
   overstress_junction, missed on the schematic: 0.8459916 V (at most 0.3) at fast temp=-40.0
   stress_startup, met on the schematic: 2.347915 us (at most 15) at fast temp=-40.0
   stress_vout_avg, met on the schematic: 3.026081 V (at least 2.88, at most 3.12) at fast temp=-40.0

stress_poly_fast_hot
~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kavra.toml stress --corner fast --at temp=105``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=2.8387e-06, vout_avg_v=3.0238, vout_peak_v=3.053, startup_us=1.8382, pair_max_v=4.2003, junction_forward_v=0.6485, pair_clockgen_v=4.2003, pair_drivers_v=2.1768, pair_stage1_v=0.90662, pair_stage2_v=0.89548, pair_park_v=2.1436, pair_divider_v=2.0181, pair_comparator_v=2.2275, junction_clockgen_v=0.3923, junction_drivers_v=0.1272, junction_stage1_v=0.61254, junction_stage2_v=0.6485, junction_park_v=0.12031, junction_divider_v=0.060018, junction_comparator_v=0.15976
   overstress_peak, met on the schematic: 3.05303 V (at most 3.4) at fast temp=105.0
   overstress_pair, missed on the schematic: 4.200321 V (at most 2.1) at fast temp=105.0
   overstress_junction, missed on the schematic: 0.6484965 V (at most 0.3) at fast temp=105.0
   stress_startup, met on the schematic: 1.838179 us (at most 15) at fast temp=105.0
   stress_vout_avg, met on the schematic: 3.023837 V (at least 2.88, at most 3.12) at fast temp=105.0

Misses
------

* stress_poly_fast_cold: overstress_pair, missed on the schematic: 3.619538 V (at most 2.1) at fast temp=-40.0
* stress_poly_fast_cold: overstress_junction, missed on the schematic: 0.8459916 V (at most 0.3) at fast temp=-40.0
* stress_poly_fast_hot: overstress_pair, missed on the schematic: 4.200321 V (at most 2.1) at fast temp=105.0
* stress_poly_fast_hot: overstress_junction, missed on the schematic: 0.6484965 V (at most 0.3) at fast temp=105.0
