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
     - 0.075653
     - 0.075434
     - -0.000219
   * - junction_comparator_v
     - 0.20537
     - 0.20539
     - +1.098e-05
   * - junction_divider_v
     - 0.031911
     - 0.032007
     - +9.596e-05
   * - junction_drivers_v
     - 0.034073
     - 0.032886
     - -0.001187
   * - junction_monitor_v
     - 0.12353
     - 0.12456
     - +0.001029
   * - junction_other_v
     - 0.20537
     - 0.20539
     - +1.098e-05
   * - junction_park_v
     - 0.18611
     - 0.18592
     - -0.0001856
   * - junction_stage1_v
     - 0.18611
     - 0.18592
     - -0.0001856
   * - junction_stage2_v
     - 0.16952
     - 0.16954
     - +1.695e-05
   * - junction_switches_v
     - 0.18611
     - 0.18592
     - -0.0001856
   * - ready_clear_high_us
     - 0.21246
     - 0.21245
     - -1e-05
   * - ready_clear_low_us
     - 0.21189
     - 0.21191
     - +2e-05
   * - ready_fall_high
     - 4.8262e-05
     - 4.8262e-05
     - -1e-11
   * - ready_fall_low
     - 1.2212e-05
     - 1.2212e-05
     - +2e-11
   * - restart_high_us
     - 2.5659
     - 2.5662
     - +0.00028
   * - restart_low_us
     - 2.566
     - 2.5663
     - +0.00028
   * - restart_us
     - 2.566
     - 2.5663
     - +0.00028
   * - startup_us
     - 2.5661
     - 2.5664
     - +0.000285
   * - trip_again_high
     - 7.0616e-05
     - 7.0616e-05
     - +2.8e-10
   * - trip_again_low
     - 3.4566e-05
     - 3.4566e-05
     - +2.8e-10
   * - trip_first
     - 3.5661e-06
     - 3.5664e-06
     - +2.85e-10
   * - vout_after_high_v
     - 3.0128
     - 3.013
     - +0.000135
   * - vout_after_low_v
     - 3.0126
     - 3.0128
     - +0.000138
   * - vout_after_v
     - 3.0128
     - 3.013
     - +0.000135
   * - vout_before_v
     - 3.0129
     - 3.0131
     - +0.000141
   * - vout_parked_high_v
     - 1.9684
     - 1.9684
     - +0
   * - vout_parked_low_v
     - 1.9684
     - 1.9684
     - +0
   * - CPU
     - 1478 s
     - 3154 s
     - 
   * - signoff exit
     - 0
     - 0
     - 

Every voltage agrees within 5 mV at the quarter step.

0.5 ns: row clockloss_junction, met on the schematic: 0.2053746 V (at most 0.3) at fast temp=-40.0

0.5 ns: row clockloss_restart, met on the schematic: 2.56601 us (at most 15) at fast temp=-40.0

0.5 ns: row clockloss_regulated, met on the schematic: 3.012817 V (at least 2.88, at most 3.12) at fast temp=-40.0

0.125 ns: row clockloss_junction, met on the schematic: 0.2053856 V (at most 0.3) at fast temp=-40.0

0.125 ns: row clockloss_restart, met on the schematic: 2.56629 us (at most 15) at fast temp=-40.0

0.125 ns: row clockloss_regulated, met on the schematic: 3.012952 V (at least 2.88, at most 3.12) at fast temp=-40.0

levels
------

