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
     - none, see Misses
     - 3.2981e-06
     - none, see Misses
   * - trip_first
     - none, see Misses
     - 3.298e-06
     - none, see Misses
   * - vout_first_trip_v
     - none, see Misses
     - 1.5795
     - none, see Misses
   * - vref_first_trip_v
     - none, see Misses
     - 0.19773
     - none, see Misses
   * - vout_min_v
     - none, see Misses
     - 1.3492
     - none, see Misses
   * - park_source_forward_v
     - none, see Misses
     - 0.27077
     - none, see Misses
   * - stage2_well_forward_v
     - none, see Misses
     - 0.27748
     - none, see Misses
   * - stage1_well_forward_v
     - none, see Misses
     - 0.22154
     - none, see Misses
   * - vout_up
     - none, see Misses
     - 9.9559e-06
     - none, see Misses
   * - trip_real
     - none, see Misses
     - 1.0089e-05
     - none, see Misses
   * - vout_end_v
     - none, see Misses
     - 3.0052
     - none, see Misses
   * - false_startup_us
     - none, see Misses
     - 2.298
     - none, see Misses
   * - real_startup_us
     - none, see Misses
     - 9.0887
     - none, see Misses

* ``signoff sim signoff/constraints/kavra.toml vrefstart --corner slow``

Misses
------

* vrefstart at tt: no figures, ngspice: doAnalyses: TRAN:  Timestep too small; time = 3.91006e-06, timestep = 2.5e-21: trouble with node "xkavra.xcore.pla1", tran simulation(s) aborted and 1 more; see build/constraints/vrefstart_tt/spec/vrefstart/tt/run.log
* vrefstart at fast: no figures, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.3486e-06, timestep = 2.5e-21: trouble with node "xkavra.xcore.pla1", tran simulation(s) aborted and 1 more; see build/constraints/vrefstart_fast/spec/vrefstart/fast/run.log
