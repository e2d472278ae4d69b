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

   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0017949..1.9856, run_after=-3.6322e-06..2.007, fired_edges=10, open_edges=10, edge_errors=0, both_low_points=0, pair_max_v=2.0651, junction_forward_v=0.085105, pair_clockgen_v=2.0651, pair_drivers_v=2.0065, pair_source_v=2.0082, junction_clockgen_v=0.085105, junction_drivers_v=0.025431, junction_source_v=0.028197
   sample_time=1.5051e-07..2.7505e-06, run_before=0.00023491..1.9854, run_after=0.00022651..1.989, fired_edges=12, open_edges=8, edge_errors=0, both_low_points=0, pair_max_v=2.0581, junction_forward_v=0.078055, pair_clockgen_v=2.0581, pair_drivers_v=2.0047, pair_source_v=2.0048, junction_clockgen_v=0.078055, junction_drivers_v=0.022271, junction_source_v=0.024754
   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0017949..1.9856, run_after=-3.6322e-06..2.007, fired_edges=10, open_edges=10, edge_errors=0, both_low_points=0, pair_max_v=2.0651, junction_forward_v=0.085105, pair_clockgen_v=2.0651, pair_drivers_v=2.0065, pair_source_v=2.0082, junction_clockgen_v=0.085105, junction_drivers_v=0.025431, junction_source_v=0.028197
   clockgen_pair, met on the schematic: 2.065105 V (at most 2.1) at fast_cold temp=-40; 2 values from 2.0581 to 2.0651
   clockgen_junction, met on the schematic: 0.08510493 V (at most 0.3) at fast_cold temp=-40; 2 values from 0.078055 to 0.085105
   clockgen_edges, met on the schematic: 0 edges (at most 0) at fast_cold
   clockgen_phases, met on the schematic: 0 points (at most 0) at fast_cold

clockgen_fast_high_rc
~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml clockgen --corner fast_high_rc ``

.. code-block:: text

   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0017949..1.9855, run_after=-4.6097e-05..1.9864, fired_edges=10, open_edges=10, edge_errors=0, both_low_points=0, pair_max_v=2.0653, junction_forward_v=0.085325, pair_clockgen_v=2.0653, pair_drivers_v=2.0054, pair_source_v=1.9953, junction_clockgen_v=0.085325, junction_drivers_v=0.025417, junction_source_v=0.015249
   sample_time=1.5051e-07..2.7505e-06, run_before=0.00023491..1.9854, run_after=0.00017834..2.0003, fired_edges=12, open_edges=8, edge_errors=0, both_low_points=0, pair_max_v=2.0487, junction_forward_v=0.068706, pair_clockgen_v=2.0487, pair_drivers_v=2.0039, pair_source_v=2.0005, junction_clockgen_v=0.068706, junction_drivers_v=0.02231, junction_source_v=0.020467
   sample_time=1.5051e-07..2.7505e-06, run_before=0.00023491..1.9854, run_after=0.00017834..2.0003, fired_edges=12, open_edges=8, edge_errors=0, both_low_points=0, pair_max_v=2.0487, junction_forward_v=0.068706, pair_clockgen_v=2.0487, pair_drivers_v=2.0039, pair_source_v=2.0005, junction_clockgen_v=0.068706, junction_drivers_v=0.02231, junction_source_v=0.020467
   clockgen_pair, met on the schematic: 2.065325 V (at most 2.1) at fast_high_rc temp=-40; 2 values from 2.0487 to 2.0653
   clockgen_junction, met on the schematic: 0.08532544 V (at most 0.3) at fast_high_rc temp=-40; 2 values from 0.068706 to 0.085325
   clockgen_edges, met on the schematic: 0 edges (at most 0) at fast_high_rc
   clockgen_phases, met on the schematic: 0 points (at most 0) at fast_high_rc

clockgen_fast_low_supply
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml clockgen --corner fast_low_supply ``

.. code-block:: text

   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0016448..1.6262, run_after=-0.0022626..1.6282, fired_edges=10, open_edges=10, edge_errors=0, both_low_points=0, pair_max_v=1.7127, junction_forward_v=0.092653, pair_clockgen_v=1.7127, pair_drivers_v=1.6529, pair_source_v=1.6305, junction_clockgen_v=0.092653, junction_drivers_v=0.032898, junction_source_v=0.01045
   sample_time=1.5051e-07..2.7505e-06, run_before=0.00013703..1.6256, run_after=-0.00020402..1.6262, fired_edges=12, open_edges=10, edge_errors=0, both_low_points=0, pair_max_v=1.6935, junction_forward_v=0.073494, pair_clockgen_v=1.6935, pair_drivers_v=1.6441, pair_source_v=1.6318, junction_clockgen_v=0.073494, junction_drivers_v=0.021901, junction_source_v=0.011821
   sample_time=1.5051e-07..2.7505e-06, run_before=0.00013703..1.6256, run_after=-0.00020402..1.6262, fired_edges=12, open_edges=10, edge_errors=0, both_low_points=0, pair_max_v=1.6935, junction_forward_v=0.073494, pair_clockgen_v=1.6935, pair_drivers_v=1.6441, pair_source_v=1.6318, junction_clockgen_v=0.073494, junction_drivers_v=0.021901, junction_source_v=0.011821
   clockgen_pair, met on the schematic: 1.712653 V (at most 2.1) at fast_low_supply temp=-40; 2 values from 1.6935 to 1.7127
   clockgen_junction, met on the schematic: 0.09265307 V (at most 0.3) at fast_low_supply temp=-40; 2 values from 0.073494 to 0.092653
   clockgen_edges, met on the schematic: 0 edges (at most 0) at fast_low_supply
   clockgen_phases, met on the schematic: 0 points (at most 0) at fast_low_supply

