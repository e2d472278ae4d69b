Mismatch
========

This file is written by ``make mismatch`` (tools/mismatch.sh and
tools/mismatch_report.py) and is not edited by hand. Each sample is one fixed-seed
draw of the kit's mismatch models over the whole netlist that the bench
simulates, drawn cells as extracted and the rest as schematic.

offset_fast
-----------

``signoff sim signoff/kavra.toml offset --corner fast --samples 50``, exit 0.

.. list-table::
   :header-rows: 1

   * - Sample
     - offset_mv
     - trip_mv
   * - 1
     - -1.626
     - 2989
   * - 2
     - 5.43
     - 3027
   * - 3
     - -6.827
     - 2961
   * - 4
     - 2.631
     - 3000
   * - 5
     - -3.495
     - 2980
   * - 6
     - -1.011
     - 2985
   * - 7
     - 3.035
     - 3026
   * - 8
     - 4.077
     - 3004
   * - 9
     - -3.099
     - 2972
   * - 10
     - 0.6989
     - 2996
   * - 11
     - 2.623
     - 3012
   * - 12
     - -0.616
     - 2996
   * - 13
     - 2.368
     - 3016
   * - 14
     - 2.562
     - 2996
   * - 15
     - 2.046
     - 2999
   * - 16
     - 0.0056
     - 2987
   * - 17
     - -0.151
     - 3001
   * - 18
     - 2.432
     - 3002
   * - 19
     - 1.721
     - 3003
   * - 20
     - 1.083
     - 2999
   * - 21
     - -2.278
     - 2985
   * - 22
     - 3.299
     - 3004
   * - 23
     - 2.998
     - 3007
   * - 24
     - 1.722
     - 3012
   * - 25
     - 3.883
     - 3020
   * - 26
     - -5.189
     - 2958
   * - 27
     - -2.475
     - 2978
   * - 28
     - -4.672
     - 2980
   * - 29
     - -1.79
     - 2993
   * - 30
     - 0.0114
     - 2982
   * - 31
     - -4.282
     - 2971
   * - 32
     - -7.785
     - 2949
   * - 33
     - 6.12
     - 3034
   * - 34
     - -5.573
     - 2982
   * - 35
     - -4.527
     - 2967
   * - 36
     - 0.3613
     - 3003
   * - 37
     - -4.2
     - 2976
   * - 38
     - -9.16
     - 2954
   * - 39
     - 7.734
     - 3033
   * - 40
     - 1.012
     - 3005
   * - 41
     - 2.674
     - 3020
   * - 42
     - 2.079
     - 2994
   * - 43
     - -1.303
     - 2998
   * - 44
     - -3.996
     - 2979
   * - 45
     - -3.538
     - 2972
   * - 46
     - -2.615
     - 2976
   * - 47
     - -2.425
     - 2995
   * - 48
     - 3.013
     - 3013
   * - 49
     - 5.403
     - 3040
   * - 50
     - 9.672
     - 3026
   * - least
     - -9.16
     - 2949
   * - greatest
     - 9.672
     - 3040
   * - mean
     - -0.03875
     - 2995
   * - sigma
     - 4.006
     - 21.35

signoff's rows over the samples:

* comparator_offset, met: 4.00586 mV (at most 5) at fast, sigma of 50 samples
* trip_spread, met: 21.35231 mV (at most 25) at fast, sigma of 50 samples


offset_slow
-----------

``signoff sim signoff/kavra.toml offset --corner slow --samples 50``, exit 0.

