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
     - 2.5825e-06
     - 3.2971e-06
     - none, see Misses
   * - trip_first
     - 2.5824e-06
     - 3.2969e-06
     - none, see Misses
   * - vout_first_trip_v
     - 1.7681
     - 1.5795
     - none, see Misses
   * - vref_first_trip_v
     - 0.15475
     - 0.19768
     - none, see Misses
   * - vout_min_v
     - 1.3728
     - 1.3491
     - none, see Misses
   * - park_source_forward_v
     - 0.42718
     - 0.27087
     - none, see Misses
   * - stage2_well_forward_v
     - 0.43734
     - 0.27457
     - none, see Misses
   * - stage1_well_forward_v
     - 0.096608
     - 0.21997
     - none, see Misses
   * - vout_up
     - 9.8535e-06
     - 9.9551e-06
     - none, see Misses
   * - trip_real
     - 9.8701e-06
     - 1.0078e-05
     - none, see Misses
   * - vout_end_v
     - 3.0174
     - 3.0049
     - none, see Misses
   * - false_startup_us
     - 1.5824
     - 2.2969
     - none, see Misses
   * - real_startup_us
     - 8.8701
     - 9.0781
     - none, see Misses

* ``signoff sim signoff/constraints/kavra.toml vrefstart --corner tt``
* ``signoff sim signoff/constraints/kavra.toml vrefstart --corner slow``

Misses
------

* vrefstart at fast: no figures, ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.89495e-06, timestep = 2.5e-21: trouble with node "xkavra.xcore.pla1", tran simulation(s) aborted and 1 more; see build/constraints/vrefstart_fast/spec/vrefstart/fast/run.log