clockgen_fs
~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml clockgen --corner fs ``

.. code-block:: text

   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0022759..1.8057, run_after=-0.0029538..1.8072, fired_edges=10, open_edges=12, edge_errors=0, both_low_points=0, pair_max_v=1.907, junction_forward_v=0.10699, pair_clockgen_v=1.907, pair_drivers_v=1.8395, pair_source_v=1.8107, junction_clockgen_v=0.10699, junction_drivers_v=0.039548, junction_source_v=0.010745
   sample_time=1.5051e-07..2.7505e-06, run_before=0.00014645..1.8057, run_after=0.00013705..1.8068, fired_edges=14, open_edges=8, edge_errors=0, both_low_points=0, pair_max_v=1.8832, junction_forward_v=0.083175, pair_clockgen_v=1.8832, pair_drivers_v=1.8281, pair_source_v=1.8079, junction_clockgen_v=0.083175, junction_drivers_v=0.028078, junction_source_v=0.0078694
   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0026132..1.8057, run_after=8.0475e-08..1.807, fired_edges=12, open_edges=10, edge_errors=0, both_low_points=0, pair_max_v=1.8931, junction_forward_v=0.093082, pair_clockgen_v=1.8931, pair_drivers_v=1.8321, pair_source_v=1.8086, junction_clockgen_v=0.093082, junction_drivers_v=0.03205, junction_source_v=0.0085616
   clockgen_pair, met on the schematic: 1.906994 V (at most 2.1) at fs temp=-40; 2 values from 1.8832 to 1.907
   clockgen_junction, met on the schematic: 0.1069939 V (at most 0.3) at fs temp=-40; 2 values from 0.083175 to 0.10699
   clockgen_edges, met on the schematic: 0 edges (at most 0) at fs
   clockgen_phases, met on the schematic: 0 points (at most 0) at fs

clockgen_sf
~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml clockgen --corner sf ``

.. code-block:: text

   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0014677..1.8073, run_after=-0.0018865..1.8097, fired_edges=10, open_edges=8, edge_errors=0, both_low_points=0, pair_max_v=1.9122, junction_forward_v=0.11223, pair_clockgen_v=1.9122, pair_drivers_v=1.8286, pair_source_v=1.8133, junction_clockgen_v=0.11223, junction_drivers_v=0.028643, junction_source_v=0.013337
   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0021098..1.8065, run_after=6.6851e-06..1.8037, fired_edges=10, open_edges=10, edge_errors=0, both_low_points=0, pair_max_v=1.8649, junction_forward_v=0.064893, pair_clockgen_v=1.8649, pair_drivers_v=1.8257, pair_source_v=1.8141, junction_clockgen_v=0.064893, junction_drivers_v=0.022048, junction_source_v=0.014063
   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0019419..1.8069, run_after=-0.0022734..1.8075, fired_edges=10, open_edges=8, edge_errors=0, both_low_points=0, pair_max_v=1.8757, junction_forward_v=0.075687, pair_clockgen_v=1.8757, pair_drivers_v=1.8262, pair_source_v=1.8117, junction_clockgen_v=0.075687, junction_drivers_v=0.024128, junction_source_v=0.011661
   clockgen_pair, met on the schematic: 1.912229 V (at most 2.1) at sf temp=-40; 2 values from 1.8649 to 1.9122
   clockgen_junction, met on the schematic: 0.1122289 V (at most 0.3) at sf temp=-40; 2 values from 0.064893 to 0.11223
   clockgen_edges, met on the schematic: 0 edges (at most 0) at sf
   clockgen_phases, met on the schematic: 0 points (at most 0) at sf

clockgen_slow
~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml clockgen --corner slow ``

.. code-block:: text

   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0021789..1.6277, run_after=-0.0030619..1.6306, fired_edges=12, open_edges=8, edge_errors=0, both_low_points=0, pair_max_v=1.7521, junction_forward_v=0.13208, pair_clockgen_v=1.7521, pair_drivers_v=1.6693, pair_source_v=1.6391, junction_clockgen_v=0.13208, junction_drivers_v=0.049257, junction_source_v=0.019116
   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0033594..1.6269, run_after=-0.0022225..1.6285, fired_edges=12, open_edges=10, edge_errors=0, both_low_points=0, pair_max_v=1.6992, junction_forward_v=0.079214, pair_clockgen_v=1.6992, pair_drivers_v=1.6476, pair_source_v=1.6303, junction_clockgen_v=0.079214, junction_drivers_v=0.027558, junction_source_v=0.010253
   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0021789..1.6277, run_after=-0.0030619..1.6306, fired_edges=12, open_edges=8, edge_errors=0, both_low_points=0, pair_max_v=1.7521, junction_forward_v=0.13208, pair_clockgen_v=1.7521, pair_drivers_v=1.6693, pair_source_v=1.6391, junction_clockgen_v=0.13208, junction_drivers_v=0.049257, junction_source_v=0.019116
   clockgen_pair, met on the schematic: 1.752076 V (at most 2.1) at slow temp=-40; 2 values from 1.6992 to 1.7521
   clockgen_junction, met on the schematic: 0.1320757 V (at most 0.3) at slow temp=-40; 2 values from 0.079214 to 0.13208
   clockgen_edges, met on the schematic: 0 edges (at most 0) at slow
   clockgen_phases, met on the schematic: 0 points (at most 0) at slow

