Operating constraints
=====================

The testbench runs the whole circuit (stage and driver extracted, the other cells schematic) by
`make constraints`. No row of the specification judges it. It shows the state that the
integrator must avoid, whose figures the datasheet quotes.

Reference starting with the rail
--------------------------------

benches/vrefstart.sp ramps vref from 0 V to 0.6 V over 10 us from time zero and raises en at 1 us, at 4 uA. The forward bias figures are the largest from ready to 30 us.

.. list-table:: Reference starting with the rail
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - ready_time
     - 2.7509e-06
     - 3.618e-06
     - none, see Misses
   * - trip_first
     - 2.7507e-06
     - 3.6177e-06
     - none, see Misses
   * - vout_first_trip_v
     - 1.7682
     - 1.5795
     - none, see Misses
   * - vref_first_trip_v
     - 0.16321
     - 0.21621
     - none, see Misses
   * - vout_min_v
     - 1.3929
     - 1.3821
     - none, see Misses
   * - park_source_forward_v
     - 0.40712
     - 0.23791
     - none, see Misses
   * - stage2_well_forward_v
     - 0.45526
     - 0.21586
     - none, see Misses
   * - stage1_well_forward_v
     - 0.076992
     - 0.11384
     - none, see Misses
   * - vout_up
     - 9.9533e-06
     - 9.9578e-06
     - none, see Misses
   * - trip_real
     - 1.003e-05
     - 1.0113e-05
     - none, see Misses
   * - vout_end_v
     - 3.0157
     - 2.9999
     - none, see Misses
   * - false_startup_us
     - 1.7507
     - 2.6177
     - none, see Misses
   * - real_startup_us
     - 9.0301
     - 9.1126
     - none, see Misses

* ``signoff sim signoff/constraints/kavra.toml vrefstart --corner tt``
* ``signoff sim signoff/constraints/kavra.toml vrefstart --corner slow``

Misses
------

* vrefstart at fast: no figures, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.4651e-06, timestep = 2.5e-21: trouble with node "xkavra.pa", tran simulation(s) aborted and 1 more; see build/constraints/vrefstart_fast/spec/vrefstart/fast/run.log
