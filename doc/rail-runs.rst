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
     - 3.0178
     - 2.9960
     - 3.0398
   * - 0.0 to 4.0
     - 3.0076
     - 2.9817
     - 3.0382

Of 100 enables, 98 reached the first trip, with start-up from 3.239 to 3.288 us (median 3.264 us) and average output from 3.0044 to 3.0083 V. Enables whose on time was shorter than the start-up, so that they ended before the first trip: 2.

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
     - 3.0073
     - 2.9818
     - 3.0331
   * - 2
     - 5.4
     - 19.6
     - 3.2850
     - 3.0073
     - 2.9818
     - 3.0325
   * - 3
     - 7.2
     - 39.7
     - 3.2840
     - 3.0075
     - 2.9819
     - 3.0333
   * - 4
     - 7.0
     - 28.1
     - 3.2450
     - 3.0077
     - 2.9818
     - 3.0331
   * - 5
     - 22.5
     - 56.2
     - 3.2630
     - 3.0076
     - 2.9819
     - 3.0334
   * - 6
     - 9.1
     - 8.7
     - 3.2650
     - 3.0075
     - 2.9819
     - 3.0332
   * - 7
     - 47.4
     - 24.0
     - 3.2450
     - 3.0075
     - 2.9818
     - 3.0332
   * - 8
     - 20.2
     - 14.7
     - 3.2830
     - 3.0076
     - 2.9819
     - 3.0333
   * - 9
     - 16.4
     - 34.8
     - 3.2860
     - 3.0074
     - 2.9817
     - 3.0331
   * - 10
     - 14.1
     - 17.7
     - 3.2810
     - 3.0074
     - 2.9817
     - 3.0330
   * - 11
     - 7.5
     - 16.2
     - 3.2530
     - 3.0075
     - 2.9820
     - 3.0333
   * - 12
     - 23.3
     - 32.5
     - 3.2550
     - 3.0074
     - 2.9818
     - 3.0331
   * - 13
     - 46.1
     - 45.4
     - 3.2810
     - 3.0075
     - 2.9817
     - 3.0332
   * - 14
     - 55.3
     - 20.5
     - 3.2790
     - 3.0075
     - 2.9819
     - 3.0332
   * - 15
     - 8.7
     - 57.4
     - 3.2450
     - 3.0075
     - 2.9818
     - 3.0331
   * - 16
     - 14.2
     - 56.4
     - 3.2560
     - 3.0073
     - 2.9817
     - 3.0331
   * - 17
     - 24.5
     - 30.7
     - 3.2810
     - 3.0075
     - 2.9817
     - 3.0331
   * - 18
     - 5.5
     - 47.1
     - 3.2880
     - 3.0080
     - 2.9820
     - 3.0329
   * - 19
     - 55.6
     - 12.5
     - 3.2750
     - 3.0075
     - 2.9818
     - 3.0332
   * - 20
     - 35.9
     - 26.7
     - 3.2420
     - 3.0076
     - 2.9819
     - 3.0333
   * - 21
     - 49.1
     - 46.0
     - 3.2390
     - 3.0075
     - 2.9818
     - 3.0332
   * - 22
     - 17.5
     - 17.4
     - 3.2460
     - 3.0074
     - 2.9817
     - 3.0331
   * - 23
     - 31.1
     - 34.8
     - 3.2720
     - 3.0074
     - 2.9817
     - 3.0331
   * - 24
     - 27.1
     - 57.5
     - 3.2680
     - 3.0074
     - 2.9816
     - 3.0331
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
     - 3.0075
     - 2.9818
     - 3.0331
   * - 27
     - 14.6
     - 57.6
     - 3.2430
     - 3.0076
     - 2.9819
     - 3.0333
   * - 28
     - 27.7
     - 24.4
     - 3.2700
     - 3.0075
     - 2.9816
     - 3.0333
   * - 29
     - 31.2
     - 49.9
     - 3.2880
     - 3.0076
     - 2.9819
     - 3.0332
   * - 30
     - 40.4
     - 18.3
     - 3.2660
     - 3.0075
     - 2.9818
     - 3.0332
   * - 31
     - 22.3
     - 26.2
     - 3.2840
     - 3.0076
     - 2.9819
     - 3.0333
   * - 32
     - 30.2
     - 13.6
     - 3.2650
     - 3.0075
     - 2.9819
     - 3.0332
   * - 33
     - 24.2
     - 19.6
     - 3.2480
     - 3.0076
     - 2.9819
     - 3.0333
   * - 34
     - 7.6
     - 58.3
     - 3.2630
     - 3.0074
     - 2.9821
     - 3.0334
   * - 35
     - 27.7
     - 20.2
     - 3.2820
     - 3.0077
     - 2.9819
     - 3.0334
   * - 36
     - 16.0
     - 53.7
     - 3.2680
     - 3.0072
     - 2.9816
     - 3.0331
   * - 37
     - 8.8
     - 44.3
     - 3.2480
     - 3.0076
     - 2.9820
     - 3.0333
   * - 38
     - 19.8
     - 27.6
     - 3.2860
     - 3.0074
     - 2.9817
     - 3.0331
   * - 39
     - 47.2
     - 46.9
     - 3.2560
     - 3.0075
     - 2.9817
     - 3.0332
   * - 40
     - 3.7
     - 15.3
     - 3.2510
     - 3.0081
     - 2.9847
     - 3.0310
   * - 41
     - 7.7
     - 29.6
     - 3.2390
     - 3.0075
     - 2.9818
     - 3.0331
   * - 42
     - 20.4
     - 21.0
     - 3.2820
     - 3.0076
     - 2.9820
     - 3.0334
   * - 43
     - 13.1
     - 45.1
     - 3.2850
     - 3.0074
     - 2.9818
     - 3.0332
   * - 44
     - 5.9
     - 54.5
     - 3.2730
     - 3.0067
     - 2.9820
     - 3.0329
   * - 45
     - 5.0
     - 2.1
     - 3.2390
     - 3.0083
     - 2.9831
     - 3.0331
   * - 46
     - 55.4
     - 30.7
     - 3.2660
     - 3.0075
     - 2.9818
     - 3.0332
   * - 47
     - 43.5
     - 27.1
     - 3.2670
     - 3.0075
     - 2.9817
     - 3.0332
   * - 48
     - 31.1
     - 42.8
     - 3.2440
     - 3.0075
     - 2.9819
     - 3.0332
   * - 49
     - 33.3
     - 20.2
     - 3.2680
     - 3.0074
     - 2.9816
     - 3.0331
   * - 50
     - 3.4
     - 20.9
     - 3.2620
     - 3.0044
     - 2.9833
     - 3.0237
   * - 51
     - 36.6
     - 24.8
     - 3.2720
     - 3.0074
     - 2.9817
     - 3.0332
   * - 52
     - 13.6
     - 38.7
     - 3.2880
     - 3.0076
     - 2.9819
     - 3.0332
   * - 53
     - 58.0
     - 46.1
     - 3.2600
     - 3.0075
     - 2.9819
     - 3.0332
   * - 54
     - 10.2
     - 35.8
     - 3.2660
     - 3.0074
     - 2.9818
     - 3.0331
   * - 55
     - 53.9
     - 23.0
     - 3.2820
     - 3.0076
     - 2.9819
     - 3.0334
   * - 56
     - 11.1
     - 54.5
     - 3.2440
     - 3.0075
     - 2.9819
     - 3.0332
   * - 57
     - 49.1
     - 58.5
     - 3.2640
     - 3.0076
     - 2.9819
     - 3.0333
   * - 58
     - 49.1
     - 57.8
     - 3.2680
     - 3.0075
     - 2.9816
     - 3.0332
   * - 59
     - 36.8
     - 11.4
     - 3.2400
     - 3.0074
     - 2.9817
     - 3.0332
   * - 60
     - 46.1
     - 19.2
     - 3.2440
     - 3.0075
     - 2.9819
     - 3.0332
   * - 61
     - 34.8
     - 47.9
     - 3.2650
     - 3.0075
     - 2.9819
     - 3.0332
   * - 62
     - 53.8
     - 21.0
     - 3.2630
     - 3.0076
     - 2.9819
     - 3.0334
   * - 63
     - 8.0
     - 28.4
     - 3.2420
     - 3.0078
     - 2.9821
     - 3.0333
   * - 64
     - 26.9
     - 38.6
     - 3.2400
     - 3.0074
     - 2.9817
     - 3.0331
   * - 65
     - 39.9
     - 33.8
     - 3.2880
     - 3.0076
     - 2.9819
     - 3.0332
   * - 66
     - 58.9
     - 40.6
     - 3.2710
     - 3.0075
     - 2.9817
     - 3.0332
   * - 67
     - 32.2
     - 10.3
     - 3.2440
     - 3.0075
     - 2.9819
     - 3.0332
   * - 68
     - 32.6
     - 14.7
     - 3.2420
     - 3.0076
     - 2.9819
     - 3.0333
   * - 69
     - 8.2
     - 12.1
     - 3.2580
     - 3.0077
     - 2.9821
     - 3.0333
   * - 70
     - 32.1
     - 14.4
     - 3.2640
     - 3.0076
     - 2.9819
     - 3.0333
   * - 71
     - 44.4
     - 19.0
     - 3.2710
     - 3.0075
     - 2.9817
     - 3.0332
   * - 72
     - 37.4
     - 6.3
     - 3.2660
     - 3.0075
     - 2.9818
     - 3.0332
   * - 73
     - 48.9
     - 3.4
     - 3.2640
     - 3.0076
     - 2.9819
     - 3.0333
   * - 74
     - 17.3
     - 56.6
     - 3.2500
     - 3.0075
     - 2.9818
     - 3.0331
   * - 75
     - 4.5
     - 2.9
     - 3.2560
     - 3.0070
     - 2.9832
     - 3.0330
   * - 76
     - 57.5
     - 41.0
     - 3.2670
     - 3.0075
     - 2.9817
     - 3.0332
   * - 77
     - 49.3
     - 34.7
     - 3.2790
     - 3.0075
     - 2.9819
     - 3.0332
   * - 78
     - 30.9
     - 9.7
     - 3.2470
     - 3.0076
     - 2.9819
     - 3.0334
   * - 79
     - 33.7
     - 40.6
     - 3.2500
     - 3.0075
     - 2.9818
     - 3.0332
   * - 80
     - 58.2
     - 48.6
     - 3.2570
     - 3.0076
     - 2.9819
     - 3.0334
   * - 81
     - 36.9
     - 6.6
     - 3.2740
     - 3.0076
     - 2.9819
     - 3.0333
   * - 82
     - 14.8
     - 28.2
     - 3.2440
     - 3.0075
     - 2.9819
     - 3.0332
   * - 83
     - 21.8
     - 27.5
     - 3.2450
     - 3.0075
     - 2.9818
     - 3.0331
   * - 84
     - 59.1
     - 32.1
     - 3.2680
     - 3.0075
     - 2.9816
     - 3.0332
   * - 85
     - 23.1
     - 21.6
     - 3.2400
     - 3.0075
     - 2.9817
     - 3.0331
   * - 86
     - 22.5
     - 55.9
     - 3.2580
     - 3.0076
     - 2.9819
     - 3.0333
   * - 87
     - 17.1
     - 34.6
     - 3.2600
     - 3.0075
     - 2.9819
     - 3.0332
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
     - 3.0075
     - 2.9819
     - 3.0333
   * - 90
     - 59.2
     - 29.7
     - 3.2410
     - 3.0076
     - 2.9819
     - 3.0334
   * - 91
     - 24.9
     - 8.6
     - 3.2820
     - 3.0076
     - 2.9819
     - 3.0334
   * - 92
     - 54.7
     - 13.9
     - 3.2850
     - 3.0075
     - 2.9818
     - 3.0332
   * - 93
     - 6.9
     - 13.3
     - 3.2450
     - 3.0074
     - 2.9818
     - 3.0331
   * - 94
     - 31.9
     - 10.9
     - 3.2780
     - 3.0076
     - 2.9819
     - 3.0333
   * - 95
     - 25.5
     - 49.1
     - 3.2440
     - 3.0075
     - 2.9819
     - 3.0332
   * - 96
     - 25.4
     - 28.8
     - 3.2680
     - 3.0074
     - 2.9816
     - 3.0331
   * - 97
     - 12.4
     - 17.3
     - 3.2590
     - 3.0074
     - 2.9819
     - 3.0333
   * - 98
     - 31.8
     - 30.0
     - 3.2460
     - 3.0075
     - 2.9817
     - 3.0331
   * - 99
     - 30.7
     - 4.5
     - 3.2810
     - 3.0074
     - 2.9817
     - 3.0331
   * - 100
     - 14.6
     - 55.4
     - 3.2480
     - 3.0075
     - 2.9819
     - 3.0333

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
     - 3.0128
     - 2.9995
     - 3.0264
   * - 0.0 to 4.0
     - 3.0052
     - 2.9884
     - 3.0222

