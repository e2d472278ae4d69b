Real-number model runs
======================

The real-number model (model/kavra_rail.sv) ran in Icarus with the parameters that the model bench
extracted at each corner (model/params/), by `make rail-runs`. The output below comes from the model,
not from transistors. Each enable starts from the parked rail. The average, lowest and highest output
are taken from the first trip to the disable, sampled every 10 ns.

Corner tt
---------

Command: ``vvp -n build/rail/sequences +rail_params=model/params/tt.params +seed=1``

.. list-table:: Load steps in regulation, 20 us after the step
   :header-rows: 1

   * - Step (uA)
     - Average (V)
     - Lowest (V)
     - Highest (V)
   * - 4.0 to 0.0
     - 3.0177
     - 2.9958
     - 3.0399
   * - 0.0 to 4.0
     - 3.0071
     - 2.9813
     - 3.0329

Of 100 enables, 98 reached the first trip, with start-up from 3.242 to 3.291 us (median 3.266 us) and average output from 3.0051 to 3.0075 V. Enables whose on time was shorter than the start-up, so that they ended before the first trip: 2.

.. list-table:: Each enable
   :header-rows: 1

   * - Enable
     - On (us)
     - Off (us)
     - Start-up (us)
     - Average (V)
     - Lowest (V)
     - Highest (V)
   * - 1
     - 9.7
     - 19.0
     - 3.2500
     - 3.0070
     - 2.9814
     - 3.0330
   * - 2
     - 5.4
     - 19.6
     - 3.2850
     - 3.0063
     - 2.9812
     - 3.0325
   * - 3
     - 7.2
     - 39.7
     - 3.2840
     - 3.0065
     - 2.9814
     - 3.0326
   * - 4
     - 7.0
     - 28.1
     - 3.2450
     - 3.0071
     - 2.9814
     - 3.0329
   * - 5
     - 22.5
     - 56.2
     - 3.2630
     - 3.0073
     - 2.9814
     - 3.0331
   * - 6
     - 9.1
     - 8.7
     - 3.2650
     - 3.0072
     - 2.9814
     - 3.0329
   * - 7
     - 47.4
     - 24.0
     - 3.2450
     - 3.0072
     - 2.9814
     - 3.0330
   * - 8
     - 20.2
     - 14.7
     - 3.2830
     - 3.0070
     - 2.9812
     - 3.0329
   * - 9
     - 16.4
     - 34.8
     - 3.2860
     - 3.0070
     - 2.9813
     - 3.0330
   * - 10
     - 14.1
     - 17.7
     - 3.2810
     - 3.0070
     - 2.9813
     - 3.0329
   * - 11
     - 7.5
     - 16.2
     - 3.2530
     - 3.0068
     - 2.9812
     - 3.0327
   * - 12
     - 23.3
     - 32.5
     - 3.2550
     - 3.0072
     - 2.9813
     - 3.0330
   * - 13
     - 46.1
     - 45.4
     - 3.2810
     - 3.0072
     - 2.9813
     - 3.0330
   * - 14
     - 55.3
     - 20.5
     - 3.2790
     - 3.0072
     - 2.9814
     - 3.0331
   * - 15
     - 8.7
     - 57.4
     - 3.2450
     - 3.0072
     - 2.9814
     - 3.0329
   * - 16
     - 14.2
     - 56.4
     - 3.2560
     - 3.0075
     - 2.9816
     - 3.0332
   * - 17
     - 24.5
     - 30.7
     - 3.2810
     - 3.0071
     - 2.9813
     - 3.0329
   * - 18
     - 5.5
     - 47.1
     - 3.2880
     - 3.0071
     - 2.9817
     - 3.0328
   * - 19
     - 55.6
     - 12.5
     - 3.2750
     - 3.0072
     - 2.9814
     - 3.0330
   * - 20
     - 35.9
     - 26.7
     - 3.2420
     - 3.0072
     - 2.9814
     - 3.0332
   * - 21
     - 49.1
     - 46.0
     - 3.2890
     - 3.0072
     - 2.9814
     - 3.0331
   * - 22
     - 17.5
     - 17.4
     - 3.2460
     - 3.0071
     - 2.9813
     - 3.0329
   * - 23
     - 31.1
     - 34.8
     - 3.2720
     - 3.0070
     - 2.9811
     - 3.0329
   * - 24
     - 27.1
     - 57.5
     - 3.2680
     - 3.0073
     - 2.9812
     - 3.0332
   * - 25
     - 3.2
     - 59.1
     - none
     - 
     - 
     - 
   * - 26
     - 16.3
     - 33.8
     - 3.2450
     - 3.0071
     - 2.9814
     - 3.0329
   * - 27
     - 14.6
     - 57.6
     - 3.2430
     - 3.0072
     - 2.9815
     - 3.0331
   * - 28
     - 27.7
     - 24.4
     - 3.2700
     - 3.0071
     - 2.9813
     - 3.0329
   * - 29
     - 31.2
     - 49.9
     - 3.2880
     - 3.0073
     - 2.9814
     - 3.0332
   * - 30
     - 40.4
     - 18.3
     - 3.2660
     - 3.0072
     - 2.9813
     - 3.0330
   * - 31
     - 22.3
     - 26.2
     - 3.2840
     - 3.0073
     - 2.9814
     - 3.0332
   * - 32
     - 30.2
     - 13.6
     - 3.2650
     - 3.0072
     - 2.9814
     - 3.0330
   * - 33
     - 24.2
     - 19.6
     - 3.2480
     - 3.0073
     - 2.9814
     - 3.0332
   * - 34
     - 7.6
     - 58.3
     - 3.2630
     - 3.0070
     - 2.9815
     - 3.0331
   * - 35
     - 27.7
     - 20.2
     - 3.2820
     - 3.0070
     - 2.9813
     - 3.0329
   * - 36
     - 16.0
     - 53.7
     - 3.2680
     - 3.0072
     - 2.9812
     - 3.0332
   * - 37
     - 8.8
     - 44.3
     - 3.2480
     - 3.0069
     - 2.9816
     - 3.0332
   * - 38
     - 19.8
     - 27.6
     - 3.2860
     - 3.0071
     - 2.9813
     - 3.0330
   * - 39
     - 47.2
     - 46.9
     - 3.2560
     - 3.0073
     - 2.9814
     - 3.0332
   * - 40
     - 3.7
     - 15.3
     - 3.2510
     - 3.0051
     - 2.9817
     - 3.0269
   * - 41
     - 7.7
     - 29.6
     - 3.2890
     - 3.0074
     - 2.9816
     - 3.0331
   * - 42
     - 20.4
     - 21.0
     - 3.2820
     - 3.0071
     - 2.9813
     - 3.0329
   * - 43
     - 13.1
     - 45.1
     - 3.2850
     - 3.0070
     - 2.9812
     - 3.0331
   * - 44
     - 5.9
     - 54.5
     - 3.2730
     - 3.0068
     - 2.9816
     - 3.0326
   * - 45
     - 5.0
     - 2.1
     - 3.2890
     - 3.0060
     - 2.9816
     - 3.0327
   * - 46
     - 55.4
     - 30.7
     - 3.2660
     - 3.0071
     - 2.9813
     - 3.0330
   * - 47
     - 43.5
     - 27.1
     - 3.2670
     - 3.0071
     - 2.9812
     - 3.0330
   * - 48
     - 31.1
     - 42.8
     - 3.2440
     - 3.0072
     - 2.9814
     - 3.0330
   * - 49
     - 33.3
     - 20.2
     - 3.2680
     - 3.0072
     - 2.9812
     - 3.0332
   * - 50
     - 3.4
     - 20.9
     - 3.2620
     - 3.0068
     - 2.9852
     - 3.0256
   * - 51
     - 36.6
     - 24.8
     - 3.2720
     - 3.0071
     - 2.9811
     - 3.0329
   * - 52
     - 13.6
     - 38.7
     - 3.2880
     - 3.0073
     - 2.9815
     - 3.0332
   * - 53
     - 58.0
     - 46.1
     - 3.2600
     - 3.0072
     - 2.9813
     - 3.0330
   * - 54
     - 10.2
     - 35.8
     - 3.2660
     - 3.0071
     - 2.9813
     - 3.0329
   * - 55
     - 53.9
     - 23.0
     - 3.2820
     - 3.0071
     - 2.9813
     - 3.0330
   * - 56
     - 11.1
     - 54.5
     - 3.2440
     - 3.0072
     - 2.9814
     - 3.0330
   * - 57
     - 49.1
     - 58.5
     - 3.2640
     - 3.0072
     - 2.9814
     - 3.0330
   * - 58
     - 49.1
     - 57.8
     - 3.2680
     - 3.0072
     - 2.9812
     - 3.0332
   * - 59
     - 36.8
     - 11.4
     - 3.2900
     - 3.0072
     - 2.9814
     - 3.0330
   * - 60
     - 46.1
     - 19.2
     - 3.2440
     - 3.0072
     - 2.9814
     - 3.0330
   * - 61
     - 34.8
     - 47.9
     - 3.2650
     - 3.0072
     - 2.9814
     - 3.0330
   * - 62
     - 53.8
     - 21.0
     - 3.2630
     - 3.0072
     - 2.9814
     - 3.0331
   * - 63
     - 8.0
     - 28.4
     - 3.2420
     - 3.0072
     - 2.9816
     - 3.0332
   * - 64
     - 26.9
     - 38.6
     - 3.2900
     - 3.0072
     - 2.9814
     - 3.0330
   * - 65
     - 39.9
     - 33.8
     - 3.2880
     - 3.0072
     - 2.9814
     - 3.0332
   * - 66
     - 58.9
     - 40.6
     - 3.2710
     - 3.0071
     - 2.9812
     - 3.0330
   * - 67
     - 32.2
     - 10.3
     - 3.2440
     - 3.0072
     - 2.9814
     - 3.0330
   * - 68
     - 32.6
     - 14.7
     - 3.2420
     - 3.0072
     - 2.9814
     - 3.0332
   * - 69
     - 8.2
     - 12.1
     - 3.2580
     - 3.0075
     - 2.9815
     - 3.0331
   * - 70
     - 32.1
     - 14.4
     - 3.2640
     - 3.0072
     - 2.9814
     - 3.0330
   * - 71
     - 44.4
     - 19.0
     - 3.2710
     - 3.0071
     - 2.9812
     - 3.0330
   * - 72
     - 37.4
     - 6.3
     - 3.2660
     - 3.0072
     - 2.9813
     - 3.0329
   * - 73
     - 48.9
     - 3.4
     - 3.2640
     - 3.0072
     - 2.9814
     - 3.0330
   * - 74
     - 17.3
     - 56.6
     - 3.2500
     - 3.0072
     - 2.9814
     - 3.0330
   * - 75
     - 4.5
     - 2.9
     - 3.2560
     - 3.0068
     - 2.9825
     - 3.0321
   * - 76
     - 57.5
     - 41.0
     - 3.2670
     - 3.0071
     - 2.9812
     - 3.0330
   * - 77
     - 49.3
     - 34.7
     - 3.2790
     - 3.0072
     - 2.9814
     - 3.0331
   * - 78
     - 30.9
     - 9.7
     - 3.2470
     - 3.0071
     - 2.9812
     - 3.0329
   * - 79
     - 33.7
     - 40.6
     - 3.2500
     - 3.0072
     - 2.9814
     - 3.0330
   * - 80
     - 58.2
     - 48.6
     - 3.2570
     - 3.0073
     - 2.9814
     - 3.0331
   * - 81
     - 36.9
     - 6.6
     - 3.2740
     - 3.0072
     - 2.9814
     - 3.0331
   * - 82
     - 14.8
     - 28.2
     - 3.2440
     - 3.0071
     - 2.9814
     - 3.0330
   * - 83
     - 21.8
     - 27.5
     - 3.2450
     - 3.0071
     - 2.9814
     - 3.0329
   * - 84
     - 59.1
     - 32.1
     - 3.2680
     - 3.0072
     - 2.9812
     - 3.0332
   * - 85
     - 23.1
     - 21.6
     - 3.2900
     - 3.0072
     - 2.9814
     - 3.0330
   * - 86
     - 22.5
     - 55.9
     - 3.2580
     - 3.0072
     - 2.9814
     - 3.0331
   * - 87
     - 17.1
     - 34.6
     - 3.2600
     - 3.0072
     - 2.9813
     - 3.0329
   * - 88
     - 2.7
     - 41.2
     - none
     - 
     - 
     - 
   * - 89
     - 19.3
     - 53.8
     - 3.2740
     - 3.0072
     - 2.9814
     - 3.0331
   * - 90
     - 59.2
     - 29.7
     - 3.2910
     - 3.0072
     - 2.9814
     - 3.0330
   * - 91
     - 24.9
     - 8.6
     - 3.2820
     - 3.0071
     - 2.9813
     - 3.0329
   * - 92
     - 54.7
     - 13.9
     - 3.2850
     - 3.0072
     - 2.9812
     - 3.0331
   * - 93
     - 6.9
     - 13.3
     - 3.2450
     - 3.0068
     - 2.9814
     - 3.0329
   * - 94
     - 31.9
     - 10.9
     - 3.2780
     - 3.0072
     - 2.9814
     - 3.0332
   * - 95
     - 25.5
     - 49.1
     - 3.2440
     - 3.0072
     - 2.9814
     - 3.0330
   * - 96
     - 25.4
     - 28.8
     - 3.2680
     - 3.0072
     - 2.9812
     - 3.0332
   * - 97
     - 12.4
     - 17.3
     - 3.2590
     - 3.0071
     - 2.9814
     - 3.0330
   * - 98
     - 31.8
     - 30.0
     - 3.2460
     - 3.0071
     - 2.9813
     - 3.0329
   * - 99
     - 30.7
     - 4.5
     - 3.2810
     - 3.0071
     - 2.9813
     - 3.0330
   * - 100
     - 14.6
     - 55.4
     - 3.2480
     - 3.0071
     - 2.9815
     - 3.0332

