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
     - 0.062585
     - 0.062979
     - +0.0003938
   * - junction_comparator_v
     - 0.098711
     - 0.07737
     - -0.02134
   * - junction_divider_v
     - 0.089317
     - 0.04437
     - -0.04495
   * - junction_drivers_v
     - 0.0019431
     - 0.001939
     - -4.159e-06
   * - junction_monitor_v
     - 0.10161
     - 0.10181
     - +0.0001981
   * - junction_other_v
     - 0.10161
     - 0.10181
     - +0.0001981
   * - junction_park_v
     - 0.15276
     - 0.15501
     - +0.002251
   * - junction_stage1_v
     - 0.15276
     - 0.15501
     - +0.002251
   * - junction_stage2_v
     - 0.13478
     - 0.13487
     - +9.331e-05
   * - junction_switches_v
     - 0.15276
     - 0.15501
     - +0.002251
   * - ready_clear_high_us
     - 0.21016
     - 0.21099
     - +0.00083
   * - ready_clear_low_us
     - 0.21007
     - 0.21023
     - +0.00016
   * - ready_fall_high
     - 4.826e-05
     - 4.8261e-05
     - +8.3e-10
   * - ready_fall_low
     - 1.221e-05
     - 1.221e-05
     - +1.6e-10
   * - restart_high_us
     - 2.4115
     - 2.4126
     - +0.00104
   * - restart_low_us
     - 2.4115
     - 2.4124
     - +0.00093
   * - restart_us
     - 2.4115
     - 2.4126
     - +0.00104
   * - startup_us
     - 2.4115
     - 2.4125
     - +0.000958
   * - trip_again_high
     - 7.0462e-05
     - 7.0463e-05
     - +1.04e-09
   * - trip_again_low
     - 3.4411e-05
     - 3.4412e-05
     - +9.3e-10
   * - trip_first
     - 3.4115e-06
     - 3.4125e-06
     - +9.58e-10
   * - vout_after_high_v
     - 3.0141
     - 3.0137
     - -0.00042
   * - vout_after_low_v
     - 3.0143
     - 3.0139
     - -0.00038
   * - vout_after_v
     - 3.0143
     - 3.0139
     - -0.00038
   * - vout_before_v
     - 3.0145
     - 3.0148
     - +0.000259
   * - vout_parked_high_v
     - 1.9605
     - 1.9605
     - +0
   * - vout_parked_low_v
     - 1.9605
     - 1.9605
     - +0
   * - CPU
     - 326 s
     - 824 s
     - 
   * - signoff exit
     - 0
     - 0
     - 

Voltages that moved by more than 5 mV at the quarter step, so that their figure at 0.5 ns does not stand: junction_comparator_v (-21.3 mV), junction_divider_v (-44.9 mV).

0.5 ns: row clockloss_junction, met on the schematic: 0.101607 V (at most 0.3) at fast temp=-40.0

0.5 ns: row clockloss_restart, met on the schematic: 2.41152 us (at most 15) at fast temp=-40.0

0.5 ns: row clockloss_regulated, met on the schematic: 3.01426 V (at least 2.88, at most 3.12) at fast temp=-40.0

0.125 ns: row clockloss_junction, met on the schematic: 0.1018051 V (at most 0.3) at fast temp=-40.0

0.125 ns: row clockloss_restart, met on the schematic: 2.41256 us (at most 15) at fast temp=-40.0