.. list-table:: levels, fast, -40 C
   :header-rows: 1

   * - Figure
     - 0.5 ns
     - 0.125 ns
     - difference
   * - en_fall
     - 5.8001e-05
     - 5.8001e-05
     - +0
   * - en_rise
     - 1.0005e-06
     - 1.0005e-06
     - +0
   * - en_rise_again
     - 6.3001e-05
     - 6.3001e-05
     - +0
   * - junction_clockgen_v
     - 0.082008
     - 0.0821
     - +9.272e-05
   * - junction_comparator_v
     - 0.20667
     - 0.20734
     - +0.0006658
   * - junction_divider_v
     - 0.087882
     - 0.087737
     - -0.0001448
   * - junction_drivers_v
     - 0.076665
     - 0.076604
     - -6.134e-05
   * - junction_forward_v
     - 0.78977
     - 0.79099
     - +0.001213
   * - junction_monitor_v
     - 0.03276
     - 0.032716
     - -4.396e-05
   * - junction_other_v
     - 0.2211
     - 0.22144
     - +0.0003363
   * - junction_park_v
     - 0.78977
     - 0.79099
     - +0.001213
   * - junction_stage1_v
     - 0.76436
     - 0.7653
     - +0.0009344
   * - junction_stage2_v
     - 0.78977
     - 0.79099
     - +0.001213
   * - junction_switches_v
     - 0.78977
     - 0.79099
     - +0.001213
   * - level_fall
     - 1.0001e-05
     - 1.0001e-05
     - +0
   * - level_rise
     - 2.0001e-05
     - 2.0001e-05
     - +0
   * - pair_clockgen_v
     - 2.062
     - 2.0621
     - +9.272e-05
   * - pair_comparator_v
     - 2.0627
     - 2.0655
     - +0.002817
   * - pair_divider_v
     - 1.9936
     - 1.9936
     - -7.098e-05
   * - pair_drivers_v
     - 2.0567
     - 2.0566
     - -6.134e-05
   * - pair_max_v
     - 2.0627
     - 2.0655
     - +0.002817
   * - pair_monitor_v
     - 2.0128
     - 2.0127
     - -4.396e-05
   * - pair_park_v
     - 2.0044
     - 2.0032
     - -0.001222
   * - pair_stage1_v
     - 1.0542
     - 1.0544
     - +0.0001976
   * - pair_stage2_v
     - 1.0521
     - 1.0522
     - +6.274e-05
   * - skip_end
     - 3.5891e-05
     - 3.5876e-05
     - -1.529e-08
   * - skip_us
     - 15.891
     - 15.875
     - -0.01529
   * - startup_high_us
     - 0.67946
     - 0.68009
     - +0.00063
   * - startup_low_us
     - 1.7121
     - 1.7124
     - +0.000341
   * - switches_difference_v
     - 0.054109
     - 0.053301
     - -0.000809
   * - switches_parked_v
     - 0.11064
     - 0.11082
     - +0.0001813
   * - switches_regulation_high_v
     - 0.48645
     - 0.48625
     - -0.0001994
   * - switches_regulation_low_v
     - 0.54056
     - 0.53955
     - -0.001008
   * - switches_restart_v
     - 0.76436
     - 0.7653
     - +0.0009344
   * - switches_skip_v
     - 0.22455
     - 0.22326
     - -0.001294
   * - switches_startup_v
     - 0.78977
     - 0.79099
     - +0.001213
   * - trip_again
     - 6.4713e-05
     - 6.4713e-05
     - +3.3e-10
   * - trip_high
     - 1.068e-05
     - 1.0681e-05
     - +6.3e-10
   * - trip_low
     - 2.7126e-06
     - 2.7129e-06
     - +3.41e-10
   * - v1_over_vout_v
     - 0.018061
     - 0.018044
     - -1.66e-05
   * - vout_after_raise_v
     - 3.0458
     - 3.0464
     - +0.000603
   * - vout_avg_high_v
     - 3.0222
     - 3.0226
     - +0.000481
   * - vout_avg_low_v
     - 2.4267
     - 2.4267
     - +4.3e-05
   * - vout_peak_v
     - 3.0458
     - 3.0464
     - +0.000603
   * - CPU
     - 1511 s
     - 3158 s
     - 
   * - signoff exit
     - 0
     - 0
     - 

Every voltage agrees within 5 mV at the quarter step.

0.5 ns: row levels_startup_low, met on the schematic: 1.71208 us (at most 15) at fast temp=-40.0

0.5 ns: row levels_startup_high, met on the schematic: 0.67946 us (at most 15) at fast temp=-40.0

0.5 ns: row levels_vout_avg_low, met on the schematic: 2.426658 V (at least 2.304, at most 2.496) at fast temp=-40.0

0.5 ns: row levels_vout_avg_high, met on the schematic: 3.022159 V (at least 2.88, at most 3.12) at fast temp=-40.0

0.5 ns: row levels_peak, met on the schematic: 3.045791 V (at most 3.4) at fast temp=-40.0

0.5 ns: row levels_after_raise, met on the schematic: 3.045791 V (at most 3.12) at fast temp=-40.0

0.5 ns: row levels_pair, met on the schematic: 2.062664 V (at most 2.1) at fast temp=-40.0

0.5 ns: row levels_junction_other, met on the schematic: 0.2211033 V (at most 0.3) at fast temp=-40.0

0.5 ns: row levels_v1_over_vout, met on the schematic: 0.018061 V (at most 0.3) at fast temp=-40.0

0.5 ns: row levels_switches_difference, met on the schematic: 0.0541095 V (at most 0.1) at fast temp=-40.0

0.125 ns: row levels_startup_low, met on the schematic: 1.712421 us (at most 15) at fast temp=-40.0

0.125 ns: row levels_startup_high, met on the schematic: 0.68009 us (at most 15) at fast temp=-40.0

0.125 ns: row levels_vout_avg_low, met on the schematic: 2.426701 V (at least 2.304, at most 2.496) at fast temp=-40.0

0.125 ns: row levels_vout_avg_high, met on the schematic: 3.02264 V (at least 2.88, at most 3.12) at fast temp=-40.0

0.125 ns: row levels_peak, met on the schematic: 3.046394 V (at most 3.4) at fast temp=-40.0

0.125 ns: row levels_after_raise, met on the schematic: 3.046394 V (at most 3.12) at fast temp=-40.0

0.125 ns: row levels_pair, met on the schematic: 2.065482 V (at most 2.1) at fast temp=-40.0

0.125 ns: row levels_junction_other, met on the schematic: 0.2214396 V (at most 0.3) at fast temp=-40.0

0.125 ns: row levels_v1_over_vout, met on the schematic: 0.0180444 V (at most 0.3) at fast temp=-40.0

0.125 ns: row levels_switches_difference, met on the schematic: 0.0533005 V (at most 0.1) at fast temp=-40.0

stress
------

The stress runs have no figure in common to compare.

Misses
------

* stress: the two runs have no figure in common
