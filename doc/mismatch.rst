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
     - 3.783
     - 2998
   * - 2
     - 2.123
     - 3014
   * - 3
     - 4.023
     - 3016
   * - 4
     - 3.232
     - 2998
   * - 5
     - 5.423
     - 3030
   * - 6
     - -2.149
     - 2980
   * - 7
     - -2.949
     - 2990
   * - 8
     - -4.56
     - 2975
   * - 9
     - -1.28
     - 3005
   * - 10
     - 3.662
     - 3010
   * - 11
     - 1.969
     - 3022
   * - 12
     - 5.158
     - 3028
   * - 13
     - 0.7978
     - 2992
   * - 14
     - -2.47
     - 2996
   * - 15
     - -2.455
     - 2984
   * - 16
     - 1.741
     - 3008
   * - 17
     - 2.464
     - 3011
   * - 18
     - -3.446
     - 2993
   * - 19
     - -3.29
     - 2990
   * - 20
     - 2.798
     - 3026
   * - 21
     - -1.7
     - 3000
   * - 22
     - 2.041
     - 2988
   * - 23
     - 5.55
     - 3024
   * - 24
     - -3.174
     - 2993
   * - 25
     - -0.035
     - 3001
   * - 26
     - 7.453
     - 3046
   * - 27
     - 3.215
     - 3018
   * - 28
     - 0.9016
     - 2996
   * - 29
     - -0.8791
     - 2993
   * - 30
     - -3.99
     - 2967
   * - 31
     - -2.036
     - 2983
   * - 32
     - -0.3078
     - 2986
   * - 33
     - -1.325
     - 2978
   * - 34
     - 3.106
     - 3014
   * - 35
     - 1.189
     - 2994
   * - 36
     - -4.262
     - 2989
   * - 37
     - -1.038
     - 2977
   * - 38
     - -3.071
     - 2984
   * - 39
     - 2.379
     - 3023
   * - 40
     - -2.522
     - 2993
   * - 41
     - 1.122
     - 3004
   * - 42
     - 3.927
     - 3019
   * - 43
     - 2.134
     - 3001
   * - 44
     - 2.81
     - 3009
   * - 45
     - 2.778
     - 3009
   * - 46
     - 1.334
     - 2992
   * - 47
     - -2.914
     - 2969
   * - 48
     - 0.0784
     - 2998
   * - 49
     - -1.879
     - 2984
   * - 50
     - -2.491
     - 2982
   * - least
     - -4.56
     - 2967
   * - greatest
     - 7.453
     - 3046
   * - mean
     - 0.4594
     - 3000
   * - sigma
     - 3.004
     - 17.1

signoff's rows over the samples:

* comparator_offset, met on the schematic: 3.004343 mV (at most 5) at fast, sigma of 50 samples
* trip_spread, met on the schematic: 17.10025 mV (at most 25) at fast, sigma of 50 samples


offset_slow
-----------

``signoff sim signoff/kavra.toml offset --corner slow --samples 50``, exit 0.

