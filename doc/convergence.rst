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
     - 0.075304
     - -0.0002361
   * - junction_comparator_v
     - 0.20743
     - 0.20626
     - -0.001172
   * - junction_divider_v
     - 0.033887
     - 0.033371
     - -0.0005164
   * - junction_drivers_v
     - 0.0019308
     - 0.0019293
     - -1.467e-06
   * - junction_monitor_v
     - 0.1227
     - 0.12325
     - +0.0005552
   * - junction_other_v
     - 0.20743
     - 0.20626
     - -0.001172
   * - junction_park_v
     - 0.13388
     - 0.13387
     - -1.39e-05
   * - junction_stage1_v
     - 0.12629
     - 0.12567
     - -0.0006183
   * - junction_stage2_v
     - 0.13388
     - 0.13387
     - -1.39e-05
   * - junction_switches_v
     - 0.13388
     - 0.13387
     - -1.39e-05
   * - ready_clear_high_us
     - 0.21248
     - 0.21243
     - -5e-05
   * - ready_clear_low_us
     - 0.21188
     - 0.21189
     - +1e-05
   * - ready_fall_high
     - 4.8262e-05
     - 4.8262e-05
     - -5e-11
   * - ready_fall_low
     - 1.2212e-05
     - 1.2212e-05
     - +1e-11
   * - restart_high_us
     - 2.5653
     - 2.5656
     - +0.00028
   * - restart_low_us
     - 2.5654
     - 2.5657
     - +0.00028
   * - restart_us
     - 2.5654
     - 2.5657
     - +0.00028
   * - startup_us
     - 2.5655
     - 2.5658
     - +0.000281
   * - trip_again_high
     - 7.0615e-05
     - 7.0616e-05
     - +2.8e-10
   * - trip_again_low
     - 3.4565e-05
     - 3.4566e-05
     - +2.8e-10
   * - trip_first
     - 3.5655e-06
     - 3.5658e-06
     - +2.81e-10
   * - vout_after_high_v
     - 3.0143
     - 3.0143
     - +1.4e-05
   * - vout_after_low_v
     - 3.0141
     - 3.0145
     - +0.000409
   * - vout_after_v
     - 3.0143
     - 3.0145
     - +0.0002
   * - vout_before_v
     - 3.0149
     - 3.0149
     - -1.5e-05
   * - vout_parked_high_v
     - 1.9605
     - 1.9605
     - +0
   * - vout_parked_low_v
     - 1.9605
     - 1.9605
     - +0
   * - CPU
     - 878 s
     - 2049 s
     - 
   * - signoff exit
     - 0
     - 0
     - 

Every voltage agrees within 5 mV at the quarter step.

0.5 ns: row clockloss_junction, met on the schematic: 0.2074296 V (at most 0.3) at fast temp=-40.0

0.5 ns: row clockloss_restart, met on the schematic: 2.56545 us (at most 15) at fast temp=-40.0

0.5 ns: row clockloss_regulated, met on the schematic: 3.014312 V (at least 2.88, at most 3.12) at fast temp=-40.0

0.125 ns: row clockloss_junction, met on the schematic: 0.2062577 V (at most 0.3) at fast temp=-40.0

0.125 ns: row clockloss_restart, met on the schematic: 2.56573 us (at most 15) at fast temp=-40.0

0.125 ns: row clockloss_regulated, met on the schematic: 3.014512 V (at least 2.88, at most 3.12) at fast temp=-40.0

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
   * - junction_clockgen_v
     - 0.083252
     - 0.076829
     - -0.006423
   * - junction_comparator_v
     - 0.20754
     - 0.20749
     - -5.482e-05
   * - junction_divider_v
     - 0.033564
     - 0.033524
     - -3.954e-05
   * - junction_drivers_v
     - 0.078077
     - 0.077593
     - -0.0004841
   * - junction_forward_v
     - 0.84757
     - 0.84882
     - +0.001249
   * - junction_monitor_v
     - 0.032487
     - 0.025046
     - -0.00744
   * - junction_other_v
     - 0.20754
     - 0.20749
     - -5.482e-05
   * - junction_park_v
     - 0.84757
     - 0.84882
     - +0.001249
   * - junction_stage1_v
     - 0.84757
     - 0.84882
     - +0.001249
   * - junction_stage2_v
     - 0.78859
     - 0.79059
     - +0.002004
   * - junction_switches_v
     - 0.84757
     - 0.84882
     - +0.001249
   * - pair_clockgen_v
     - 2.0633
     - 2.0568
     - -0.006423
   * - pair_comparator_v
     - 2.066
     - 2.0661
     - +0.0001524
   * - pair_divider_v
     - 1.9941
     - 1.9942
     - +9.298e-05
   * - pair_drivers_v
     - 2.0581
     - 2.0576
     - -0.0004841
   * - pair_max_v
     - 2.066
     - 2.0661
     - +0.0001524
   * - pair_monitor_v
     - 2.0125
     - 2.0066
     - -0.005845
   * - pair_park_v
     - 2.0045
     - 2.004
     - -0.0005039
   * - pair_stage1_v
     - 1.0556
     - 1.0559
     - +0.0002402
   * - pair_stage2_v
     - 1.0525
     - 1.0526
     - +0.0001029
   * - startup_us
     - 2.3272
     - 2.3275
     - +0.000255
   * - trip_first
     - 3.3277e-06
     - 3.328e-06
     - +2.55e-10
   * - CPU
     - 1211 s
     - 2230 s
     - 
   * - signoff exit
     - 1
     - 1
     - 

