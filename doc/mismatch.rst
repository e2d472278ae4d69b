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
     - -0.6842
     - 2980
   * - 2
     - -1.162
     - 3000
   * - 3
     - 0.2672
     - 3011
   * - 4
     - -3.508
     - 2994
   * - 5
     - -0.283
     - 2981
   * - 6
     - 1.958
     - 3018
   * - 7
     - -1.276
     - 2980
   * - 8
     - 7.648
     - 3048
   * - 9
     - 4.64
     - 3010
   * - 10
     - 0.0741
     - 3000
   * - 11
     - -5.042
     - 2983
   * - 12
     - -5.273
     - 2969
   * - 13
     - -1.718
     - 2990
   * - 14
     - 2.591
     - 3003
   * - 15
     - 2.305
     - 3018
   * - 16
     - -2.043
     - 2982
   * - 17
     - -1.684
     - 2994
   * - 18
     - 0.4472
     - 3000
   * - 19
     - -0.1523
     - 2989
   * - 20
     - 1.831
     - 2989
   * - 21
     - -3.065
     - 2980
   * - 22
     - 5.387
     - 3029
   * - 23
     - -0.9225
     - 3001
   * - 24
     - 0.2654
     - 2991
   * - 25
     - 4.094
     - 3020
   * - 26
     - 0.5076
     - 2994
   * - 27
     - -0.4774
     - 2980
   * - 28
     - 3.268
     - 3023
   * - 29
     - 2.063
     - 3013
   * - 30
     - 2.345
     - 3016
   * - 31
     - 1.953
     - 3010
   * - 32
     - 3.419
     - 3019
   * - 33
     - 0.1001
     - 2988
   * - 34
     - -3.685
     - 2977
   * - 35
     - -1.635
     - 2971
   * - 36
     - 1.055
     - 3007
   * - 37
     - 1.209
     - 3004
   * - 38
     - -0.4555
     - 2979
   * - 39
     - -1.509
     - 2991
   * - 40
     - 3.886
     - 3021
   * - 41
     - 0.043
     - 3009
   * - 42
     - 1.452
     - 3008
   * - 43
     - -1.426
     - 2981
   * - 44
     - 1.256
     - 3000
   * - 45
     - -2.51
     - 2999
   * - 46
     - 0.5468
     - 3020
   * - 47
     - 5.647
     - 3014
   * - 48
     - 2.369
     - 3011
   * - 49
     - -0.5206
     - 2991
   * - 50
     - 6.941
     - 3026
   * - least
     - -5.273
     - 2969
   * - greatest
     - 7.648
     - 3048
   * - mean
     - 0.6107
     - 3000
   * - sigma
     - 2.811
     - 17.18

signoff's rows over the samples:

* comparator_offset, met on the schematic: 2.810817 mV (at most 5) at fast, sigma of 50 samples
* trip_spread, met on the schematic: 17.17611 mV (at most 25) at fast, sigma of 50 samples


offset_slow
-----------

``signoff sim signoff/kavra.toml offset --corner slow --samples 50``, exit 0.