.. list-table::
   :header-rows: 1

   * - Sample
     - offset_mv
     - trip_mv
   * - 1
     - -1.291
     - 2991
   * - 2
     - 5.514
     - 3028
   * - 3
     - -6.055
     - 2965
   * - 4
     - 2.582
     - 3000
   * - 5
     - -2.401
     - 2985
   * - 6
     - -0.3163
     - 2988
   * - 7
     - 3.835
     - 3030
   * - 8
     - 3.104
     - 2999
   * - 9
     - -3.874
     - 2968
   * - 10
     - 0.2708
     - 2994
   * - 11
     - 3.058
     - 3014
   * - 12
     - 1.341
     - 3005
   * - 13
     - 3.218
     - 3020
   * - 14
     - 3.275
     - 2999
   * - 15
     - 3.135
     - 3004
   * - 16
     - -0.0393
     - 2986
   * - 17
     - 1.027
     - 3007
   * - 18
     - 2.438
     - 3002
   * - 19
     - 3.356
     - 3011
   * - 20
     - 0.8548
     - 2998
   * - 21
     - -2.211
     - 2985
   * - 22
     - 1.606
     - 2996
   * - 23
     - 3.993
     - 3011
   * - 24
     - 1.563
     - 3011
   * - 25
     - 2.989
     - 3015
   * - 26
     - -3.524
     - 2966
   * - 27
     - -0.9719
     - 2985
   * - 28
     - -3.925
     - 2983
   * - 29
     - -1.855
     - 2992
   * - 30
     - -0.6848
     - 2978
   * - 31
     - -4.712
     - 2969
   * - 32
     - -6.5
     - 2955
   * - 33
     - 4.84
     - 3027
   * - 34
     - -5.67
     - 2981
   * - 35
     - -5.364
     - 2963
   * - 36
     - -0.4545
     - 2999
   * - 37
     - -3.103
     - 2981
   * - 38
     - -7.319
     - 2963
   * - 39
     - 5.149
     - 3020
   * - 40
     - 1.334
     - 3007
   * - 41
     - 3.425
     - 3023
   * - 42
     - 2.658
     - 2997
   * - 43
     - -2.172
     - 2993
   * - 44
     - -2.99
     - 2984
   * - 45
     - -2.855
     - 2975
   * - 46
     - -1.753
     - 2980
   * - 47
     - -1.349
     - 3000
   * - 48
     - 1.817
     - 3007
   * - 49
     - 5.137
     - 3039
   * - 50
     - 7.909
     - 3017
   * - least
     - -7.319
     - 2955
   * - greatest
     - 7.909
     - 3039
   * - mean
     - 0.1607
     - 2996
   * - sigma
     - 3.575
     - 19.62

signoff's rows over the samples:

* comparator_offset, met: 3.574681 mV (at most 5) at slow, sigma of 50 samples
* trip_spread, met: 19.62296 mV (at most 25) at slow, sigma of 50 samples


regulate_fast
-------------

``signoff sim signoff/kavra.toml regulate --corner fast --samples 20``, exit 0.

.. list-table::
   :header-rows: 1

   * - Sample
     - vout_avg_v
     - ripple_mv
     - startup_us
     - supply_ua
     - vout_first_trip_v
   * - 1
     - 3.042
     - 80.8
     - 2.302
     - 48.06
     - 3.078
   * - 2
     - 2.992
     - 67.43
     - 2.335
     - 48.02
     - 2.996
   * - 3
     - 3.02
     - 66.05
     - 2.376
     - 47.19
     - 3.039
   * - 4
     - 3.005
     - 68.62
     - 2.462
     - 47.88
     - 3.044
   * - 5
     - 3.03
     - 66.38
     - 2.276
     - 49.58
     - 3.037
   * - 6
     - 3.026
     - 66.33
     - 2.221
     - 47.87
     - 3.043
   * - 7
     - 3.043
     - 68.98
     - 2.434
     - 56.31
     - 3.034
   * - 8
     - 3.089
     - 68.55
     - 2.228
     - 55.76
     - 3.081
   * - 9
     - 3.022
     - 66.58
     - 2.324
     - 49.86
     - 3.037
   * - 10
     - 2.986
     - 67.56
     - 2.274
     - 51.49
     - 2.996
   * - 11
     - 3.076
     - 64.33
     - 2.282
     - 49.72
     - 3.08
   * - 12
     - 3.024
     - 66.14
     - 2.32
     - 49.38
     - 3.042
   * - 13
     - 3.026
     - 66.55
     - 2.374
     - 50.1
     - 3.041
   * - 14
     - 3.013
     - 61.03
     - 2.364
     - 46.73
     - 3.043
   * - 15
     - 3.006
     - 68.17
     - 2.363
     - 47.39
     - 3.045
   * - 16
     - 3.024
     - 66.7
     - 2.176
     - 47.19
     - 3.041
   * - 17
     - 3.024
     - 66.55
     - 2.269
     - 51.45
     - 3.042
   * - 18
     - 3.002
     - 79.73
     - 2.309
     - 45.36
     - 3.046
   * - 19
     - 3.03
     - 66.22
     - 2.38
     - 49.22
     - 3.036
   * - 20
     - 2.978
     - 67.86
     - 2.276
     - 46.73
     - 2.994
   * - least
     - 2.978
     - 61.03
     - 2.176
     - 45.36
     - 2.994
   * - greatest
     - 3.089
     - 80.8
     - 2.462
     - 56.31
     - 3.081
   * - mean
     - 3.023
     - 68.03
     - 2.317
     - 49.27
     - 3.04
   * - sigma
     - 0.0266
     - 4.527
     - 0.07109
     - 2.81
     - 0.02396