clockgen_slow_low_rc
~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml clockgen --corner slow_low_rc ``

.. code-block:: text

   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0021789..1.6277, run_after=-0.0030622..1.6306, fired_edges=12, open_edges=8, edge_errors=0, both_low_points=0, pair_max_v=1.7547, junction_forward_v=0.13471, pair_clockgen_v=1.7547, pair_drivers_v=1.6701, pair_source_v=1.6391, junction_clockgen_v=0.13471, junction_drivers_v=0.050131, junction_source_v=0.019116
   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0033594..1.6269, run_after=-0.0022226..1.6285, fired_edges=12, open_edges=10, edge_errors=0, both_low_points=0, pair_max_v=1.6985, junction_forward_v=0.078532, pair_clockgen_v=1.6985, pair_drivers_v=1.6478, pair_source_v=1.6379, junction_clockgen_v=0.078532, junction_drivers_v=0.027787, junction_source_v=0.017926
   sample_time=1.5051e-07..2.7505e-06, run_before=-0.0021789..1.6277, run_after=-0.0030622..1.6306, fired_edges=12, open_edges=8, edge_errors=0, both_low_points=0, pair_max_v=1.7547, junction_forward_v=0.13471, pair_clockgen_v=1.7547, pair_drivers_v=1.6701, pair_source_v=1.6391, junction_clockgen_v=0.13471, junction_drivers_v=0.050131, junction_source_v=0.019116
   clockgen_pair, met on the schematic: 1.754706 V (at most 2.1) at slow_low_rc temp=-40; 2 values from 1.6985 to 1.7547
   clockgen_junction, met on the schematic: 0.1347056 V (at most 0.3) at slow_low_rc temp=-40; 2 values from 0.078532 to 0.13471
   clockgen_edges, met on the schematic: 0 edges (at most 0) at slow_low_rc
   clockgen_phases, met on the schematic: 0 points (at most 0) at slow_low_rc

clockloss_fast_cold
~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml clockloss --corner fast_cold ``

.. code-block:: text

   trip_first=3.4115e-06, vout_before_v=3.0145, ready_fall_low=1.221e-05, vout_parked_low_v=1.9605, trip_again_low=3.4411e-05, vout_after_low_v=3.0143, ready_fall_high=4.826e-05, vout_parked_high_v=1.9605, trip_again_high=7.0462e-05, vout_after_high_v=3.0141, startup_us=2.4115, ready_clear_low_us=0.21007, ready_clear_high_us=0.21016, junction_other_v=0.10161, junction_switches_v=0.15276, junction_park_v=0.15276, junction_stage1_v=0.15276, junction_stage2_v=0.13478, junction_clockgen_v=0.062585, junction_drivers_v=0.0019431, junction_divider_v=0.089317, junction_comparator_v=0.098711, junction_monitor_v=0.10161, restart_low_us=2.4115, restart_high_us=2.4115, restart_us=2.4115, vout_after_v=3.0143
   clockloss_junction, met on the schematic: 0.101607 V (at most 0.3) at fast_cold
   clockloss_restart, met on the schematic: 2.41152 us (at most 15) at fast_cold
   clockloss_regulated, met on the schematic: 3.01426 V (at least 2.88, at most 3.12) at fast_cold

clockloss_fast_high_rc
~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml clockloss --corner fast_high_rc ``

.. code-block:: text

   trip_first=3.9969e-06, vout_before_v=3.0319, ready_fall_low=1.2394e-05, vout_parked_low_v=1.954, trip_again_low=3.4996e-05, vout_after_low_v=3.0322, ready_fall_high=4.8445e-05, vout_parked_high_v=1.954, trip_again_high=7.1046e-05, vout_after_high_v=3.0323, startup_us=2.9969, ready_clear_low_us=0.39422, ready_clear_high_us=0.39455, junction_other_v=0.11591, junction_switches_v=0.10022, junction_park_v=0.10022, junction_stage1_v=0.053428, junction_stage2_v=0.10022, junction_clockgen_v=0.046251, junction_drivers_v=0.0013699, junction_divider_v=0.032269, junction_comparator_v=0.037159, junction_monitor_v=0.11591, restart_low_us=2.9965, restart_high_us=2.9962, restart_us=2.9965, vout_after_v=3.0323
   clockloss_junction, met on the schematic: 0.1159072 V (at most 0.3) at fast_high_rc
   clockloss_restart, met on the schematic: 2.99646 us (at most 15) at fast_high_rc
   clockloss_regulated, met on the schematic: 3.032268 V (at least 2.88, at most 3.12) at fast_high_rc

clockloss_fast_low_supply
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml clockloss --corner fast_low_supply ``

.. code-block:: text

   trip_first=4.4799e-06, vout_before_v=2.9963, ready_fall_low=1.2217e-05, vout_parked_low_v=1.5857, trip_again_low=3.548e-05, vout_after_low_v=2.9964, ready_fall_high=4.8267e-05, vout_parked_high_v=1.5857, trip_again_high=7.1529e-05, vout_after_high_v=2.9965, startup_us=3.4799, ready_clear_low_us=0.21672, ready_clear_high_us=0.21737, junction_other_v=0.088405, junction_switches_v=0.10643, junction_park_v=0.10643, junction_stage1_v=0.049579, junction_stage2_v=0.10643, junction_clockgen_v=0.05154, junction_drivers_v=0.0035621, junction_divider_v=0.035115, junction_comparator_v=0.029276, junction_monitor_v=0.088405, restart_low_us=3.4796, restart_high_us=3.4794, restart_us=3.4796, vout_after_v=2.9964
   clockloss_junction, met on the schematic: 0.08840487 V (at most 0.3) at fast_low_supply
   clockloss_restart, met on the schematic: 3.47957 us (at most 15) at fast_low_supply
   clockloss_regulated, met on the schematic: 2.996435 V (at least 2.88, at most 3.12) at fast_low_supply

