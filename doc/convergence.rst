Convergence of the long testbenches
===================================

This file is written by ``make convergence`` (tools/convergence.sh and
tools/convergence_report.py) and is not edited by hand. The whole-circuit
testbenches that judge maxima over a long run use the gear method. Each ran at
fast and -40 C as committed and on a copy whose time step and largest step
are a quarter of it, both with ``signoff sim signoff/kavra.toml BENCH --corner
fast --at temp=-40``. Drawn cells are simulated as extracted, the rest as
schematic. CPU is the user and system time of signoff and the ngspice run
that it started.

clockloss
---------

.. list-table:: clockloss, fast, -40 C
   :header-rows: 1

   * - Figure
     - 0.5 ns
     - 0.125 ns
     - difference
   * - junction_clockgen_v
     - 0.07554
     - 0.075296
     - -0.0002443
   * - junction_comparator_v
     - 0.06794
     - 0.075886
     - +0.007947
   * - junction_divider_v
     - 0.036274
     - 0.0359
     - -0.000374
   * - junction_drivers_v
     - 0.0019399
     - 0.0019389
     - -1.011e-06
   * - junction_monitor_v
     - 0.12269
     - 0.12325
     - +0.0005563
   * - junction_other_v
     - 0.12269
     - 0.12325
     - +0.0005563
   * - junction_park_v
     - 0.15453
     - 0.15505
     - +0.0005134
   * - junction_stage1_v
     - 0.15453
     - 0.15505
     - +0.0005134
   * - junction_stage2_v
     - 0.13489
     - 0.13487
     - -2.311e-05
   * - junction_switches_v
     - 0.15453
     - 0.15505
     - +0.0005134
   * - ready_clear_high_us
     - 0.2108
     - 0.21079
     - -1e-05
   * - ready_clear_low_us
     - 0.21022
     - 0.21024
     - +2e-05
   * - ready_fall_high
     - 4.8261e-05
     - 4.8261e-05
     - -1e-11
   * - ready_fall_low
     - 1.221e-05
     - 1.221e-05
     - +2e-11
   * - restart_high_us
     - 2.4123
     - 2.4126
     - +0.00024
   * - restart_low_us
     - 2.4122
     - 2.4124
     - +0.00024
   * - restart_us
     - 2.4123
     - 2.4126
     - +0.00024
   * - startup_us
     - 2.4123
     - 2.4125
     - +0.000236
   * - trip_again_high
     - 7.0462e-05
     - 7.0463e-05
     - +2.4e-10
   * - trip_again_low
     - 3.4412e-05
     - 3.4412e-05
     - +2.4e-10
   * - trip_first
     - 3.4123e-06
     - 3.4125e-06
     - +2.36e-10
   * - vout_after_high_v
     - 3.0139
     - 3.0136
     - -0.0003
   * - vout_after_low_v
     - 3.0138
     - 3.0139
     - +4.2e-05
   * - vout_after_v
     - 3.0139
     - 3.0139
     - -6.2e-05
   * - vout_before_v
     - 3.015
     - 3.0148
     - -0.000289
   * - vout_parked_high_v
     - 1.9605
     - 1.9605
     - +0
   * - vout_parked_low_v
     - 1.9605
     - 1.9605
     - +0
   * - CPU
     - 438 s
     - 930 s
     - 
   * - signoff exit
     - 0
     - 0
     - 

Voltages that moved by more than 5 mV at the quarter step, so that their figure at 0.5 ns does not stand: junction_comparator_v (+7.9 mV).

0.5 ns: row clockloss_junction, met on the schematic: 0.1226939 V (at most 0.3) at fast temp=-40.0

0.5 ns: row clockloss_restart, met on the schematic: 2.41232 us (at most 15) at fast temp=-40.0

0.5 ns: row clockloss_regulated, met on the schematic: 3.013937 V (at least 2.88, at most 3.12) at fast temp=-40.0

0.125 ns: row clockloss_junction, met on the schematic: 0.1232503 V (at most 0.3) at fast temp=-40.0

0.125 ns: row clockloss_restart, met on the schematic: 2.41256 us (at most 15) at fast temp=-40.0

0.125 ns: row clockloss_regulated, met on the schematic: 3.013875 V (at least 2.88, at most 3.12) at fast temp=-40.0

stress
------