signoff's rows over the samples:

* vout_avg, met on the schematic: 3.023225 V (at least 2.88, at most 3.12) at fast
* vout_avg_typical, met on the schematic: 3.023225 V (at least 2.88, at most 3.12) at fast
* ripple, met on the schematic: 66.518 mV (at most 150) at fast
* ripple_stretch, met on the schematic: 66.518 mV (at most 80) at fast
* startup, met on the schematic: 2.32222 us (at most 15) at fast
* startup_stretch, met on the schematic: 2.32222 us (at most 8) at fast
* supply_current, met on the schematic: 48.95852 uA (at most 50) at fast


regulate_slow
-------------

``signoff sim signoff/kavra.toml regulate --corner slow --samples 20``, exit 0.

.. list-table::
   :header-rows: 1

   * - Sample
     - vout_avg_v
     - ripple_mv
     - startup_us
     - supply_ua
     - vout_first_trip_v
   * - 1
     - 3.017
     - 51.93
     - 5.342
     - 23.64
     - 3.029
   * - 2
     - 2.976
     - 54.11
     - 5.523
     - 24.4
     - 2.99
   * - 3
     - 3.018
     - 49.9
     - 5.568
     - 24.08
     - 3.03
   * - 4
     - 2.99
     - 46.71
     - 5.874
     - 23.77
     - 3.01
   * - 5
     - 2.999
     - 49.5
     - 5.268
     - 23.99
     - 3.023
   * - 6
     - 2.997
     - 56.72
     - 5.159
     - 24.19
     - 3.008
   * - 7
     - 2.999
     - 53.31
     - 5.669
     - 24.11
     - 3.026
   * - 8
     - 3.042
     - 66.99
     - 5.121
     - 24.1
     - 3.063
   * - 9
     - 3.001
     - 50.25
     - 5.346
     - 24.24
     - 3.011
   * - 10
     - 2.956
     - 54.46
     - 5.273
     - 23.62
     - 2.978
   * - 11
     - 3.048
     - 52.28
     - 5.231
     - 23.86
     - 3.064
   * - 12
     - 2.996
     - 49.21
     - 5.396
     - 23.86
     - 3.006
   * - 13
     - 3.001
     - 51.87
     - 5.563
     - 23.85
     - 3.025
   * - 14
     - 2.992
     - 49.87
     - 5.516
     - 24.15
     - 3.013
   * - 15
     - 2.992
     - 50.49
     - 5.529
     - 23.98
     - 3.006
   * - 16
     - 3.01
     - 47.2
     - 5.032
     - 23.67
     - 3.023
   * - 17
     - 2.995
     - 48.59
     - 5.238
     - 23.95
     - 3.009
   * - 18
     - 2.988
     - 49.92
     - 5.415
     - 23.99
     - 3.008
   * - 19
     - 3.008
     - 52.19
     - 5.455
     - 25.01
     - 3.009
   * - 20
     - 2.961
     - 54.39
     - 5.244
     - 24.02
     - 2.97
   * - least
     - 2.956
     - 46.71
     - 5.032
     - 23.62
     - 2.97
   * - greatest
     - 3.048
     - 66.99
     - 5.874
     - 25.01
     - 3.064
   * - mean
     - 2.999
     - 51.99
     - 5.388
     - 24.02
     - 3.015
   * - sigma
     - 0.022
     - 4.354
     - 0.2036
     - 0.3085
     - 0.02269

signoff's rows over the samples:

* vout_avg, met on the schematic: 2.997394 V (at least 2.88, at most 3.12) at slow
* vout_avg_typical, met on the schematic: 2.997394 V (at least 2.88, at most 3.12) at slow
* ripple, met on the schematic: 48.275 mV (at most 150) at slow
* ripple_stretch, met on the schematic: 48.275 mV (at most 80) at slow
* startup, met on the schematic: 5.39603 us (at most 15) at slow
* startup_stretch, met on the schematic: 5.39603 us (at most 8) at slow
* supply_current, met on the schematic: 23.80578 uA (at most 50) at slow

Misses
------

Every sample met the average output, ripple and start-up limits.