clockloss_fs
~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml clockloss --corner fs ``

.. code-block:: text

   trip_first=4.2245e-06, vout_before_v=3.0257, ready_fall_low=1.241e-05, vout_parked_low_v=1.774, trip_again_low=3.5224e-05, vout_after_low_v=3.0252, ready_fall_high=4.8461e-05, vout_parked_high_v=1.774, trip_again_high=7.1274e-05, vout_after_high_v=3.0252, startup_us=3.2245, ready_clear_low_us=0.4105, ready_clear_high_us=0.41085, junction_other_v=0.097902, junction_switches_v=0.1304, junction_park_v=0.1304, junction_stage1_v=0.079796, junction_stage2_v=0.1304, junction_clockgen_v=0.052864, junction_drivers_v=0.0027184, junction_divider_v=0.036114, junction_comparator_v=0.097902, junction_monitor_v=0.077693, restart_low_us=3.2244, restart_high_us=3.2244, restart_us=3.2244, vout_after_v=3.0252
   clockloss_junction, met on the schematic: 0.0979024 V (at most 0.3) at fs
   clockloss_restart, met on the schematic: 3.22441 us (at most 15) at fs
   clockloss_regulated, met on the schematic: 3.02523 V (at least 2.88, at most 3.12) at fs

clockloss_poly_fast_cold
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kavra.toml clockloss --corner fast --at temp=-40``

.. code-block:: text

   trip_first=3.5613e-06, vout_before_v=3.0162, ready_fall_low=1.2263e-05, vout_parked_low_v=1.9605, trip_again_low=3.4561e-05, vout_after_low_v=3.016, ready_fall_high=4.8314e-05, vout_parked_high_v=1.9605, trip_again_high=7.0611e-05, vout_after_high_v=3.0159, startup_us=2.5613, ready_clear_low_us=0.26322, ready_clear_high_us=0.26378, junction_other_v=0.10134, junction_switches_v=0.13431, junction_park_v=0.13431, junction_stage1_v=0.10536, junction_stage2_v=0.13431, junction_clockgen_v=0.060969, junction_drivers_v=0.001892, junction_divider_v=0.047317, junction_comparator_v=0.061462, junction_monitor_v=0.10134, restart_low_us=2.5612, restart_high_us=2.5612, restart_us=2.5612, vout_after_v=3.016
   clockloss_junction, met on the schematic: 0.1013426 V (at most 0.3) at fast temp=-40.0
   clockloss_restart, met on the schematic: 2.56119 us (at most 15) at fast temp=-40.0
   clockloss_regulated, met on the schematic: 3.01597 V (at least 2.88, at most 3.12) at fast temp=-40.0

clockloss_poly_fast_hot
~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kavra.toml clockloss --corner fast ``

.. code-block:: text

   trip_first=3.0179e-06, vout_before_v=3.0205, ready_fall_low=1.2146e-05, vout_parked_low_v=1.954, trip_again_low=3.4018e-05, vout_after_low_v=3.0205, ready_fall_high=4.8197e-05, vout_parked_high_v=1.954, trip_again_high=7.0068e-05, vout_after_high_v=3.0203, startup_us=2.0179, ready_clear_low_us=0.14625, ready_clear_high_us=0.14658, junction_other_v=0.10834, junction_switches_v=0.099153, junction_park_v=0.099153, junction_stage1_v=0.053816, junction_stage2_v=0.099153, junction_clockgen_v=0.062366, junction_drivers_v=0.0013059, junction_divider_v=0.042542, junction_comparator_v=0.035746, junction_monitor_v=0.10834, restart_low_us=2.0179, restart_high_us=2.0179, restart_us=2.0179, vout_after_v=3.0205
   clockloss_junction, met on the schematic: 0.108336 V (at most 0.3) at fast
   clockloss_restart, met on the schematic: 2.01795 us (at most 15) at fast
   clockloss_regulated, met on the schematic: 3.020461 V (at least 2.88, at most 3.12) at fast

clockloss_poly_slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kavra.toml clockloss --corner slow ``

.. code-block:: text

   trip_first=6.5195e-06, vout_before_v=3.0056, ready_fall_low=1.2697e-05, vout_parked_low_v=1.5822, trip_again_low=3.7519e-05, vout_after_low_v=3.0064, ready_fall_high=4.8747e-05, vout_parked_high_v=1.5822, trip_again_high=7.357e-05, vout_after_high_v=3.0063, startup_us=5.5195, ready_clear_low_us=0.69652, ready_clear_high_us=0.69671, junction_other_v=0.1135, junction_switches_v=0.15265, junction_park_v=0.15265, junction_stage1_v=0.12728, junction_stage2_v=0.15265, junction_clockgen_v=0.1135, junction_drivers_v=0.0026127, junction_divider_v=0.026455, junction_comparator_v=0.10385, junction_monitor_v=0.079349, restart_low_us=5.5193, restart_high_us=5.5199, restart_us=5.5199, vout_after_v=3.0064
   clockloss_junction, met on the schematic: 0.1135041 V (at most 0.3) at slow
   clockloss_restart, met on the schematic: 5.51991 us (at most 15) at slow
   clockloss_regulated, met on the schematic: 3.006402 V (at least 2.88, at most 3.12) at slow

clockloss_sf
~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml clockloss --corner sf ``