.. list-table:: stress, fast, -40 C
   :header-rows: 1

   * - Figure
     - 0.5 ns
     - 0.125 ns
     - difference
   * - en_fall
     - 2.1001e-05
     - 2.1001e-05
     - +0
   * - en_rise
     - 1.0005e-06
     - 1.0005e-06
     - +0
   * - en_rise_again
     - 8.1001e-05
     - 8.1001e-05
     - +0
   * - junction_clockgen_v
     - 0.07713
     - 0.077143
     - +1.262e-05
   * - junction_comparator_v
     - 0.036937
     - 0.037127
     - +0.0001906
   * - junction_divider_v
     - 0.036314
     - 0.036537
     - +0.0002233
   * - junction_drivers_v
     - 0.077543
     - 0.077972
     - +0.0004298
   * - junction_forward_v
     - 0.84761
     - 0.84781
     - +0.0002012
   * - junction_monitor_v
     - 0.032528
     - 0.032829
     - +0.0003009
   * - junction_other_v
     - 0.078518
     - 0.078282
     - -0.0002353
   * - junction_park_v
     - 0.84761
     - 0.84781
     - +0.0002012
   * - junction_stage1_v
     - 0.84761
     - 0.84781
     - +0.0002012
   * - junction_stage2_v
     - 0.78847
     - 0.78888
     - +0.0004136
   * - junction_switches_v
     - 0.84761
     - 0.84781
     - +0.0002012
   * - pair_clockgen_v
     - 2.0571
     - 2.0571
     - +1.262e-05
   * - pair_comparator_v
     - 2.0102
     - 2.0104
     - +0.0001794
   * - pair_divider_v
     - 1.9956
     - 1.996
     - +0.0004261
   * - pair_drivers_v
     - 2.0575
     - 2.058
     - +0.0004298
   * - pair_max_v
     - 2.0575
     - 2.058
     - +0.0004298
   * - pair_monitor_v
     - 2.0125
     - 2.0128
     - +0.0003009
   * - pair_park_v
     - 1.998
     - 1.998
     - -2.682e-05
   * - pair_stage1_v
     - 1.0556
     - 1.0559
     - +0.0003364
   * - pair_stage2_v
     - 1.0526
     - 1.0526
     - -6.114e-05
   * - startup_us
     - 2.1733
     - 2.1735
     - +0.000259
   * - switches_parked_v
     - 0.12641
     - 0.12635
     - -5.98e-05
   * - switches_regulation_v
     - 0.48964
     - 0.48947
     - -0.00017
   * - switches_startup_v
     - 0.84761
     - 0.84781
     - +0.0002011
   * - trip_again
     - 8.3174e-05
     - 8.3174e-05
     - +2.5e-10
   * - trip_first
     - 3.1738e-06
     - 3.174e-06
     - +2.59e-10
   * - CPU
     - 599 s
     - 1132 s
     - 
   * - signoff exit
     - 1
     - 1
     - 

Every voltage agrees within 5 mV at the quarter step.

0.5 ns: row overstress_peak, met on the schematic: 3.047375 V (at most 3.4) at fast temp=-40.0

0.5 ns: row overstress_pair, met on the schematic: 2.057543 V (at most 2.1) at fast temp=-40.0

0.5 ns: row overstress_junction, missed on the schematic: 0.8476088 V (at most 0.3) at fast temp=-40.0

0.5 ns: row stress_startup, met on the schematic: 2.173258 us (at most 15) at fast temp=-40.0

0.5 ns: row stress_vout_avg, met on the schematic: 3.023899 V (at least 2.88, at most 3.12) at fast temp=-40.0

0.5 ns: row stress_junction_other, met on the schematic: 0.07851753 V (at most 0.3) at fast temp=-40.0

0.5 ns: row stress_junction_parked, met on the schematic: 0.1264069 V (at most 0.3) at fast temp=-40.0

0.125 ns: row overstress_peak, met on the schematic: 3.047309 V (at most 3.4) at fast temp=-40.0

0.125 ns: row overstress_pair, met on the schematic: 2.057972 V (at most 2.1) at fast temp=-40.0

0.125 ns: row overstress_junction, missed on the schematic: 0.8478099 V (at most 0.3) at fast temp=-40.0

0.125 ns: row stress_startup, met on the schematic: 2.173517 us (at most 15) at fast temp=-40.0

0.125 ns: row stress_vout_avg, met on the schematic: 3.023486 V (at least 2.88, at most 3.12) at fast temp=-40.0

0.125 ns: row stress_junction_other, met on the schematic: 0.0782822 V (at most 0.3) at fast temp=-40.0

0.125 ns: row stress_junction_parked, met on the schematic: 0.1263471 V (at most 0.3) at fast temp=-40.0

Misses
------

Every run printed its figures.