Corner slow
-----------

Command: ``vvp -n build/rail/sequences +rail_params=model/params/slow.params +seed=1``

.. list-table:: Load steps in regulation, 20 us after the step
   :header-rows: 1

   * - Step (uA)
     - Average (V)
     - Lowest (V)
     - Highest (V)
   * - 4.0 to 0.0
     - 3.0125
     - 2.9992
     - 3.0264
   * - 0.0 to 4.0
     - 3.0047
     - 2.9880
     - 3.0210

Of 100 enables, 94 reached the first trip, with start-up from 5.293 to 5.392 us (median 5.367 us) and average output from 3.0004 to 3.0072 V. Enables whose on time was shorter than the start-up, so that they ended before the first trip: 6.

.. list-table:: Each enable
   :header-rows: 1

   * - Enable
     - On (us)
     - Off (us)
     - Start-up (us)
     - Average (V)
     - Lowest (V)
     - Highest (V)
   * - 1
     - 9.7
     - 19.0
     - 5.3500
     - 3.0049
     - 2.9880
     - 3.0209
   * - 2
     - 5.4
     - 19.6
     - 5.3850
     - 3.0072
     - 3.0047
     - 3.0097
   * - 3
     - 7.2
     - 39.7
     - 5.3840
     - 3.0042
     - 2.9886
     - 3.0207
   * - 4
     - 7.0
     - 28.1
     - 5.2950
     - 3.0047
     - 2.9884
     - 3.0205
   * - 5
     - 22.5
     - 56.2
     - 5.3630
     - 3.0047
     - 2.9881
     - 3.0210
   * - 6
     - 9.1
     - 8.7
     - 5.3650
     - 3.0045
     - 2.9880
     - 3.0209
   * - 7
     - 47.4
     - 24.0
     - 5.2950
     - 3.0047
     - 2.9880
     - 3.0210
   * - 8
     - 20.2
     - 14.7
     - 5.3830
     - 3.0046
     - 2.9881
     - 3.0210
   * - 9
     - 16.4
     - 34.8
     - 5.3860
     - 3.0047
     - 2.9880
     - 3.0210
   * - 10
     - 14.1
     - 17.7
     - 5.3810
     - 3.0046
     - 2.9880
     - 3.0210
   * - 11
     - 7.5
     - 16.2
     - 5.3530
     - 3.0053
     - 2.9888
     - 3.0209
   * - 12
     - 23.3
     - 32.5
     - 5.3550
     - 3.0047
     - 2.9880
     - 3.0210
   * - 13
     - 46.1
     - 45.4
     - 5.3810
     - 3.0047
     - 2.9880
     - 3.0210
   * - 14
     - 55.3
     - 20.5
     - 5.3790
     - 3.0047
     - 2.9880
     - 3.0210
   * - 15
     - 8.7
     - 57.4
     - 5.2950
     - 3.0049
     - 2.9881
     - 3.0208
   * - 16
     - 14.2
     - 56.4
     - 5.3560
     - 3.0046
     - 2.9879
     - 3.0209
   * - 17
     - 24.5
     - 30.7
     - 5.3810
     - 3.0047
     - 2.9880
     - 3.0210
   * - 18
     - 5.5
     - 47.1
     - 5.3880
     - 3.0004
     - 2.9892
     - 3.0136
   * - 19
     - 55.6
     - 12.5
     - 5.3750
     - 3.0047
     - 2.9880
     - 3.0210
   * - 20
     - 35.9
     - 26.7
     - 5.3920
     - 3.0046
     - 2.9881
     - 3.0210
   * - 21
     - 49.1
     - 46.0
     - 5.3890
     - 3.0047
     - 2.9881
     - 3.0210
   * - 22
     - 17.5
     - 17.4
     - 5.3460
     - 3.0047
     - 2.9881
     - 3.0210
   * - 23
     - 31.1
     - 34.8
     - 5.3720
     - 3.0047
     - 2.9880
     - 3.0210
   * - 24
     - 27.1
     - 57.5
     - 5.3680
     - 3.0047
     - 2.9881
     - 3.0210
   * - 25
     - 3.2
     - 59.1
     - none
     - 
     - 
     - 
   * - 26
     - 16.3
     - 33.8
     - 5.2950
     - 3.0047
     - 2.9880
     - 3.0209
   * - 27
     - 14.6
     - 57.6
     - 5.2930
     - 3.0048
     - 2.9880
     - 3.0210
   * - 28
     - 27.7
     - 24.4
     - 5.3700
     - 3.0046
     - 2.9880
     - 3.0210
   * - 29
     - 31.2
     - 49.9
     - 5.3880
     - 3.0046
     - 2.9880
     - 3.0210
   * - 30
     - 40.4
     - 18.3
     - 5.3660
     - 3.0047
     - 2.9880
     - 3.0210
   * - 31
     - 22.3
     - 26.2
     - 5.3840
     - 3.0046
     - 2.9880
     - 3.0210
   * - 32
     - 30.2
     - 13.6
     - 5.3650
     - 3.0047
     - 2.9880
     - 3.0210
   * - 33
     - 24.2
     - 19.6
     - 5.3480
     - 3.0047
     - 2.9880
     - 3.0210
   * - 34
     - 7.6
     - 58.3
     - 5.3630
     - 3.0049
     - 2.9881
     - 3.0206
   * - 35
     - 27.7
     - 20.2
     - 5.3820
     - 3.0046
     - 2.9880
     - 3.0210
   * - 36
     - 16.0
     - 53.7
     - 5.3680
     - 3.0048
     - 2.9881
     - 3.0210
   * - 37
     - 8.8
     - 44.3
     - 5.3480
     - 3.0046
     - 2.9880
     - 3.0207
   * - 38
     - 19.8
     - 27.6
     - 5.3860
     - 3.0047
     - 2.9880
     - 3.0210
   * - 39
     - 47.2
     - 46.9
     - 5.3560
     - 3.0047
     - 2.9879
     - 3.0210
   * - 40
     - 3.7
     - 15.3
     - none
     - 
     - 
     - 
   * - 41
     - 7.7
     - 29.6
     - 5.3890
     - 3.0044
     - 2.9883
     - 3.0204
   * - 42
     - 20.4
     - 21.0
     - 5.3820
     - 3.0046
     - 2.9880
     - 3.0210
   * - 43
     - 13.1
     - 45.1
     - 5.3850
     - 3.0045
     - 2.9879
     - 3.0209
   * - 44
     - 5.9
     - 54.5
     - 5.3730
     - 3.0032
     - 2.9904
     - 3.0165
   * - 45
     - 5.0
     - 2.1
     - none
     - 
     - 
     - 
   * - 46
     - 55.4
     - 30.7
     - 5.3660
     - 3.0047
     - 2.9880
     - 3.0210
   * - 47
     - 43.5
     - 27.1
     - 5.3670
     - 3.0047
     - 2.9880
     - 3.0210
   * - 48
     - 31.1
     - 42.8
     - 5.2940
     - 3.0047
     - 2.9880
     - 3.0210
   * - 49
     - 33.3
     - 20.2
     - 5.3680
     - 3.0047
     - 2.9881
     - 3.0210
   * - 50
     - 3.4
     - 20.9
     - none
     - 
     - 
     - 
   * - 51
     - 36.6
     - 24.8
     - 5.3720
     - 3.0046
     - 2.9880
     - 3.0210
   * - 52
     - 13.6
     - 38.7
     - 5.3880
     - 3.0045
     - 2.9880
     - 3.0209
   * - 53
     - 58.0
     - 46.1
     - 5.3600
     - 3.0047
     - 2.9881
     - 3.0210
   * - 54
     - 10.2
     - 35.8
     - 5.3660
     - 3.0047
     - 2.9880
     - 3.0210
   * - 55
     - 53.9
     - 23.0
     - 5.3820
     - 3.0046
     - 2.9880
     - 3.0210
   * - 56
     - 11.1
     - 54.5
     - 5.2940
     - 3.0047
     - 2.9880
     - 3.0209
   * - 57
     - 49.1
     - 58.5
     - 5.3640
     - 3.0047
     - 2.9880
     - 3.0210
   * - 58
     - 49.1
     - 57.8
     - 5.3680
     - 3.0047
     - 2.9881
     - 3.0210
   * - 59
     - 36.8
     - 11.4
     - 5.3900
     - 3.0046
     - 2.9880
     - 3.0210
   * - 60
     - 46.1
     - 19.2
     - 5.2940
     - 3.0047
     - 2.9880
     - 3.0210
   * - 61
     - 34.8
     - 47.9
     - 5.3650
     - 3.0046
     - 2.9880
     - 3.0210
   * - 62
     - 53.8
     - 21.0
     - 5.3630
     - 3.0047
     - 2.9881
     - 3.0210
   * - 63
     - 8.0
     - 28.4
     - 5.3920
     - 3.0044
     - 2.9881
     - 3.0206
   * - 64
     - 26.9
     - 38.6
     - 5.3900
     - 3.0046
     - 2.9880
     - 3.0210
   * - 65
     - 39.9
     - 33.8
     - 5.3880
     - 3.0046
     - 2.9880
     - 3.0210
   * - 66
     - 58.9
     - 40.6
     - 5.3710
     - 3.0047
     - 2.9881
     - 3.0210
   * - 67
     - 32.2
     - 10.3
     - 5.2940
     - 3.0047
     - 2.9880
     - 3.0210
   * - 68
     - 32.6
     - 14.7
     - 5.3920
     - 3.0046
     - 2.9881
     - 3.0210
   * - 69
     - 8.2
     - 12.1
     - 5.3580
     - 3.0047
     - 2.9885
     - 3.0209
   * - 70
     - 32.1
     - 14.4
     - 5.3640
     - 3.0046
     - 2.9880
     - 3.0210
   * - 71
     - 44.4
     - 19.0
     - 5.3710
     - 3.0047
     - 2.9881
     - 3.0210
   * - 72
     - 37.4
     - 6.3
     - 5.3660
     - 3.0047
     - 2.9880
     - 3.0210
   * - 73
     - 48.9
     - 3.4
     - 5.3640
     - 3.0047
     - 2.9880
     - 3.0210
   * - 74
     - 17.3
     - 56.6
     - 5.3500
     - 3.0047
     - 2.9880
     - 3.0210
   * - 75
     - 4.5
     - 2.9
     - none
     - 
     - 
     - 
   * - 76
     - 57.5
     - 41.0
     - 5.3670
     - 3.0047
     - 2.9880
     - 3.0210
   * - 77
     - 49.3
     - 34.7
     - 5.3790
     - 3.0047
     - 2.9880
     - 3.0210
   * - 78
     - 30.9
     - 9.7
     - 5.3470
     - 3.0047
     - 2.9880
     - 3.0210
   * - 79
     - 33.7
     - 40.6
     - 5.3500
     - 3.0047
     - 2.9880
     - 3.0210
   * - 80
     - 58.2
     - 48.6
     - 5.3570
     - 3.0047
     - 2.9880
     - 3.0210
   * - 81
     - 36.9
     - 6.6
     - 5.3740
     - 3.0046
     - 2.9879
     - 3.0210
   * - 82
     - 14.8
     - 28.2
     - 5.2940
     - 3.0047
     - 2.9880
     - 3.0209
   * - 83
     - 21.8
     - 27.5
     - 5.2950
     - 3.0047
     - 2.9880
     - 3.0210
   * - 84
     - 59.1
     - 32.1
     - 5.3680
     - 3.0047
     - 2.9881
     - 3.0210
   * - 85
     - 23.1
     - 21.6
     - 5.3900
     - 3.0046
     - 2.9880
     - 3.0210
   * - 86
     - 22.5
     - 55.9
     - 5.3580
     - 3.0047
     - 2.9880
     - 3.0210
   * - 87
     - 17.1
     - 34.6
     - 5.3600
     - 3.0047
     - 2.9881
     - 3.0210
   * - 88
     - 2.7
     - 41.2
     - none
     - 
     - 
     - 
   * - 89
     - 19.3
     - 53.8
     - 5.3740
     - 3.0046
     - 2.9879
     - 3.0209
   * - 90
     - 59.2
     - 29.7
     - 5.3910
     - 3.0047
     - 2.9880
     - 3.0210
   * - 91
     - 24.9
     - 8.6
     - 5.3820
     - 3.0046
     - 2.9880
     - 3.0210
   * - 92
     - 54.7
     - 13.9
     - 5.3850
     - 3.0046
     - 2.9879
     - 3.0210
   * - 93
     - 6.9
     - 13.3
     - 5.2950
     - 3.0046
     - 2.9884
     - 3.0205
   * - 94
     - 31.9
     - 10.9
     - 5.3780
     - 3.0046
     - 2.9880
     - 3.0210
   * - 95
     - 25.5
     - 49.1
     - 5.2940
     - 3.0047
     - 2.9880
     - 3.0210
   * - 96
     - 25.4
     - 28.8
     - 5.3680
     - 3.0047
     - 2.9881
     - 3.0210
   * - 97
     - 12.4
     - 17.3
     - 5.3590
     - 3.0047
     - 2.9880
     - 3.0208
   * - 98
     - 31.8
     - 30.0
     - 5.3460
     - 3.0047
     - 2.9881
     - 3.0210
   * - 99
     - 30.7
     - 4.5
     - 5.3810
     - 3.0046
     - 2.9880
     - 3.0210
   * - 100
     - 14.6
     - 55.4
     - 5.3480
     - 3.0047
     - 2.9880
     - 3.0209