.. list-table::
   :header-rows: 1

   * - Sample
     - offset_mv
     - trip_mv
   * - 1
     - 3.97
     - 2999
   * - 2
     - 2.021
     - 3013
   * - 3
     - 2.628
     - 3009
   * - 4
     - 2.707
     - 2995
   * - 5
     - 6.035
     - 3033
   * - 6
     - -1.826
     - 2981
   * - 7
     - -2.764
     - 2990
   * - 8
     - -4.476
     - 2975
   * - 9
     - -0.7573
     - 3007
   * - 10
     - 3.391
     - 3008
   * - 11
     - 0.7455
     - 3016
   * - 12
     - 3.719
     - 3021
   * - 13
     - 0.5316
     - 2991
   * - 14
     - -2.158
     - 2998
   * - 15
     - -1.88
     - 2987
   * - 16
     - 1.526
     - 3006
   * - 17
     - 2.615
     - 3012
   * - 18
     - -3.904
     - 2991
   * - 19
     - -2.866
     - 2992
   * - 20
     - 3.007
     - 3027
   * - 21
     - -2.804
     - 2994
   * - 22
     - 2.53
     - 2990
   * - 23
     - 6.038
     - 3026
   * - 24
     - -2.912
     - 2994
   * - 25
     - 0.2079
     - 3002
   * - 26
     - 8.098
     - 3049
   * - 27
     - 2.39
     - 3014
   * - 28
     - 1.352
     - 2998
   * - 29
     - -1.291
     - 2991
   * - 30
     - -4.051
     - 2967
   * - 31
     - -1.596
     - 2985
   * - 32
     - -0.3885
     - 2986
   * - 33
     - -0.7577
     - 2981
   * - 34
     - 2.057
     - 3009
   * - 35
     - 1.699
     - 2997
   * - 36
     - -3.803
     - 2991
   * - 37
     - -0.5162
     - 2979
   * - 38
     - -3.489
     - 2982
   * - 39
     - 2.79
     - 3025
   * - 40
     - -2.083
     - 2995
   * - 41
     - 1.186
     - 3005
   * - 42
     - 3.778
     - 3018
   * - 43
     - 1.912
     - 3000
   * - 44
     - 3.145
     - 3010
   * - 45
     - 2.837
     - 3009
   * - 46
     - 1.007
     - 2991
   * - 47
     - -2.236
     - 2972
   * - 48
     - 0.893
     - 3001
   * - 49
     - -1.549
     - 2985
   * - 50
     - -2.504
     - 2982
   * - least
     - -4.476
     - 2967
   * - greatest
     - 8.098
     - 3049
   * - mean
     - 0.4841
     - 3000
   * - sigma
     - 2.924
     - 16.57

signoff's rows over the samples:

* comparator_offset, met on the schematic: 2.924235 mV (at most 5) at slow, sigma of 50 samples
* trip_spread, met on the schematic: 16.56732 mV (at most 25) at slow, sigma of 50 samples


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
     - 3.028
     - 66.36
     - 2.224
     - 41.75
     - 3.044
   * - 2
     - 3.007
     - 68.52
     - 2.162
     - 40.3
     - 3.046
   * - 3
     - 3.056
     - 73.5
     - 2.209
     - 40.58
     - 3.095
   * - 4
     - 3.065
     - 65.26
     - 2.264
     - 41.76
     - 3.093
   * - 5
     - 3.01
     - 70.14
     - 2.06
     - 40.32
     - 3.051
   * - 6
     - 2.978
     - 67.77
     - 2.121
     - 39.22
     - 3.001
   * - 7
     - 3.007
     - 69.85
     - 2.102
     - 41.49
     - 3.026
   * - 8
     - 3.003
     - 80.45
     - 2.105
     - 39.49
     - 3.051
   * - 9
     - 3.023
     - 65.48
     - 2.27
     - 40.34
     - 3.045
   * - 10
     - 3.029
     - 66.33
     - 2.227
     - 40.44
     - 3.045
   * - 11
     - 3.015
     - 66.62
     - 2.165
     - 40.38
     - 3.047
   * - 12
     - 3.032
     - 65.89
     - 2.166
     - 43
     - 3.052
   * - 13
     - 3.043
     - 65.15
     - 2.129
     - 42.57
     - 3.047
   * - 14
     - 3.061
     - 64.52
     - 2.264
     - 39.67
     - 3.091
   * - 15
     - 3.06
     - 69.03
     - 2.359
     - 41.82
     - 3.095
   * - 16
     - 3.037
     - 65.71
     - 2.221
     - 43.8
     - 3.045
   * - 17
     - 3.027
     - 66.35
     - 2.226
     - 40.18
     - 3.043
   * - 18
     - 3.017
     - 61.99
     - 2.166
     - 40.61
     - 3.048
   * - 19
     - 3.02
     - 62.47
     - 2.214
     - 40.27
     - 3.051
   * - 20
     - 3.006
     - 68.57
     - 2.163
     - 38.41
     - 3.045
   * - least
     - 2.978
     - 61.99
     - 2.06
     - 38.41
     - 3.001
   * - greatest
     - 3.065
     - 80.45
     - 2.359
     - 43.8
     - 3.095
   * - mean
     - 3.026
     - 67.5
     - 2.191
     - 40.82
     - 3.053
   * - sigma
     - 0.02259
     - 4.042
     - 0.07084
     - 1.323
     - 0.02363