.. code-block:: text

   trip_first=4.0008e-06, vout_before_v=3.0061, ready_fall_low=1.2272e-05, vout_parked_low_v=1.7668, trip_again_low=3.5e-05, vout_after_low_v=3.0058, ready_fall_high=4.8322e-05, vout_parked_high_v=1.7668, trip_again_high=7.105e-05, vout_after_high_v=3.0058, startup_us=3.0008, ready_clear_low_us=0.27174, ready_clear_high_us=0.2725, junction_other_v=0.095224, junction_switches_v=0.13631, junction_park_v=0.13631, junction_stage1_v=0.083746, junction_stage2_v=0.13631, junction_clockgen_v=0.047153, junction_drivers_v=0.0019783, junction_divider_v=0.035274, junction_comparator_v=0.04191, junction_monitor_v=0.095224, restart_low_us=3.0001, restart_high_us=2.9996, restart_us=3.0001, vout_after_v=3.0058
   clockloss_junction, met on the schematic: 0.09522353 V (at most 0.3) at sf
   clockloss_restart, met on the schematic: 3.0001 us (at most 15) at sf
   clockloss_regulated, met on the schematic: 3.005839 V (at least 2.88, at most 3.12) at sf

clockloss_slow_low_rc
~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml clockloss --corner slow_low_rc ``

.. code-block:: text

   trip_first=5.6519e-06, vout_before_v=2.9911, ready_fall_low=1.2295e-05, vout_parked_low_v=1.5823, trip_again_low=3.672e-05, vout_after_low_v=2.9917, ready_fall_high=4.8346e-05, vout_parked_high_v=1.5823, trip_again_high=7.277e-05, vout_after_high_v=2.9912, startup_us=4.6519, ready_clear_low_us=0.29528, ready_clear_high_us=0.29565, junction_other_v=0.11379, junction_switches_v=0.15306, junction_park_v=0.15306, junction_stage1_v=0.11047, junction_stage2_v=0.15306, junction_clockgen_v=0.11379, junction_drivers_v=0.0026535, junction_divider_v=0.042151, junction_comparator_v=0.10799, junction_monitor_v=0.093011, restart_low_us=4.7203, restart_high_us=4.7199, restart_us=4.7203, vout_after_v=2.9912
   clockloss_junction, met on the schematic: 0.1137921 V (at most 0.3) at slow_low_rc
   clockloss_restart, met on the schematic: 4.72028 us (at most 15) at slow_low_rc
   clockloss_regulated, met on the schematic: 2.991211 V (at least 2.88, at most 3.12) at slow_low_rc

core_fast_cold
~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra_core.toml core --corner fast_cold ``

.. code-block:: text

   vout_open_v=4.15
   core_headroom, met: 4.149993 V (at least 3.12) at fast_cold

core_fast_high_rc
~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra_core.toml core --corner fast_high_rc ``

.. code-block:: text

   vout_open_v=4.0428
   core_headroom, met: 4.04276 V (at least 3.12) at fast_high_rc

core_fast_low_supply
~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra_core.toml core --corner fast_low_supply ``

.. code-block:: text

   vout_open_v=3.3296
   core_headroom, met: 3.329565 V (at least 3.12) at fast_low_supply

core_fs
~~~~~~~

``signoff sim signoff/crossings/kavra_core.toml core --corner fs ``

.. code-block:: text

   vout_open_v=3.806
   core_headroom, met: 3.805974 V (at least 3.12) at fs

core_sf
~~~~~~~

``signoff sim signoff/crossings/kavra_core.toml core --corner sf ``

.. code-block:: text

   vout_open_v=3.8507
   core_headroom, met: 3.850728 V (at least 3.12) at sf

core_slow
~~~~~~~~~

``signoff sim signoff/crossings/kavra_core.toml core --corner slow ``

.. code-block:: text

   vout_open_v=3.6122
   core_headroom, met: 3.612247 V (at least 3.12) at slow

core_slow_low_rc
~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra_core.toml core --corner slow_low_rc ``

.. code-block:: text

   vout_open_v=3.4682
   core_headroom, met: 3.46823 V (at least 3.12) at slow_low_rc

reenable_fast_cold
~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml reenable --corner fast_cold ``

.. code-block:: text

   false_trips=0, missed_trips=0, wrong_decisions=0, en_rise=1.0006e-06, trip_rise=2.1558e-06, ready_us=1.1552
   reenable_decision, met on the schematic: 0 decisions (at most 0) at fast_cold

reenable_fast_high_rc
~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml reenable --corner fast_high_rc ``

.. code-block:: text

   false_trips=0, missed_trips=0, wrong_decisions=0, en_rise=1.0006e-06, trip_rise=3.0038e-06, ready_us=2.0032
   reenable_decision, met on the schematic: 0 decisions (at most 0) at fast_high_rc

reenable_fast_low_supply
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml reenable --corner fast_low_supply ``

.. code-block:: text

   false_trips=0, missed_trips=0, wrong_decisions=0, en_rise=1.0006e-06, trip_rise=2.2029e-06, ready_us=1.2024
   reenable_decision, met on the schematic: 0 decisions (at most 0) at fast_low_supply

reenable_fs
~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml reenable --corner fs ``

.. code-block:: text

   false_trips=0, missed_trips=0, wrong_decisions=0, en_rise=1.0005e-06, trip_rise=2.7465e-06, ready_us=1.7459
   reenable_decision, met on the schematic: 0 decisions (at most 0) at fs

reenable_poly_fast_cold
~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kavra.toml reenable --corner fast --at temp=-40``