Corner fast
-----------

Command: ``vvp -n build/rail/sequences +rail_params=model/params/fast.params +seed=1``

.. list-table:: Load steps in regulation, 20 us after the step
   :header-rows: 1

   * - Step (uA)
     - Average (V)
     - Lowest (V)
     - Highest (V)
   * - 4.0 to 0.0
     - 3.0213
     - 2.9794
     - 3.0502
   * - 0.0 to 4.0
     - 3.0085
     - 2.9755
     - 3.0454

Of 100 enables, 100 reached the first trip, with start-up from 2.268 to 2.317 us (median 2.293 us) and average output from 3.0065 to 3.0092 V. Enables whose on time was shorter than the start-up, so that they ended before the first trip: 0.

.. list-table:: Each enable
   :header-rows: 1

   * - Enable
     - On (us)
     - Off (us)
     - Start-up (us)
     - Average (V)
     - Lowest (V)
     - Highest (V)
   * - 1
     - 9.7
     - 19.0
     - 2.3000
     - 3.0081
     - 2.9754
     - 3.0415
   * - 2
     - 5.4
     - 19.6
     - 2.2850
     - 3.0076
     - 2.9758
     - 3.0412
   * - 3
     - 7.2
     - 39.7
     - 2.2840
     - 3.0085
     - 2.9752
     - 3.0414
   * - 4
     - 7.0
     - 28.1
     - 2.2950
     - 3.0083
     - 2.9752
     - 3.0413
   * - 5
     - 22.5
     - 56.2
     - 2.3130
     - 3.0083
     - 2.9755
     - 3.0419
   * - 6
     - 9.1
     - 8.7
     - 2.3150
     - 3.0085
     - 2.9756
     - 3.0417
   * - 7
     - 47.4
     - 24.0
     - 2.2950
     - 3.0081
     - 2.9752
     - 3.0415
   * - 8
     - 20.2
     - 14.7
     - 2.2830
     - 3.0080
     - 2.9753
     - 3.0415
   * - 9
     - 16.4
     - 34.8
     - 2.2860
     - 3.0082
     - 2.9756
     - 3.0417
   * - 10
     - 14.1
     - 17.7
     - 2.2810
     - 3.0081
     - 2.9754
     - 3.0418
   * - 11
     - 7.5
     - 16.2
     - 2.3030
     - 3.0079
     - 2.9759
     - 3.0419
   * - 12
     - 23.3
     - 32.5
     - 2.3050
     - 3.0082
     - 2.9755
     - 3.0416
   * - 13
     - 46.1
     - 45.4
     - 2.2810
     - 3.0082
     - 2.9754
     - 3.0418
   * - 14
     - 55.3
     - 20.5
     - 2.2790
     - 3.0081
     - 2.9752
     - 3.0415
   * - 15
     - 8.7
     - 57.4
     - 2.2950
     - 3.0080
     - 2.9752
     - 3.0414
   * - 16
     - 14.2
     - 56.4
     - 2.3060
     - 3.0081
     - 2.9755
     - 3.0415
   * - 17
     - 24.5
     - 30.7
     - 2.2810
     - 3.0082
     - 2.9754
     - 3.0418
   * - 18
     - 5.5
     - 47.1
     - 2.2880
     - 3.0071
     - 2.9755
     - 3.0408
   * - 19
     - 55.6
     - 12.5
     - 2.2750
     - 3.0082
     - 2.9752
     - 3.0418
   * - 20
     - 35.9
     - 26.7
     - 2.2920
     - 3.0083
     - 2.9753
     - 3.0419
   * - 21
     - 49.1
     - 46.0
     - 2.2890
     - 3.0081
     - 2.9754
     - 3.0415
   * - 22
     - 17.5
     - 17.4
     - 2.2960
     - 3.0084
     - 2.9756
     - 3.0419
   * - 23
     - 31.1
     - 34.8
     - 2.2720
     - 3.0082
     - 2.9754
     - 3.0415
   * - 24
     - 27.1
     - 57.5
     - 2.2680
     - 3.0079
     - 2.9752
     - 3.0415
   * - 25
     - 3.2
     - 59.1
     - 2.3120
     - 3.0092
     - 2.9798
     - 3.0398
   * - 26
     - 16.3
     - 33.8
     - 2.2950
     - 3.0081
     - 2.9752
     - 3.0415
   * - 27
     - 14.6
     - 57.6
     - 2.2930
     - 3.0082
     - 2.9752
     - 3.0418
   * - 28
     - 27.7
     - 24.4
     - 2.2700
     - 3.0082
     - 2.9755
     - 3.0417
   * - 29
     - 31.2
     - 49.9
     - 2.2880
     - 3.0081
     - 2.9755
     - 3.0415
   * - 30
     - 40.4
     - 18.3
     - 2.3160
     - 3.0082
     - 2.9755
     - 3.0415
   * - 31
     - 22.3
     - 26.2
     - 2.2840
     - 3.0081
     - 2.9752
     - 3.0415
   * - 32
     - 30.2
     - 13.6
     - 2.3150
     - 3.0082
     - 2.9755
     - 3.0417
   * - 33
     - 24.2
     - 19.6
     - 2.2980
     - 3.0083
     - 2.9755
     - 3.0417
   * - 34
     - 7.6
     - 58.3
     - 2.3130
     - 3.0086
     - 2.9758
     - 3.0419
   * - 35
     - 27.7
     - 20.2
     - 2.2820
     - 3.0082
     - 2.9752
     - 3.0417
   * - 36
     - 16.0
     - 53.7
     - 2.2680
     - 3.0080
     - 2.9752
     - 3.0415
   * - 37
     - 8.8
     - 44.3
     - 2.2980
     - 3.0084
     - 2.9756
     - 3.0417
   * - 38
     - 19.8
     - 27.6
     - 2.2860
     - 3.0083
     - 2.9755
     - 3.0417
   * - 39
     - 47.2
     - 46.9
     - 2.3060
     - 3.0082
     - 2.9755
     - 3.0415
   * - 40
     - 3.7
     - 15.3
     - 2.3010
     - 3.0085
     - 2.9767
     - 3.0399
   * - 41
     - 7.7
     - 29.6
     - 2.2890
     - 3.0080
     - 2.9754
     - 3.0414
   * - 42
     - 20.4
     - 21.0
     - 2.2820
     - 3.0080
     - 2.9752
     - 3.0417
   * - 43
     - 13.1
     - 45.1
     - 2.2850
     - 3.0085
     - 2.9757
     - 3.0418
   * - 44
     - 5.9
     - 54.5
     - 2.2730
     - 3.0075
     - 2.9754
     - 3.0413
   * - 45
     - 5.0
     - 2.1
     - 2.2890
     - 3.0077
     - 2.9758
     - 3.0406
   * - 46
     - 55.4
     - 30.7
     - 2.3160
     - 3.0082
     - 2.9755
     - 3.0415
   * - 47
     - 43.5
     - 27.1
     - 2.3170
     - 3.0082
     - 2.9754
     - 3.0415
   * - 48
     - 31.1
     - 42.8
     - 2.2940
     - 3.0081
     - 2.9754
     - 3.0415
   * - 49
     - 33.3
     - 20.2
     - 2.2680
     - 3.0080
     - 2.9752
     - 3.0415
   * - 50
     - 3.4
     - 20.9
     - 2.3120
     - 3.0092
     - 2.9787
     - 3.0398
   * - 51
     - 36.6
     - 24.8
     - 2.2720
     - 3.0082
     - 2.9754
     - 3.0415
   * - 52
     - 13.6
     - 38.7
     - 2.2880
     - 3.0082
     - 2.9755
     - 3.0415
   * - 53
     - 58.0
     - 46.1
     - 2.3100
     - 3.0082
     - 2.9752
     - 3.0418
   * - 54
     - 10.2
     - 35.8
     - 2.3160
     - 3.0079
     - 2.9755
     - 3.0415
   * - 55
     - 53.9
     - 23.0
     - 2.2820
     - 3.0082
     - 2.9752
     - 3.0417
   * - 56
     - 11.1
     - 54.5
     - 2.2940
     - 3.0079
     - 2.9754
     - 3.0414
   * - 57
     - 49.1
     - 58.5
     - 2.3140
     - 3.0082
     - 2.9755
     - 3.0418
   * - 58
     - 49.1
     - 57.8
     - 2.2680
     - 3.0081
     - 2.9752
     - 3.0415
   * - 59
     - 36.8
     - 11.4
     - 2.2900
     - 3.0081
     - 2.9753
     - 3.0415
   * - 60
     - 46.1
     - 19.2
     - 2.2940
     - 3.0081
     - 2.9754
     - 3.0415
   * - 61
     - 34.8
     - 47.9
     - 2.3150
     - 3.0082
     - 2.9755
     - 3.0417
   * - 62
     - 53.8
     - 21.0
     - 2.3130
     - 3.0082
     - 2.9755
     - 3.0419
   * - 63
     - 8.0
     - 28.4
     - 2.2920
     - 3.0079
     - 2.9753
     - 3.0419
   * - 64
     - 26.9
     - 38.6
     - 2.2900
     - 3.0081
     - 2.9753
     - 3.0415
   * - 65
     - 39.9
     - 33.8
     - 2.2880
     - 3.0082
     - 2.9755
     - 3.0415
   * - 66
     - 58.9
     - 40.6
     - 2.2710
     - 3.0081
     - 2.9755
     - 3.0415
   * - 67
     - 32.2
     - 10.3
     - 2.2940
     - 3.0081
     - 2.9754
     - 3.0415
   * - 68
     - 32.6
     - 14.7
     - 2.2920
     - 3.0082
     - 2.9753
     - 3.0419
   * - 69
     - 8.2
     - 12.1
     - 2.3080
     - 3.0077
     - 2.9753
     - 3.0414
   * - 70
     - 32.1
     - 14.4
     - 2.3140
     - 3.0083
     - 2.9755
     - 3.0418
   * - 71
     - 44.4
     - 19.0
     - 2.2710
     - 3.0081
     - 2.9755
     - 3.0415
   * - 72
     - 37.4
     - 6.3
     - 2.3160
     - 3.0082
     - 2.9755
     - 3.0415
   * - 73
     - 48.9
     - 3.4
     - 2.3140
     - 3.0082
     - 2.9755
     - 3.0418
   * - 74
     - 17.3
     - 56.6
     - 2.3000
     - 3.0081
     - 2.9754
     - 3.0415
   * - 75
     - 4.5
     - 2.9
     - 2.3060
     - 3.0069
     - 2.9759
     - 3.0391
   * - 76
     - 57.5
     - 41.0
     - 2.3170
     - 3.0081
     - 2.9754
     - 3.0415
   * - 77
     - 49.3
     - 34.7
     - 2.2790
     - 3.0081
     - 2.9752
     - 3.0415
   * - 78
     - 30.9
     - 9.7
     - 2.2970
     - 3.0082
     - 2.9755
     - 3.0418
   * - 79
     - 33.7
     - 40.6
     - 2.3000
     - 3.0082
     - 2.9754
     - 3.0415
   * - 80
     - 58.2
     - 48.6
     - 2.3070
     - 3.0081
     - 2.9754
     - 3.0415
   * - 81
     - 36.9
     - 6.6
     - 2.2740
     - 3.0081
     - 2.9752
     - 3.0415
   * - 82
     - 14.8
     - 28.2
     - 2.2940
     - 3.0082
     - 2.9754
     - 3.0415
   * - 83
     - 21.8
     - 27.5
     - 2.2950
     - 3.0081
     - 2.9752
     - 3.0415
   * - 84
     - 59.1
     - 32.1
     - 2.2680
     - 3.0081
     - 2.9752
     - 3.0415
   * - 85
     - 23.1
     - 21.6
     - 2.2900
     - 3.0079
     - 2.9753
     - 3.0415
   * - 86
     - 22.5
     - 55.9
     - 2.3080
     - 3.0079
     - 2.9753
     - 3.0415
   * - 87
     - 17.1
     - 34.6
     - 2.3100
     - 3.0082
     - 2.9752
     - 3.0418
   * - 88
     - 2.7
     - 41.2
     - 2.2750
     - 3.0065
     - 2.9780
     - 3.0346
   * - 89
     - 19.3
     - 53.8
     - 2.2740
     - 3.0080
     - 2.9752
     - 3.0415
   * - 90
     - 59.2
     - 29.7
     - 2.2910
     - 3.0081
     - 2.9752
     - 3.0415
   * - 91
     - 24.9
     - 8.6
     - 2.2820
     - 3.0082
     - 2.9752
     - 3.0417
   * - 92
     - 54.7
     - 13.9
     - 2.2850
     - 3.0082
     - 2.9755
     - 3.0418
   * - 93
     - 6.9
     - 13.3
     - 2.2950
     - 3.0084
     - 2.9752
     - 3.0413
   * - 94
     - 31.9
     - 10.9
     - 2.2780
     - 3.0081
     - 2.9753
     - 3.0415
   * - 95
     - 25.5
     - 49.1
     - 2.2940
     - 3.0081
     - 2.9754
     - 3.0415
   * - 96
     - 25.4
     - 28.8
     - 2.2680
     - 3.0081
     - 2.9752
     - 3.0415
   * - 97
     - 12.4
     - 17.3
     - 2.3090
     - 3.0084
     - 2.9754
     - 3.0419
   * - 98
     - 31.8
     - 30.0
     - 2.2960
     - 3.0082
     - 2.9755
     - 3.0419
   * - 99
     - 30.7
     - 4.5
     - 2.2810
     - 3.0083
     - 2.9754
     - 3.0418
   * - 100
     - 14.6
     - 55.4
     - 2.2980
     - 3.0083
     - 2.9756
     - 3.0417

Misses
------

Every run ended normally and every line of its log was read.