Of 100 enables, 94 reached the first trip, with start-up from 5.341 to 5.390 us (median 5.366 us) and average output from 3.0040 to 3.0061 V. Enables whose on time was shorter than the start-up, so that they ended before the first trip: 6.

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
     - 3.0048
     - 2.9890
     - 3.0211
   * - 2
     - 5.4
     - 19.6
     - 5.3850
     - 3.0049
     - 3.0032
     - 3.0066
   * - 3
     - 7.2
     - 39.7
     - 5.3840
     - 3.0058
     - 2.9892
     - 3.0212
   * - 4
     - 7.0
     - 28.1
     - 5.3450
     - 3.0047
     - 2.9893
     - 3.0213
   * - 5
     - 22.5
     - 56.2
     - 5.3630
     - 3.0050
     - 2.9884
     - 3.0213
   * - 6
     - 9.1
     - 8.7
     - 5.3650
     - 3.0050
     - 2.9887
     - 3.0210
   * - 7
     - 47.4
     - 24.0
     - 5.3450
     - 3.0051
     - 2.9884
     - 3.0213
   * - 8
     - 20.2
     - 14.7
     - 5.3830
     - 3.0051
     - 2.9884
     - 3.0213
   * - 9
     - 16.4
     - 34.8
     - 5.3860
     - 3.0052
     - 2.9884
     - 3.0213
   * - 10
     - 14.1
     - 17.7
     - 5.3810
     - 3.0050
     - 2.9885
     - 3.0211
   * - 11
     - 7.5
     - 16.2
     - 5.3530
     - 3.0040
     - 2.9888
     - 3.0208
   * - 12
     - 23.3
     - 32.5
     - 5.3550
     - 3.0050
     - 2.9884
     - 3.0213
   * - 13
     - 46.1
     - 45.4
     - 5.3810
     - 3.0051
     - 2.9884
     - 3.0213
   * - 14
     - 55.3
     - 20.5
     - 5.3790
     - 3.0051
     - 2.9884
     - 3.0213
   * - 15
     - 8.7
     - 57.4
     - 5.3450
     - 3.0050
     - 2.9893
     - 3.0213
   * - 16
     - 14.2
     - 56.4
     - 5.3560
     - 3.0050
     - 2.9886
     - 3.0212
   * - 17
     - 24.5
     - 30.7
     - 5.3810
     - 3.0051
     - 2.9884
     - 3.0213
   * - 18
     - 5.5
     - 47.1
     - 5.3880
     - 3.0061
     - 2.9945
     - 3.0186
   * - 19
     - 55.6
     - 12.5
     - 5.3750
     - 3.0052
     - 2.9884
     - 3.0213
   * - 20
     - 35.9
     - 26.7
     - 5.3420
     - 3.0050
     - 2.9884
     - 3.0213
   * - 21
     - 49.1
     - 46.0
     - 5.3890
     - 3.0051
     - 2.9884
     - 3.0213
   * - 22
     - 17.5
     - 17.4
     - 5.3460
     - 3.0050
     - 2.9884
     - 3.0213
   * - 23
     - 31.1
     - 34.8
     - 5.3720
     - 3.0051
     - 2.9884
     - 3.0213
   * - 24
     - 27.1
     - 57.5
     - 5.3680
     - 3.0051
     - 2.9884
     - 3.0213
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
     - 5.3450
     - 3.0050
     - 2.9884
     - 3.0213
   * - 27
     - 14.6
     - 57.6
     - 5.3430
     - 3.0049
     - 2.9885
     - 3.0211
   * - 28
     - 27.7
     - 24.4
     - 5.3700
     - 3.0050
     - 2.9884
     - 3.0213
   * - 29
     - 31.2
     - 49.9
     - 5.3880
     - 3.0052
     - 2.9884
     - 3.0213
   * - 30
     - 40.4
     - 18.3
     - 5.3660
     - 3.0051
     - 2.9884
     - 3.0213
   * - 31
     - 22.3
     - 26.2
     - 5.3840
     - 3.0052
     - 2.9884
     - 3.0213
   * - 32
     - 30.2
     - 13.6
     - 5.3650
     - 3.0051
     - 2.9884
     - 3.0213
   * - 33
     - 24.2
     - 19.6
     - 5.3480
     - 3.0051
     - 2.9884
     - 3.0213
   * - 34
     - 7.6
     - 58.3
     - 5.3630
     - 3.0043
     - 2.9885
     - 3.0210
   * - 35
     - 27.7
     - 20.2
     - 5.3820
     - 3.0050
     - 2.9884
     - 3.0213
   * - 36
     - 16.0
     - 53.7
     - 5.3680
     - 3.0050
     - 2.9885
     - 3.0212
   * - 37
     - 8.8
     - 44.3
     - 5.3480
     - 3.0049
     - 2.9891
     - 3.0212
   * - 38
     - 19.8
     - 27.6
     - 5.3860
     - 3.0052
     - 2.9884
     - 3.0213
   * - 39
     - 47.2
     - 46.9
     - 5.3560
     - 3.0051
     - 2.9884
     - 3.0213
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
     - 3.0051
     - 2.9888
     - 3.0209
   * - 42
     - 20.4
     - 21.0
     - 5.3820
     - 3.0051
     - 2.9884
     - 3.0213
   * - 43
     - 13.1
     - 45.1
     - 5.3850
     - 3.0054
     - 2.9891
     - 3.0213
   * - 44
     - 5.9
     - 54.5
     - 5.3730
     - 3.0044
     - 2.9884
     - 3.0204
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
     - 3.0051
     - 2.9884
     - 3.0213
   * - 47
     - 43.5
     - 27.1
     - 5.3670
     - 3.0051
     - 2.9884
     - 3.0213
   * - 48
     - 31.1
     - 42.8
     - 5.3440
     - 3.0050
     - 2.9884
     - 3.0213
   * - 49
     - 33.3
     - 20.2
     - 5.3680
     - 3.0051
     - 2.9884
     - 3.0213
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
     - 3.0051
     - 2.9884
     - 3.0213
   * - 52
     - 13.6
     - 38.7
     - 5.3880
     - 3.0054
     - 2.9889
     - 3.0213
   * - 53
     - 58.0
     - 46.1
     - 5.3600
     - 3.0051
     - 2.9884
     - 3.0214
   * - 54
     - 10.2
     - 35.8
     - 5.3660
     - 3.0048
     - 2.9886
     - 3.0209
   * - 55
     - 53.9
     - 23.0
     - 5.3820
     - 3.0051
     - 2.9884
     - 3.0213
   * - 56
     - 11.1
     - 54.5
     - 5.3440
     - 3.0046
     - 2.9884
     - 3.0208
   * - 57
     - 49.1
     - 58.5
     - 5.3640
     - 3.0051
     - 2.9884
     - 3.0213
   * - 58
     - 49.1
     - 57.8
     - 5.3680
     - 3.0051
     - 2.9884
     - 3.0213
   * - 59
     - 36.8
     - 11.4
     - 5.3900
     - 3.0051
     - 2.9884
     - 3.0213
   * - 60
     - 46.1
     - 19.2
     - 5.3440
     - 3.0051
     - 2.9884
     - 3.0213
   * - 61
     - 34.8
     - 47.9
     - 5.3650
     - 3.0051
     - 2.9884
     - 3.0213
   * - 62
     - 53.8
     - 21.0
     - 5.3630
     - 3.0051
     - 2.9884
     - 3.0213
   * - 63
     - 8.0
     - 28.4
     - 5.3420
     - 3.0046
     - 2.9885
     - 3.0207
   * - 64
     - 26.9
     - 38.6
     - 5.3900
     - 3.0052
     - 2.9884
     - 3.0213
   * - 65
     - 39.9
     - 33.8
     - 5.3880
     - 3.0051
     - 2.9884
     - 3.0213
   * - 66
     - 58.9
     - 40.6
     - 5.3710
     - 3.0051
     - 2.9884
     - 3.0213
   * - 67
     - 32.2
     - 10.3
     - 5.3440
     - 3.0051
     - 2.9884
     - 3.0213
   * - 68
     - 32.6
     - 14.7
     - 5.3420
     - 3.0051
     - 2.9884
     - 3.0213
   * - 69
     - 8.2
     - 12.1
     - 5.3580
     - 3.0043
     - 2.9884
     - 3.0206
   * - 70
     - 32.1
     - 14.4
     - 5.3640
     - 3.0051
     - 2.9884
     - 3.0213
   * - 71
     - 44.4
     - 19.0
     - 5.3710
     - 3.0051
     - 2.9884
     - 3.0213
   * - 72
     - 37.4
     - 6.3
     - 5.3660
     - 3.0051
     - 2.9884
     - 3.0213
   * - 73
     - 48.9
     - 3.4
     - 5.3640
     - 3.0051
     - 2.9884
     - 3.0213
   * - 74
     - 17.3
     - 56.6
     - 5.3500
     - 3.0050
     - 2.9884
     - 3.0213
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
     - 3.0051
     - 2.9884
     - 3.0213
   * - 77
     - 49.3
     - 34.7
     - 5.3790
     - 3.0051
     - 2.9884
     - 3.0213
   * - 78
     - 30.9
     - 9.7
     - 5.3470
     - 3.0050
     - 2.9884
     - 3.0213
   * - 79
     - 33.7
     - 40.6
     - 5.3500
     - 3.0051
     - 2.9884
     - 3.0213
   * - 80
     - 58.2
     - 48.6
     - 5.3570
     - 3.0051
     - 2.9884
     - 3.0213
   * - 81
     - 36.9
     - 6.6
     - 5.3740
     - 3.0051
     - 2.9884
     - 3.0213
   * - 82
     - 14.8
     - 28.2
     - 5.3440
     - 3.0048
     - 2.9884
     - 3.0211
   * - 83
     - 21.8
     - 27.5
     - 5.3450
     - 3.0051
     - 2.9884
     - 3.0213
   * - 84
     - 59.1
     - 32.1
     - 5.3680
     - 3.0051
     - 2.9884
     - 3.0213
   * - 85
     - 23.1
     - 21.6
     - 5.3900
     - 3.0051
     - 2.9884
     - 3.0213
   * - 86
     - 22.5
     - 55.9
     - 5.3580
     - 3.0049
     - 2.9884
     - 3.0213
   * - 87
     - 17.1
     - 34.6
     - 5.3600
     - 3.0051
     - 2.9884
     - 3.0214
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
     - 3.0052
     - 2.9884
     - 3.0213
   * - 90
     - 59.2
     - 29.7
     - 5.3410
     - 3.0051
     - 2.9884
     - 3.0213
   * - 91
     - 24.9
     - 8.6
     - 5.3820
     - 3.0050
     - 2.9884
     - 3.0213
   * - 92
     - 54.7
     - 13.9
     - 5.3850
     - 3.0052
     - 2.9884
     - 3.0214
   * - 93
     - 6.9
     - 13.3
     - 5.3450
     - 3.0048
     - 2.9893
     - 3.0213
   * - 94
     - 31.9
     - 10.9
     - 5.3780
     - 3.0052
     - 2.9884
     - 3.0213
   * - 95
     - 25.5
     - 49.1
     - 5.3440
     - 3.0050
     - 2.9884
     - 3.0213
   * - 96
     - 25.4
     - 28.8
     - 5.3680
     - 3.0051
     - 2.9884
     - 3.0213
   * - 97
     - 12.4
     - 17.3
     - 5.3590
     - 3.0046
     - 2.9884
     - 3.0213
   * - 98
     - 31.8
     - 30.0
     - 5.3460
     - 3.0051
     - 2.9884
     - 3.0213
   * - 99
     - 30.7
     - 4.5
     - 5.3810
     - 3.0051
     - 2.9884
     - 3.0213
   * - 100
     - 14.6
     - 55.4
     - 5.3480
     - 3.0050
     - 2.9884
     - 3.0213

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
     - 3.0204
     - 2.9920
     - 3.0495
   * - 0.0 to 4.0
     - 3.0072
     - 2.9743
     - 3.0407