.. list-table::
   :header-rows: 1

   * - Sample
     - offset_mv
     - trip_mv
   * - 1
     - -0.9831
     - 2978
   * - 2
     - -1.256
     - 3000
   * - 3
     - 0.1391
     - 3011
   * - 4
     - -3.232
     - 2995
   * - 5
     - -1.093
     - 2977
   * - 6
     - 2.05
     - 3018
   * - 7
     - -0.5633
     - 2983
   * - 8
     - 5.739
     - 3039
   * - 9
     - 4.984
     - 3012
   * - 10
     - 0.5271
     - 3002
   * - 11
     - -4.262
     - 2986
   * - 12
     - -6.266
     - 2964
   * - 13
     - -1.418
     - 2992
   * - 14
     - 3.35
     - 3007
   * - 15
     - 2.826
     - 3020
   * - 16
     - -1.108
     - 2986
   * - 17
     - -1.579
     - 2994
   * - 18
     - 0.3779
     - 2999
   * - 19
     - 0.417
     - 2991
   * - 20
     - 1.857
     - 2989
   * - 21
     - -3.409
     - 2978
   * - 22
     - 3.928
     - 3021
   * - 23
     - -1.264
     - 2999
   * - 24
     - -0.8988
     - 2985
   * - 25
     - 4.285
     - 3021
   * - 26
     - 0.8104
     - 2995
   * - 27
     - -1.664
     - 2974
   * - 28
     - 3.251
     - 3022
   * - 29
     - 1.504
     - 3011
   * - 30
     - 2.222
     - 3015
   * - 31
     - 2.47
     - 3012
   * - 32
     - 3.724
     - 3021
   * - 33
     - 0.7078
     - 2991
   * - 34
     - -2.636
     - 2982
   * - 35
     - -1.843
     - 2970
   * - 36
     - 1.652
     - 3009
   * - 37
     - 1.814
     - 3007
   * - 38
     - -0.1749
     - 2980
   * - 39
     - -1.048
     - 2993
   * - 40
     - 3.957
     - 3021
   * - 41
     - 0.9549
     - 3013
   * - 42
     - 1.359
     - 3007
   * - 43
     - -1.021
     - 2983
   * - 44
     - 1.196
     - 3000
   * - 45
     - -2.556
     - 2999
   * - 46
     - 1.543
     - 3025
   * - 47
     - 5.011
     - 3011
   * - 48
     - 2.521
     - 3011
   * - 49
     - 0.1073
     - 2994
   * - 50
     - 6.397
     - 3023
   * - least
     - -6.266
     - 2964
   * - greatest
     - 6.397
     - 3039
   * - mean
     - 0.6681
     - 3000
   * - sigma
     - 2.672
     - 16.81

signoff's rows over the samples:

* comparator_offset, met on the schematic: 2.671698 mV (at most 5) at slow, sigma of 50 samples
* trip_spread, met on the schematic: 16.8051 mV (at most 25) at slow, sigma of 50 samples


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
     - 3.01
     - 58.88
     - 2.165
     - 44.44
     - 3.039
   * - 2
     - 3.031
     - 66.2
     - 2.081
     - 44.88
     - 3.041
   * - 3
     - 3.05
     - 71.39
     - 2.211
     - 43.7
     - 3.087
   * - 4
     - 2.991
     - 67.37
     - 2.133
     - 46.06
     - 2.992
   * - 5
     - 3.038
     - 66.31
     - 2.235
     - 45.41
     - 3.039
   * - 6
     - 3.024
     - 66.34
     - 2.174
     - 46.09
     - 3.036
   * - 7
     - 2.999
     - 80.48
     - 2.251
     - 44.44
     - 2.998
   * - 8
     - 3.023
     - 66.41
     - 2.122
     - 46.52
     - 3.04
   * - 9
     - 3.043
     - 77.18
     - 2.258
     - 45.15
     - 3.086
   * - 10
     - 3.02
     - 66.8
     - 2.215
     - 46.8
     - 3.044
   * - 11
     - 3.065
     - 65.5
     - 2.26
     - 56.42
     - 3.082
   * - 12
     - 2.997
     - 62.66
     - 2.139
     - 48.18
     - 2.994
   * - 13
     - 3.012
     - 60.66
     - 2.263
     - 48.75
     - 3.042
   * - 14
     - 2.999
     - 80.55
     - 2.105
     - 44
     - 3.047
   * - 15
     - 3.038
     - 65.66
     - 2.29
     - 46.12
     - 3.035
   * - 16
     - 3.022
     - 66.59
     - 2.269
     - 47.44
     - 3.042
   * - 17
     - 3.028
     - 66.24
     - 2.177
     - 45.03
     - 3.042
   * - 18
     - 3.02
     - 66.8
     - 2.326
     - 44.57
     - 3.036
   * - 19
     - 3.035
     - 65.83
     - 2.33
     - 44.87
     - 3.041
   * - 20
     - 3.004
     - 67.45
     - 2.265
     - 42.97
     - 3.041
   * - least
     - 2.991
     - 58.88
     - 2.081
     - 42.97
     - 2.992
   * - greatest
     - 3.065
     - 80.55
     - 2.33
     - 56.42
     - 3.087
   * - mean
     - 3.022
     - 67.76
     - 2.213
     - 46.09
     - 3.04
   * - sigma
     - 0.01935
     - 5.667
     - 0.07297
     - 2.844
     - 0.0256