.. code-block:: text

   false_trips=0, missed_trips=0, wrong_decisions=0, en_rise=1.0006e-06, trip_rise=2.3464e-06, ready_us=1.3458
   reenable_decision, met on the schematic: 0 decisions (at most 0) at fast temp=-40.0

reenable_poly_fast_hot
~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kavra.toml reenable --corner fast ``

.. code-block:: text

   false_trips=0, missed_trips=0, wrong_decisions=0, en_rise=1.0006e-06, trip_rise=1.9633e-06, ready_us=0.96272
   reenable_decision, met on the schematic: 0 decisions (at most 0) at fast

reenable_poly_slow_cold
~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kavra.toml reenable --corner slow ``

.. code-block:: text

   false_trips=0, missed_trips=0, wrong_decisions=0, en_rise=1.0005e-06, trip_rise=3.7131e-06, ready_us=2.7125
   reenable_decision, met on the schematic: 0 decisions (at most 0) at slow

reenable_sf
~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml reenable --corner sf ``

.. code-block:: text

   false_trips=0, missed_trips=0, wrong_decisions=0, en_rise=1.0006e-06, trip_rise=2.4326e-06, ready_us=1.4321
   reenable_decision, met on the schematic: 0 decisions (at most 0) at sf

reenable_slow
~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml reenable --corner slow ``

.. code-block:: text

   false_trips=0, missed_trips=0, wrong_decisions=0, en_rise=1.0005e-06, trip_rise=3.2953e-06, ready_us=2.2948
   reenable_decision, met on the schematic: 0 decisions (at most 0) at slow

reenable_slow_low_rc
~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml reenable --corner slow_low_rc ``

.. code-block:: text

   false_trips=0, missed_trips=0, wrong_decisions=0, en_rise=1.0005e-06, trip_rise=2.3488e-06, ready_us=1.3483
   reenable_decision, met on the schematic: 0 decisions (at most 0) at slow_low_rc

regulate_fast_cold
~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml regulate --corner fast_cold ``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=3.4125e-06, vout_first_trip_v=3.0445, vout_avg_v=3.0147, vout_max=3.0445, vout_min=2.9831, charge_start=1.7191, charge_end=3.1283, tail_avg=5.1005e-06, en_rise_again=2.4001e-05, trip_again=2.6412e-05, vout_retrip_v=3.0445, startup_rest_us=2.412, startup_reenable_us=2.4119, startup_us=2.412, ripple_mv=61.384, supply_ua=28.183, tail_ua=5.1005
   vout_avg, met on the schematic: 3.014739 V (at least 2.88, at most 3.12) at fast_cold
   vout_avg_typical, met on the schematic: 3.014739 V (at least 2.88, at most 3.12) at fast_cold
   ripple, met on the schematic: 61.384 mV (at most 150) at fast_cold
   ripple_stretch, met on the schematic: 61.384 mV (at most 80) at fast_cold
   startup, met on the schematic: 2.41202 us (at most 15) at fast_cold
   startup_stretch, met on the schematic: 2.41202 us (at most 8) at fast_cold
   supply_current, met on the schematic: 28.1827 uA (at most 50) at fast_cold

regulate_fast_high_rc
~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml regulate --corner fast_high_rc ``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=3.9968e-06, vout_first_trip_v=3.0159, vout_avg_v=3.032, vout_max=3.0658, vout_min=2.9983, charge_start=2.4373, charge_end=4.5323, tail_avg=4.8995e-06, en_rise_again=2.4001e-05, trip_again=2.6997e-05, vout_retrip_v=3.0158, startup_rest_us=2.9962, startup_reenable_us=2.9964, startup_us=2.9964, ripple_mv=67.433, supply_ua=41.898, tail_ua=4.8995
   vout_avg, met on the schematic: 3.032046 V (at least 2.88, at most 3.12) at fast_high_rc
   vout_avg_typical, met on the schematic: 3.032046 V (at least 2.88, at most 3.12) at fast_high_rc
   ripple, met on the schematic: 67.433 mV (at most 150) at fast_high_rc
   ripple_stretch, met on the schematic: 67.433 mV (at most 80) at fast_high_rc
   startup, met on the schematic: 2.99638 us (at most 15) at fast_high_rc
   startup_stretch, met on the schematic: 2.99638 us (at most 8) at fast_high_rc
   supply_current, met on the schematic: 41.89822 uA (at most 50) at fast_high_rc

regulate_fast_low_supply
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml regulate --corner fast_low_supply ``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=4.4811e-06, vout_first_trip_v=3.0088, vout_avg_v=2.9958, vout_max=3.0189, vout_min=2.9746, charge_start=2.2062, charge_end=4.1081, tail_avg=4.3729e-06, en_rise_again=2.4001e-05, trip_again=2.7481e-05, vout_retrip_v=3.0092, startup_rest_us=3.4806, startup_reenable_us=3.48, startup_us=3.4806, ripple_mv=44.266, supply_ua=38.039, tail_ua=4.3729
   vout_avg, met on the schematic: 2.995807 V (at least 2.88, at most 3.12) at fast_low_supply
   vout_avg_typical, met on the schematic: 2.995807 V (at least 2.88, at most 3.12) at fast_low_supply
   ripple, met on the schematic: 44.266 mV (at most 150) at fast_low_supply
   ripple_stretch, met on the schematic: 44.266 mV (at most 80) at fast_low_supply
   startup, met on the schematic: 3.480588 us (at most 15) at fast_low_supply
   startup_stretch, met on the schematic: 3.480588 us (at most 8) at fast_low_supply
   supply_current, met on the schematic: 38.0386 uA (at most 50) at fast_low_supply