signoff's rows over the samples:

* vout_avg, met on the schematic: 3.022497 V (at least 2.88, at most 3.12) at fast
* vout_avg_typical, met on the schematic: 3.022497 V (at least 2.88, at most 3.12) at fast
* ripple, met on the schematic: 66.374 mV (at most 150) at fast
* ripple_stretch, met on the schematic: 66.374 mV (at most 80) at fast
* startup, met on the schematic: 2.219036 us (at most 15) at fast
* startup_stretch, met on the schematic: 2.219036 us (at most 8) at fast
* supply_current, met on the schematic: 40.6795 uA (at most 50) at fast


regulate_slow
-------------

``signoff sim signoff/kavra.toml regulate --corner slow --samples 20``, exit 1.

.. list-table::
   :header-rows: 1

   * - Sample
     - vout_avg_v
     - ripple_mv
     - startup_us
     - supply_ua
     - vout_first_trip_v
   * - 1
     - 3.011
     - 49.22
     - 5.155
     - 22.31
     - 3.021
   * - 2
     - 2.994
     - 53.81
     - 4.973
     - 22.1
     - 3.008
   * - 3
     - 3.037
     - 54.04
     - 5.177
     - 22.02
     - 3.052
   * - 4
     - 3.044
     - 53.31
     - 5.289
     - 22.37
     - 3.049
   * - 5
     - 2.991
     - 54.27
     - 4.741
     - 22.18
     - 2.996
   * - 6
     - 2.963
     - 47.71
     - 4.883
     - 22.17
     - 2.972
   * - 7
     - 2.984
     - 48.69
     - 4.795
     - 22.48
     - 2.985
   * - 8
     - 2.986
     - 53.87
     - 4.837
     - 22.03
     - 2.994
   * - 9
     - 3.004
     - 50.6
     - 5.229
     - 21.97
     - 3.016
   * - 10
     - 3.02
     - 46.85
     - 5.165
     - 21.5
     - 3.038
   * - 11
     - 3
     - 48.73
     - 4.985
     - 21.75
     - 3.007
   * - 12
     - 3.002
     - 54.41
     - 5.087
     - 22.34
     - 3.011
   * - 13
     - 3.021
     - 52.81
     - 5.02
     - 22.43
     - 3.037
   * - 14
     - 3.039
     - 50.76
     - 5.317
     - 21.78
     - 3.06
   * - 15
     - 3.033
     - 47.06
     - 5.583
     - 22.05
     - 3.047
   * - 16
     - 3.001
     - 47.1
     - 5.069
     - 22.46
     - 3.022
   * - 17
     - 3.013
     - 46.58
     - 5.125
     - 21.8
     - 3.027
   * - 18
     - 3.005
     - 48.71
     - 4.982
     - 22.32
     - 3.012
   * - 19
     - 2.999
     - 47.71
     - 5.213
     - 21.88
     - 3.021
   * - 20
     - 2.992
     - 53.73
     - 4.928
     - 22.05
     - 3.005
   * - least
     - 2.963
     - 46.58
     - 4.741
     - 21.5
     - 2.972
   * - greatest
     - 3.044
     - 54.41
     - 5.583
     - 22.48
     - 3.06
   * - mean
     - 3.007
     - 50.5
     - 5.078
     - 22.1
     - 3.019
   * - sigma
     - 0.02079
     - 2.965
     - 0.2009
     - 0.2695
     - 0.02339

signoff's rows over the samples:

* vout_avg, met on the schematic: 3.004498 V (at least 2.88, at most 3.12) at slow
* vout_avg_typical, met on the schematic: 3.004498 V (at least 2.88, at most 3.12) at slow
* ripple, met on the schematic: 53.832 mV (at most 150) at slow
* ripple_stretch, met on the schematic: 53.832 mV (at most 80) at slow
* startup, met on the schematic: 5.079419 us (at most 15) at slow
* startup_stretch, met on the schematic: 5.079419 us (at most 8) at slow
* supply_current, met on the schematic: 22.09032 uA (at most 50) at slow

Misses
------

Every sample met the average output, ripple and start-up limits.