Of 100 enables, 100 reached the first trip, with start-up from 2.271 to 2.320 us (median 2.295 us) and average output from 3.0043 to 3.0076 V. Enables whose on time was shorter than the start-up, so that they ended before the first trip: 0.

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
     - 3.0069
     - 2.9745
     - 3.0408
   * - 2
     - 5.4
     - 19.6
     - 2.2850
     - 3.0064
     - 2.9744
     - 3.0404
   * - 3
     - 7.2
     - 39.7
     - 2.2840
     - 3.0072
     - 2.9745
     - 3.0405
   * - 4
     - 7.0
     - 28.1
     - 2.2950
     - 3.0071
     - 2.9748
     - 3.0406
   * - 5
     - 22.5
     - 56.2
     - 2.3130
     - 3.0072
     - 2.9743
     - 3.0407
   * - 6
     - 9.1
     - 8.7
     - 2.3150
     - 3.0071
     - 2.9744
     - 3.0407
   * - 7
     - 47.4
     - 24.0
     - 2.2950
     - 3.0072
     - 2.9743
     - 3.0407
   * - 8
     - 20.2
     - 14.7
     - 2.2830
     - 3.0072
     - 2.9744
     - 3.0407
   * - 9
     - 16.4
     - 34.8
     - 2.2860
     - 3.0069
     - 2.9742
     - 3.0407
   * - 10
     - 14.1
     - 17.7
     - 2.2810
     - 3.0069
     - 2.9742
     - 3.0406
   * - 11
     - 7.5
     - 16.2
     - 2.3030
     - 3.0062
     - 2.9742
     - 3.0404
   * - 12
     - 23.3
     - 32.5
     - 2.3050
     - 3.0073
     - 2.9744
     - 3.0407
   * - 13
     - 46.1
     - 45.4
     - 2.2810
     - 3.0072
     - 2.9742
     - 3.0407
   * - 14
     - 55.3
     - 20.5
     - 2.2790
     - 3.0073
     - 2.9744
     - 3.0407
   * - 15
     - 8.7
     - 57.4
     - 2.2950
     - 3.0072
     - 2.9743
     - 3.0406
   * - 16
     - 14.2
     - 56.4
     - 2.3060
     - 3.0073
     - 2.9743
     - 3.0406
   * - 17
     - 24.5
     - 30.7
     - 2.2810
     - 3.0071
     - 2.9742
     - 3.0407
   * - 18
     - 5.5
     - 47.1
     - 2.2880
     - 3.0072
     - 2.9748
     - 3.0406
   * - 19
     - 55.6
     - 12.5
     - 2.2750
     - 3.0072
     - 2.9743
     - 3.0407
   * - 20
     - 35.9
     - 26.7
     - 2.2920
     - 3.0071
     - 2.9743
     - 3.0407
   * - 21
     - 49.1
     - 46.0
     - 2.2890
     - 3.0072
     - 2.9743
     - 3.0407
   * - 22
     - 17.5
     - 17.4
     - 2.2960
     - 3.0072
     - 2.9743
     - 3.0406
   * - 23
     - 31.1
     - 34.8
     - 2.2720
     - 3.0071
     - 2.9743
     - 3.0407
   * - 24
     - 27.1
     - 57.5
     - 2.3180
     - 3.0072
     - 2.9744
     - 3.0407
   * - 25
     - 3.2
     - 59.1
     - 2.3120
     - 3.0071
     - 2.9777
     - 3.0376
   * - 26
     - 16.3
     - 33.8
     - 2.2950
     - 3.0070
     - 2.9743
     - 3.0407
   * - 27
     - 14.6
     - 57.6
     - 2.2930
     - 3.0072
     - 2.9742
     - 3.0406
   * - 28
     - 27.7
     - 24.4
     - 2.3200
     - 3.0072
     - 2.9744
     - 3.0408
   * - 29
     - 31.2
     - 49.9
     - 2.2880
     - 3.0072
     - 2.9744
     - 3.0407
   * - 30
     - 40.4
     - 18.3
     - 2.3160
     - 3.0071
     - 2.9743
     - 3.0407
   * - 31
     - 22.3
     - 26.2
     - 2.2840
     - 3.0071
     - 2.9743
     - 3.0407
   * - 32
     - 30.2
     - 13.6
     - 2.3150
     - 3.0072
     - 2.9744
     - 3.0407
   * - 33
     - 24.2
     - 19.6
     - 2.2980
     - 3.0071
     - 2.9744
     - 3.0407
   * - 34
     - 7.6
     - 58.3
     - 2.3130
     - 3.0072
     - 2.9743
     - 3.0405
   * - 35
     - 27.7
     - 20.2
     - 2.2820
     - 3.0071
     - 2.9744
     - 3.0407
   * - 36
     - 16.0
     - 53.7
     - 2.3180
     - 3.0073
     - 2.9744
     - 3.0407
   * - 37
     - 8.8
     - 44.3
     - 2.2980
     - 3.0072
     - 2.9744
     - 3.0407
   * - 38
     - 19.8
     - 27.6
     - 2.2860
     - 3.0071
     - 2.9742
     - 3.0407
   * - 39
     - 47.2
     - 46.9
     - 2.3060
     - 3.0072
     - 2.9743
     - 3.0407
   * - 40
     - 3.7
     - 15.3
     - 2.3010
     - 3.0064
     - 2.9746
     - 3.0377
   * - 41
     - 7.7
     - 29.6
     - 2.2890
     - 3.0069
     - 2.9747
     - 3.0405
   * - 42
     - 20.4
     - 21.0
     - 2.2820
     - 3.0073
     - 2.9744
     - 3.0407
   * - 43
     - 13.1
     - 45.1
     - 2.2850
     - 3.0070
     - 2.9742
     - 3.0406
   * - 44
     - 5.9
     - 54.5
     - 2.2730
     - 3.0067
     - 2.9746
     - 3.0404
   * - 45
     - 5.0
     - 2.1
     - 2.2890
     - 3.0063
     - 2.9747
     - 3.0395
   * - 46
     - 55.4
     - 30.7
     - 2.3160
     - 3.0072
     - 2.9743
     - 3.0407
   * - 47
     - 43.5
     - 27.1
     - 2.3170
     - 3.0072
     - 2.9744
     - 3.0407
   * - 48
     - 31.1
     - 42.8
     - 2.2940
     - 3.0072
     - 2.9744
     - 3.0407
   * - 49
     - 33.3
     - 20.2
     - 2.3180
     - 3.0073
     - 2.9744
     - 3.0407
   * - 50
     - 3.4
     - 20.9
     - 2.3120
     - 3.0071
     - 2.9766
     - 3.0376
   * - 51
     - 36.6
     - 24.8
     - 2.2720
     - 3.0071
     - 2.9743
     - 3.0407
   * - 52
     - 13.6
     - 38.7
     - 2.2880
     - 3.0070
     - 2.9744
     - 3.0406
   * - 53
     - 58.0
     - 46.1
     - 2.3100
     - 3.0072
     - 2.9743
     - 3.0407
   * - 54
     - 10.2
     - 35.8
     - 2.3160
     - 3.0070
     - 2.9743
     - 3.0406
   * - 55
     - 53.9
     - 23.0
     - 2.2820
     - 3.0072
     - 2.9744
     - 3.0407
   * - 56
     - 11.1
     - 54.5
     - 2.2940
     - 3.0073
     - 2.9744
     - 3.0407
   * - 57
     - 49.1
     - 58.5
     - 2.3140
     - 3.0072
     - 2.9744
     - 3.0408
   * - 58
     - 49.1
     - 57.8
     - 2.3180
     - 3.0072
     - 2.9744
     - 3.0407
   * - 59
     - 36.8
     - 11.4
     - 2.2900
     - 3.0073
     - 2.9744
     - 3.0408
   * - 60
     - 46.1
     - 19.2
     - 2.2940
     - 3.0073
     - 2.9744
     - 3.0407
   * - 61
     - 34.8
     - 47.9
     - 2.3150
     - 3.0072
     - 2.9744
     - 3.0407
   * - 62
     - 53.8
     - 21.0
     - 2.3130
     - 3.0072
     - 2.9743
     - 3.0407
   * - 63
     - 8.0
     - 28.4
     - 2.2920
     - 3.0068
     - 2.9743
     - 3.0406
   * - 64
     - 26.9
     - 38.6
     - 2.2900
     - 3.0072
     - 2.9744
     - 3.0408
   * - 65
     - 39.9
     - 33.8
     - 2.2880
     - 3.0073
     - 2.9744
     - 3.0407
   * - 66
     - 58.9
     - 40.6
     - 2.2710
     - 3.0072
     - 2.9743
     - 3.0407
   * - 67
     - 32.2
     - 10.3
     - 2.2940
     - 3.0072
     - 2.9744
     - 3.0407
   * - 68
     - 32.6
     - 14.7
     - 2.2920
     - 3.0071
     - 2.9743
     - 3.0407
   * - 69
     - 8.2
     - 12.1
     - 2.3080
     - 3.0076
     - 2.9745
     - 3.0407
   * - 70
     - 32.1
     - 14.4
     - 2.3140
     - 3.0072
     - 2.9744
     - 3.0408
   * - 71
     - 44.4
     - 19.0
     - 2.2710
     - 3.0072
     - 2.9743
     - 3.0407
   * - 72
     - 37.4
     - 6.3
     - 2.3160
     - 3.0072
     - 2.9743
     - 3.0407
   * - 73
     - 48.9
     - 3.4
     - 2.3140
     - 3.0072
     - 2.9744
     - 3.0408
   * - 74
     - 17.3
     - 56.6
     - 2.3000
     - 3.0073
     - 2.9745
     - 3.0408
   * - 75
     - 4.5
     - 2.9
     - 2.3060
     - 3.0070
     - 2.9748
     - 3.0406
   * - 76
     - 57.5
     - 41.0
     - 2.3170
     - 3.0072
     - 2.9744
     - 3.0407
   * - 77
     - 49.3
     - 34.7
     - 2.2790
     - 3.0072
     - 2.9744
     - 3.0407
   * - 78
     - 30.9
     - 9.7
     - 2.2970
     - 3.0072
     - 2.9744
     - 3.0408
   * - 79
     - 33.7
     - 40.6
     - 2.3000
     - 3.0073
     - 2.9744
     - 3.0408
   * - 80
     - 58.2
     - 48.6
     - 2.3070
     - 3.0072
     - 2.9742
     - 3.0407
   * - 81
     - 36.9
     - 6.6
     - 2.2740
     - 3.0072
     - 2.9744
     - 3.0407
   * - 82
     - 14.8
     - 28.2
     - 2.2940
     - 3.0073
     - 2.9744
     - 3.0407
   * - 83
     - 21.8
     - 27.5
     - 2.2950
     - 3.0070
     - 2.9743
     - 3.0407
   * - 84
     - 59.1
     - 32.1
     - 2.3180
     - 3.0072
     - 2.9744
     - 3.0407
   * - 85
     - 23.1
     - 21.6
     - 2.2900
     - 3.0073
     - 2.9744
     - 3.0408
   * - 86
     - 22.5
     - 55.9
     - 2.3080
     - 3.0073
     - 2.9744
     - 3.0407
   * - 87
     - 17.1
     - 34.6
     - 2.3100
     - 3.0072
     - 2.9743
     - 3.0406
   * - 88
     - 2.7
     - 41.2
     - 2.2750
     - 3.0043
     - 2.9759
     - 3.0324
   * - 89
     - 19.3
     - 53.8
     - 2.2740
     - 3.0070
     - 2.9744
     - 3.0407
   * - 90
     - 59.2
     - 29.7
     - 2.2910
     - 3.0072
     - 2.9744
     - 3.0407
   * - 91
     - 24.9
     - 8.6
     - 2.2820
     - 3.0072
     - 2.9744
     - 3.0407
   * - 92
     - 54.7
     - 13.9
     - 2.2850
     - 3.0072
     - 2.9742
     - 3.0407
   * - 93
     - 6.9
     - 13.3
     - 2.2950
     - 3.0072
     - 2.9748
     - 3.0406
   * - 94
     - 31.9
     - 10.9
     - 2.2780
     - 3.0073
     - 2.9744
     - 3.0408
   * - 95
     - 25.5
     - 49.1
     - 2.2940
     - 3.0072
     - 2.9744
     - 3.0407
   * - 96
     - 25.4
     - 28.8
     - 2.3180
     - 3.0072
     - 2.9744
     - 3.0407
   * - 97
     - 12.4
     - 17.3
     - 2.3090
     - 3.0071
     - 2.9744
     - 3.0407
   * - 98
     - 31.8
     - 30.0
     - 2.2960
     - 3.0071
     - 2.9743
     - 3.0407
   * - 99
     - 30.7
     - 4.5
     - 2.2810
     - 3.0071
     - 2.9742
     - 3.0407
   * - 100
     - 14.6
     - 55.4
     - 2.2980
     - 3.0073
     - 2.9744
     - 3.0407

Misses
------

Every run ended normally and every line of its log was read.