Voltages that moved by more than 5 mV at the quarter step, so that their figure at 0.5 ns does not stand: junction_clockgen_v (-6.4 mV), junction_monitor_v (-7.4 mV), pair_clockgen_v (-6.4 mV), pair_monitor_v (-5.8 mV).

0.5 ns: row overstress_peak, met on the schematic: 3.049189 V (at most 3.4) at fast temp=-40.0

0.5 ns: row overstress_pair, met on the schematic: 2.065967 V (at most 2.1) at fast temp=-40.0

0.5 ns: row overstress_junction, missed on the schematic: 0.8475732 V (at most 0.3) at fast temp=-40.0

0.5 ns: row stress_startup, met on the schematic: 2.327222 us (at most 15) at fast temp=-40.0

0.5 ns: row stress_vout_avg, met on the schematic: 3.023207 V (at least 2.88, at most 3.12) at fast temp=-40.0

0.5 ns: row stress_junction_other, met on the schematic: 0.207543 V (at most 0.3) at fast temp=-40.0

0.5 ns: row stress_junction_parked, met on the schematic: 0.1799608 V (at most 0.3) at fast temp=-40.0

0.125 ns: row overstress_peak, not measured: 1 of 1 runs gave no value: at fast temp=-40.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.1e-05, timestep = 1.5625e-22: trouble with node "vss#branch", tran simulation(s) aborted and 1 more; see /work/main/build/convergence/runs/stress_quarter/spec/stress/fast_temp_-40.0/run.log

0.125 ns: row overstress_pair, not measured: 1 of 1 runs gave no value: at fast temp=-40.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.1e-05, timestep = 1.5625e-22: trouble with node "vss#branch", tran simulation(s) aborted and 1 more; see /work/main/build/convergence/runs/stress_quarter/spec/stress/fast_temp_-40.0/run.log

0.125 ns: row overstress_junction, not measured: 1 of 1 runs gave no value: at fast temp=-40.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.1e-05, timestep = 1.5625e-22: trouble with node "vss#branch", tran simulation(s) aborted and 1 more; see /work/main/build/convergence/runs/stress_quarter/spec/stress/fast_temp_-40.0/run.log

0.125 ns: row stress_startup, not measured: 1 of 1 runs gave no value: at fast temp=-40.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.1e-05, timestep = 1.5625e-22: trouble with node "vss#branch", tran simulation(s) aborted and 1 more; see /work/main/build/convergence/runs/stress_quarter/spec/stress/fast_temp_-40.0/run.log

0.125 ns: row stress_vout_avg, not measured: 1 of 1 runs gave no value: at fast temp=-40.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.1e-05, timestep = 1.5625e-22: trouble with node "vss#branch", tran simulation(s) aborted and 1 more; see /work/main/build/convergence/runs/stress_quarter/spec/stress/fast_temp_-40.0/run.log

0.125 ns: row stress_junction_other, not measured: 1 of 1 runs gave no value: at fast temp=-40.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.1e-05, timestep = 1.5625e-22: trouble with node "vss#branch", tran simulation(s) aborted and 1 more; see /work/main/build/convergence/runs/stress_quarter/spec/stress/fast_temp_-40.0/run.log

0.125 ns: row stress_junction_parked, not measured: 1 of 1 runs gave no value: at fast temp=-40.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.1e-05, timestep = 1.5625e-22: trouble with node "vss#branch", tran simulation(s) aborted and 1 more; see /work/main/build/convergence/runs/stress_quarter/spec/stress/fast_temp_-40.0/run.log

Misses
------

* stress: en_rise_again printed by one run only
* stress: switches_parked_v printed by one run only
* stress: switches_regulation_v printed by one run only
* stress: switches_startup_v printed by one run only
* stress: trip_again printed by one run only