regulate_fs
~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml regulate --corner fs ``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=4.2243e-06, vout_first_trip_v=3.038, vout_avg_v=3.025, vout_max=3.0506, vout_min=2.9977, charge_start=1.8728, charge_end=3.2298, tail_avg=4.1931e-06, en_rise_again=2.4001e-05, trip_again=2.7224e-05, vout_retrip_v=3.0381, startup_rest_us=3.2238, startup_reenable_us=3.2237, startup_us=3.2238, ripple_mv=52.847, supply_ua=27.141, tail_ua=4.1931
   vout_avg, met on the schematic: 3.02503 V (at least 2.88, at most 3.12) at fs
   vout_avg_typical, met on the schematic: 3.02503 V (at least 2.88, at most 3.12) at fs
   ripple, met on the schematic: 52.847 mV (at most 150) at fs
   ripple_stretch, met on the schematic: 52.847 mV (at most 80) at fs
   startup, met on the schematic: 3.223819 us (at most 15) at fs
   startup_stretch, met on the schematic: 3.223819 us (at most 8) at fs
   supply_current, met on the schematic: 27.14144 uA (at most 50) at fs

regulate_poly_fast_cold
~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kavra.toml regulate --corner fast --at temp=-40``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=3.5623e-06, vout_first_trip_v=3.0551, vout_avg_v=3.0162, vout_max=3.0551, vout_min=2.9838, charge_start=1.7662, charge_end=3.0898, tail_avg=4.4327e-06, en_rise_again=2.4001e-05, trip_again=2.6562e-05, vout_retrip_v=3.0553, startup_rest_us=2.5618, startup_reenable_us=2.5618, startup_us=2.5618, ripple_mv=71.246, supply_ua=26.471, tail_ua=4.4327
   vout_avg, met on the schematic: 3.016191 V (at least 2.88, at most 3.12) at fast temp=-40.0
   vout_avg_typical, met on the schematic: 3.016191 V (at least 2.88, at most 3.12) at fast temp=-40.0
   ripple, met on the schematic: 71.246 mV (at most 150) at fast temp=-40.0
   ripple_stretch, met on the schematic: 71.246 mV (at most 80) at fast temp=-40.0
   startup, met on the schematic: 2.561813 us (at most 15) at fast temp=-40.0
   startup_stretch, met on the schematic: 2.561813 us (at most 8) at fast temp=-40.0
   supply_current, met on the schematic: 26.47146 uA (at most 50) at fast temp=-40.0

regulate_poly_fast_hot
~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kavra.toml regulate --corner fast ``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=3.0181e-06, vout_first_trip_v=3.0343, vout_avg_v=3.02, vout_max=3.053, vout_min=2.9865, charge_start=1.8524, charge_end=4.2109, tail_avg=7.6685e-06, en_rise_again=2.4001e-05, trip_again=2.6018e-05, vout_retrip_v=3.0347, startup_rest_us=2.0176, startup_reenable_us=2.0174, startup_us=2.0176, ripple_mv=66.488, supply_ua=47.169, tail_ua=7.6685
   vout_avg, met on the schematic: 3.019958 V (at least 2.88, at most 3.12) at fast
   vout_avg_typical, met on the schematic: 3.019958 V (at least 2.88, at most 3.12) at fast
   ripple, met on the schematic: 66.488 mV (at most 150) at fast
   ripple_stretch, met on the schematic: 66.488 mV (at most 80) at fast
   startup, met on the schematic: 2.017561 us (at most 15) at fast
   startup_stretch, met on the schematic: 2.017561 us (at most 8) at fast
   supply_current, met on the schematic: 47.1689 uA (at most 50) at fast

regulate_poly_slow_cold
~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kavra.toml regulate --corner slow ``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=6.5207e-06, vout_first_trip_v=3.0309, vout_avg_v=3.0055, vout_max=3.0311, vout_min=2.9763, charge_start=2.5209, charge_end=3.6474, tail_avg=1.8469e-06, en_rise_again=2.4001e-05, trip_again=2.951e-05, vout_retrip_v=3.0336, startup_rest_us=5.5202, startup_reenable_us=5.5091, startup_us=5.5202, ripple_mv=54.802, supply_ua=22.53, tail_ua=1.8469
   vout_avg, met on the schematic: 3.005484 V (at least 2.88, at most 3.12) at slow
   vout_avg_typical, met on the schematic: 3.005484 V (at least 2.88, at most 3.12) at slow
   ripple, met on the schematic: 54.802 mV (at most 150) at slow
   ripple_stretch, met on the schematic: 54.802 mV (at most 80) at slow
   startup, met on the schematic: 5.52019 us (at most 15) at slow
   startup_stretch, met on the schematic: 5.52019 us (at most 8) at slow
   supply_current, met on the schematic: 22.5299 uA (at most 50) at slow

regulate_sf
~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml regulate --corner sf ``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=4.007e-06, vout_first_trip_v=3.0391, vout_avg_v=3.0072, vout_max=3.0403, vout_min=2.9795, charge_start=1.9476, charge_end=3.1898, tail_avg=3.716e-06, en_rise_again=2.4001e-05, trip_again=2.7006e-05, vout_retrip_v=3.0387, startup_rest_us=3.0064, startup_reenable_us=3.0056, startup_us=3.0064, ripple_mv=60.785, supply_ua=24.846, tail_ua=3.716
   vout_avg, met on the schematic: 3.007218 V (at least 2.88, at most 3.12) at sf
   vout_avg_typical, met on the schematic: 3.007218 V (at least 2.88, at most 3.12) at sf
   ripple, met on the schematic: 60.785 mV (at most 150) at sf
   ripple_stretch, met on the schematic: 60.785 mV (at most 80) at sf
   startup, met on the schematic: 3.006437 us (at most 15) at sf
   startup_stretch, met on the schematic: 3.006437 us (at most 8) at sf
   supply_current, met on the schematic: 24.84552 uA (at most 50) at sf