0.125 ns: row clockloss_regulated, met on the schematic: 3.01388 V (at least 2.88, at most 3.12) at fast temp=-40.0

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
     - 0.066708
     - 0.064084
     - -0.002624
   * - junction_comparator_v
     - 0.033772
     - 0.029488
     - -0.004285
   * - junction_divider_v
     - 0.03471
     - 0.031325
     - -0.003385
   * - junction_drivers_v
     - 0.074394
     - 0.071272
     - -0.003122
   * - junction_forward_v
     - 0.84372
     - 0.84171
     - -0.002005
   * - junction_monitor_v
     - 0.032119
     - 0.032558
     - +0.0004391
   * - junction_other_v
     - 0.075308
     - 0.07411
     - -0.001199
   * - junction_park_v
     - 0.84372
     - 0.84171
     - -0.002005
   * - junction_stage1_v
     - 0.84372
     - 0.84171
     - -0.002005
   * - junction_stage2_v
     - 0.78678
     - 0.78175
     - -0.005023
   * - junction_switches_v
     - 0.84372
     - 0.84171
     - -0.002005
   * - pair_clockgen_v
     - 2.0467
     - 2.0498
     - +0.003139
   * - pair_comparator_v
     - 2.0036
     - 2.0073
     - +0.003698
   * - pair_divider_v
     - 1.9915
     - 1.9925
     - +0.001
   * - pair_drivers_v
     - 2.0544
     - 2.0513
     - -0.003122
   * - pair_max_v
     - 2.0544
     - 2.0513
     - -0.003122
   * - pair_monitor_v
     - 2.0121
     - 2.0126
     - +0.0004391
   * - pair_park_v
     - 2.0082
     - 2.0053
     - -0.002937
   * - pair_stage1_v
     - 1.0537
     - 1.0558
     - +0.002036
   * - pair_stage2_v
     - 1.0495
     - 1.0491
     - -0.0003903
   * - startup_us
     - 2.1724
     - 2.1735
     - +0.001113
   * - switches_parked_v
     - 0.13154
     - 0.12635
     - -0.005193
   * - switches_regulation_v
     - 0.48578
     - 0.48866
     - +0.002882
   * - switches_startup_v
     - 0.84372
     - 0.84171
     - -0.002005
   * - trip_again
     - 8.3173e-05
     - 8.3174e-05
     - +1.09e-09
   * - trip_first
     - 3.1729e-06
     - 3.174e-06
     - +1.113e-09
   * - CPU
     - 396 s
     - 961 s
     - 
   * - signoff exit
     - 1
     - 1
     - 

Voltages that moved by more than 5 mV at the quarter step, so that their figure at 0.5 ns does not stand: junction_stage2_v (-5.0 mV), switches_parked_v (-5.2 mV).

0.5 ns: row overstress_peak, met on the schematic: 3.047112 V (at most 3.4) at fast temp=-40.0

0.5 ns: row overstress_pair, met on the schematic: 2.054394 V (at most 2.1) at fast temp=-40.0

0.5 ns: row overstress_junction, missed on the schematic: 0.8437177 V (at most 0.3) at fast temp=-40.0

0.5 ns: row stress_startup, met on the schematic: 2.172416 us (at most 15) at fast temp=-40.0

0.5 ns: row stress_vout_avg, met on the schematic: 3.02331 V (at least 2.88, at most 3.12) at fast temp=-40.0

0.5 ns: row stress_junction_other, met on the schematic: 0.0753082 V (at most 0.3) at fast temp=-40.0

0.5 ns: row stress_junction_parked, met on the schematic: 0.1315381 V (at most 0.3) at fast temp=-40.0

0.125 ns: row overstress_peak, met on the schematic: 3.047311 V (at most 3.4) at fast temp=-40.0

0.125 ns: row overstress_pair, met on the schematic: 2.051272 V (at most 2.1) at fast temp=-40.0

0.125 ns: row overstress_junction, missed on the schematic: 0.8417123 V (at most 0.3) at fast temp=-40.0

0.125 ns: row stress_startup, met on the schematic: 2.173529 us (at most 15) at fast temp=-40.0

0.125 ns: row stress_vout_avg, met on the schematic: 3.023478 V (at least 2.88, at most 3.12) at fast temp=-40.0

0.125 ns: row stress_junction_other, met on the schematic: 0.07410958 V (at most 0.3) at fast temp=-40.0

0.125 ns: row stress_junction_parked, met on the schematic: 0.1263451 V (at most 0.3) at fast temp=-40.0

Misses
------

Every run printed its figures.