signoff's rows over the samples:

* vout_avg, met on the schematic: 3.021608 V (at least 2.88, at most 3.12) at fast
* vout_avg_typical, met on the schematic: 3.021608 V (at least 2.88, at most 3.12) at fast
* ripple, met on the schematic: 66.91 mV (at most 150) at fast
* ripple_stretch, met on the schematic: 66.91 mV (at most 80) at fast
* startup, met on the schematic: 2.223853 us (at most 15) at fast
* startup_stretch, met on the schematic: 2.223853 us (at most 8) at fast
* supply_current, met on the schematic: 44.92106 uA (at most 50) at fast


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
     - 2.99
     - 49.06
     - 4.915
     - 23.31
     - 3.009
   * - 2
     - 3.019
     - 53.13
     - 4.776
     - 24.06
     - 3.031
   * - 3
     - 3.031
     - 51.49
     - 5.126
     - 23.15
     - 3.046
   * - 4
     - 2.966
     - 54.62
     - 4.848
     - 23.92
     - 2.969
   * - 5
     - 3.014
     - 47.07
     - 5.131
     - 23.36
     - 3.028
   * - 6
     - 2.999
     - 48.01
     - 4.964
     - 23.39
     - 3.021
   * - 7
     - 2.983
     - 50.02
     - 5.229
     - 23.68
     - 2.992
   * - 8
     - 3.006
     - 51.24
     - 4.84
     - 23.8
     - 3.008
   * - 9
     - 3.026
     - 53.42
     - 5.141
     - 23.57
     - 3.029
   * - 10
     - 2.993
     - 54.1
     - 5.165
     - 23.77
     - 3.013
   * - 11
     - 3.013
     - 47.13
     - 5.089
     - 23.46
     - 3.026
   * - 12
     - 2.974
     - 53.97
     - 4.925
     - 23.75
     - 2.989
   * - 13
     - 2.986
     - 54.03
     - 5.219
     - 23.57
     - 3.007
   * - 14
     - 2.981
     - 49.26
     - 4.83
     - 24.04
     - 2.994
   * - 15
     - 3.011
     - 52.12
     - 5.235
     - 23.43
     - 3.023
   * - 16
     - 2.998
     - 51.59
     - 5.282
     - 24.01
     - 3.008
   * - 17
     - 3.014
     - 51.44
     - 5.077
     - 23.41
     - 3.024
   * - 18
     - 3.007
     - 49.43
     - 5.308
     - 23.5
     - 3.021
   * - 19
     - 3.013
     - 47.49
     - 5.477
     - 23.36
     - 3.027
   * - 20
     - 2.994
     - 47.59
     - 5.158
     - 23.52
     - 2.992
   * - least
     - 2.966
     - 47.07
     - 4.776
     - 23.15
     - 2.969
   * - greatest
     - 3.031
     - 54.62
     - 5.477
     - 24.06
     - 3.046
   * - mean
     - 3.001
     - 50.81
     - 5.087
     - 23.6
     - 3.013
   * - sigma
     - 0.0174
     - 2.575
     - 0.1875
     - 0.264
     - 0.01859

signoff's rows over the samples:

* vout_avg, met on the schematic: 3.007016 V (at least 2.88, at most 3.12) at slow
* vout_avg_typical, met on the schematic: 3.007016 V (at least 2.88, at most 3.12) at slow
* ripple, met on the schematic: 50.161 mV (at most 150) at slow
* ripple_stretch, met on the schematic: 50.161 mV (at most 80) at slow
* startup, met on the schematic: 5.038511 us (at most 15) at slow
* startup_stretch, met on the schematic: 5.038511 us (at most 8) at slow
* supply_current, met on the schematic: 23.76124 uA (at most 50) at slow

Misses
------

Every sample met the average output, ripple and start-up limits.