regulate_slow_low_rc
~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/kavra.toml regulate --corner slow_low_rc ``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=5.6513e-06, vout_first_trip_v=3.0034, vout_avg_v=2.9927, vout_max=3.0221, vout_min=2.9689, charge_start=2.2842, charge_end=3.6031, tail_avg=2.8195e-06, en_rise_again=2.4001e-05, trip_again=2.8655e-05, vout_retrip_v=3.0071, startup_rest_us=4.6508, startup_reenable_us=4.6541, startup_us=4.6541, ripple_mv=53.217, supply_ua=26.378, tail_ua=2.8195
   vout_avg, met on the schematic: 2.992714 V (at least 2.88, at most 3.12) at slow_low_rc
   vout_avg_typical, met on the schematic: 2.992714 V (at least 2.88, at most 3.12) at slow_low_rc
   ripple, met on the schematic: 53.217 mV (at most 150) at slow_low_rc
   ripple_stretch, met on the schematic: 53.217 mV (at most 80) at slow_low_rc
   startup, met on the schematic: 4.65412 us (at most 15) at slow_low_rc
   startup_stretch, met on the schematic: 4.65412 us (at most 8) at slow_low_rc
   supply_current, met on the schematic: 26.37806 uA (at most 50) at slow_low_rc

stress_poly_fast_cold
~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kavra.toml stress --corner fast --at temp=-40``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=3.3303e-06, vout_avg_v=3.0245, vout_peak_v=3.048, en_fall=2.1001e-05, en_rise_again=8.1001e-05, trip_again=8.333e-05, startup_first=0.84387, startup_again=0.84165, regulation_first=0.4821, regulation_again=0.47374, switches_parked_v=0.12106, startup_us=2.3298, pair_max_v=2.0534, junction_forward_v=0.84387, junction_switches_v=0.84387, junction_other_v=0.072871, switches_startup_v=0.84387, switches_regulation_v=0.4821, pair_clockgen_v=2.0534, pair_drivers_v=2.0528, pair_stage1_v=1.056, pair_stage2_v=1.0498, pair_park_v=1.9971, pair_divider_v=1.9913, pair_comparator_v=2.0069, pair_monitor_v=2.0108, junction_clockgen_v=0.066992, junction_drivers_v=0.072848, junction_stage1_v=0.84387 and 5 more
   overstress_peak, met on the schematic: 3.048 V (at most 3.4) at fast temp=-40.0
   overstress_pair, met on the schematic: 2.053431 V (at most 2.1) at fast temp=-40.0
   overstress_junction, missed on the schematic: 0.8438738 V (at most 0.3) at fast temp=-40.0
   stress_startup, met on the schematic: 2.329759 us (at most 15) at fast temp=-40.0
   stress_vout_avg, met on the schematic: 3.024524 V (at least 2.88, at most 3.12) at fast temp=-40.0
   stress_junction_other, met on the schematic: 0.0728709 V (at most 0.3) at fast temp=-40.0
   stress_junction_parked, met on the schematic: 0.1210615 V (at most 0.3) at fast temp=-40.0

stress_poly_fast_hot
~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/kavra.toml stress --corner fast --at temp=105``

.. code-block:: text

   en_rise=1.0005e-06, trip_first=2.856e-06, vout_avg_v=3.024, vout_peak_v=3.0617, en_fall=2.1001e-05, en_rise_again=8.1001e-05, trip_again=8.2856e-05, startup_first=0.64029, startup_again=0.64029, regulation_first=0.41003, regulation_again=0.4081, switches_parked_v=0.098149, startup_us=1.8555, pair_max_v=2.0526, junction_forward_v=0.64029, junction_switches_v=0.64029, junction_other_v=0.11528, switches_startup_v=0.64029, switches_regulation_v=0.41003, pair_clockgen_v=2.0413, pair_drivers_v=2.0526, pair_stage1_v=0.92805, pair_stage2_v=0.88748, pair_park_v=1.9869, pair_divider_v=1.99, pair_comparator_v=2.0047, pair_monitor_v=2.0173, junction_clockgen_v=0.061326, junction_drivers_v=0.072596, junction_stage1_v=0.59879 and 5 more
   overstress_peak, met on the schematic: 3.061652 V (at most 3.4) at fast temp=105.0
   overstress_pair, met on the schematic: 2.052596 V (at most 2.1) at fast temp=105.0
   overstress_junction, missed on the schematic: 0.640294 V (at most 0.3) at fast temp=105.0
   stress_startup, met on the schematic: 1.855465 us (at most 15) at fast temp=105.0
   stress_vout_avg, met on the schematic: 3.023991 V (at least 2.88, at most 3.12) at fast temp=105.0
   stress_junction_other, met on the schematic: 0.1152789 V (at most 0.3) at fast temp=105.0
   stress_junction_parked, met on the schematic: 0.09814868 V (at most 0.3) at fast temp=105.0

Misses
------

* stress_poly_fast_cold: overstress_junction, missed on the schematic: 0.8438738 V (at most 0.3) at fast temp=-40.0
* stress_poly_fast_hot: overstress_junction, missed on the schematic: 0.640294 V (at most 0.3) at fast temp=105.0
