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
     - 3.0190
     - 2.9968
     - 3.0411
   * - 0.0 to 4.0
     - 3.0086
     - 2.9825
     - 3.0369

Of 100 enables, 99 reached the first trip, with start-up from 3.072 to 3.121 us (median 3.095 us) and average output from 3.0055 to 3.0141 V. Enables whose on time was shorter than the start-up, so that they ended before the first trip: 1.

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
     - 3.1000
     - 3.0084
     - 2.9828
     - 3.0344
   * - 2
     - 5.4
     - 19.6
     - 3.0850
     - 3.0082
     - 2.9830
     - 3.0335
   * - 3
     - 7.2
     - 39.7
     - 3.0840
     - 3.0082
     - 2.9830
     - 3.0344
   * - 4
     - 7.0
     - 28.1
     - 3.0950
     - 3.0084
     - 2.9828
     - 3.0342
   * - 5
     - 22.5
     - 56.2
     - 3.1130
     - 3.0084
     - 2.9824
     - 3.0344
   * - 6
     - 9.1
     - 8.7
     - 3.1150
     - 3.0087
     - 2.9827
     - 3.0344
   * - 7
     - 47.4
     - 24.0
     - 3.0950
     - 3.0084
     - 2.9824
     - 3.0344
   * - 8
     - 20.2
     - 14.7
     - 3.0830
     - 3.0085
     - 2.9825
     - 3.0345
   * - 9
     - 16.4
     - 34.8
     - 3.0860
     - 3.0084
     - 2.9826
     - 3.0344
   * - 10
     - 14.1
     - 17.7
     - 3.0810
     - 3.0084
     - 2.9825
     - 3.0344
   * - 11
     - 7.5
     - 16.2
     - 3.1030
     - 3.0081
     - 2.9827
     - 3.0342
   * - 12
     - 23.3
     - 32.5
     - 3.1050
     - 3.0084
     - 2.9824
     - 3.0345
   * - 13
     - 46.1
     - 45.4
     - 3.0810
     - 3.0084
     - 2.9824
     - 3.0344
   * - 14
     - 55.3
     - 20.5
     - 3.0790
     - 3.0084
     - 2.9824
     - 3.0345
   * - 15
     - 8.7
     - 57.4
     - 3.0950
     - 3.0084
     - 2.9826
     - 3.0342
   * - 16
     - 14.2
     - 56.4
     - 3.1060
     - 3.0085
     - 2.9825
     - 3.0345
   * - 17
     - 24.5
     - 30.7
     - 3.0810
     - 3.0085
     - 2.9825
     - 3.0344
   * - 18
     - 5.5
     - 47.1
     - 3.0880
     - 3.0075
     - 2.9827
     - 3.0332
   * - 19
     - 55.6
     - 12.5
     - 3.0750
     - 3.0084
     - 2.9824
     - 3.0345
   * - 20
     - 35.9
     - 26.7
     - 3.0920
     - 3.0085
     - 2.9824
     - 3.0345
   * - 21
     - 49.1
     - 46.0
     - 3.0890
     - 3.0084
     - 2.9824
     - 3.0344
   * - 22
     - 17.5
     - 17.4
     - 3.0960
     - 3.0084
     - 2.9824
     - 3.0343
   * - 23
     - 31.1
     - 34.8
     - 3.0720
     - 3.0084
     - 2.9824
     - 3.0343
   * - 24
     - 27.1
     - 57.5
     - 3.1180
     - 3.0085
     - 2.9824
     - 3.0344
   * - 25
     - 3.2
     - 59.1
     - 3.1120
     - 3.0141
     - 2.9910
     - 3.0308
   * - 26
     - 16.3
     - 33.8
     - 3.0950
     - 3.0084
     - 2.9825
     - 3.0344
   * - 27
     - 14.6
     - 57.6
     - 3.0930
     - 3.0085
     - 2.9825
     - 3.0344
   * - 28
     - 27.7
     - 24.4
     - 3.1200
     - 3.0084
     - 2.9825
     - 3.0344
   * - 29
     - 31.2
     - 49.9
     - 3.0880
     - 3.0083
     - 2.9824
     - 3.0343
   * - 30
     - 40.4
     - 18.3
     - 3.1160
     - 3.0085
     - 2.9824
     - 3.0345
   * - 31
     - 22.3
     - 26.2
     - 3.0840
     - 3.0084
     - 2.9824
     - 3.0344
   * - 32
     - 30.2
     - 13.6
     - 3.1150
     - 3.0085
     - 2.9824
     - 3.0344
   * - 33
     - 24.2
     - 19.6
     - 3.0980
     - 3.0084
     - 2.9824
     - 3.0344
   * - 34
     - 7.6
     - 58.3
     - 3.1130
     - 3.0085
     - 2.9825
     - 3.0344
   * - 35
     - 27.7
     - 20.2
     - 3.0820
     - 3.0084
     - 2.9824
     - 3.0344
   * - 36
     - 16.0
     - 53.7
     - 3.1180
     - 3.0084
     - 2.9825
     - 3.0344
   * - 37
     - 8.8
     - 44.3
     - 3.0980
     - 3.0083
     - 2.9825
     - 3.0344
   * - 38
     - 19.8
     - 27.6
     - 3.0860
     - 3.0084
     - 2.9825
     - 3.0344
   * - 39
     - 47.2
     - 46.9
     - 3.1060
     - 3.0084
     - 2.9824
     - 3.0345
   * - 40
     - 3.7
     - 15.3
     - 3.1010
     - 3.0055
     - 2.9829
     - 3.0290
   * - 41
     - 7.7
     - 29.6
     - 3.0890
     - 3.0080
     - 2.9826
     - 3.0339
   * - 42
     - 20.4
     - 21.0
     - 3.0820
     - 3.0084
     - 2.9824
     - 3.0344
   * - 43
     - 13.1
     - 45.1
     - 3.0850
     - 3.0082
     - 2.9824
     - 3.0343
   * - 44
     - 5.9
     - 54.5
     - 3.0730
     - 3.0083
     - 2.9826
     - 3.0341
   * - 45
     - 5.0
     - 2.1
     - 3.0890
     - 3.0067
     - 2.9826
     - 3.0324
   * - 46
     - 55.4
     - 30.7
     - 3.1160
     - 3.0084
     - 2.9824
     - 3.0345
   * - 47
     - 43.5
     - 27.1
     - 3.1170
     - 3.0084
     - 2.9824
     - 3.0344
   * - 48
     - 31.1
     - 42.8
     - 3.0940
     - 3.0084
     - 2.9824
     - 3.0345
   * - 49
     - 33.3
     - 20.2
     - 3.1180
     - 3.0085
     - 2.9824
     - 3.0344
   * - 50
     - 3.4
     - 20.9
     - 3.1120
     - 3.0100
     - 2.9856
     - 3.0308
   * - 51
     - 36.6
     - 24.8
     - 3.0720
     - 3.0084
     - 2.9824
     - 3.0343
   * - 52
     - 13.6
     - 38.7
     - 3.0880
     - 3.0082
     - 2.9824
     - 3.0343
   * - 53
     - 58.0
     - 46.1
     - 3.1100
     - 3.0084
     - 2.9824
     - 3.0345
   * - 54
     - 10.2
     - 35.8
     - 3.1160
     - 3.0087
     - 2.9826
     - 3.0343
   * - 55
     - 53.9
     - 23.0
     - 3.0820
     - 3.0084
     - 2.9824
     - 3.0345
   * - 56
     - 11.1
     - 54.5
     - 3.0940
     - 3.0085
     - 2.9826
     - 3.0345
   * - 57
     - 49.1
     - 58.5
     - 3.1140
     - 3.0084
     - 2.9824
     - 3.0345
   * - 58
     - 49.1
     - 57.8
     - 3.1180
     - 3.0084
     - 2.9824
     - 3.0345
   * - 59
     - 36.8
     - 11.4
     - 3.0900
     - 3.0083
     - 2.9824
     - 3.0344
   * - 60
     - 46.1
     - 19.2
     - 3.0940
     - 3.0084
     - 2.9824
     - 3.0345
   * - 61
     - 34.8
     - 47.9
     - 3.1150
     - 3.0085
     - 2.9824
     - 3.0344
   * - 62
     - 53.8
     - 21.0
     - 3.1130
     - 3.0085
     - 2.9824
     - 3.0345
   * - 63
     - 8.0
     - 28.4
     - 3.0920
     - 3.0082
     - 2.9824
     - 3.0343
   * - 64
     - 26.9
     - 38.6
     - 3.0900
     - 3.0083
     - 2.9824
     - 3.0344
   * - 65
     - 39.9
     - 33.8
     - 3.0880
     - 3.0084
     - 2.9824
     - 3.0345
   * - 66
     - 58.9
     - 40.6
     - 3.1210
     - 3.0084
     - 2.9824
     - 3.0345
   * - 67
     - 32.2
     - 10.3
     - 3.0940
     - 3.0084
     - 2.9824
     - 3.0345
   * - 68
     - 32.6
     - 14.7
     - 3.0920
     - 3.0084
     - 2.9824
     - 3.0345
   * - 69
     - 8.2
     - 12.1
     - 3.1080
     - 3.0083
     - 2.9825
     - 3.0343
   * - 70
     - 32.1
     - 14.4
     - 3.1140
     - 3.0085
     - 2.9824
     - 3.0345
   * - 71
     - 44.4
     - 19.0
     - 3.1210
     - 3.0084
     - 2.9824
     - 3.0345
   * - 72
     - 37.4
     - 6.3
     - 3.1160
     - 3.0085
     - 2.9824
     - 3.0345
   * - 73
     - 48.9
     - 3.4
     - 3.1140
     - 3.0084
     - 2.9824
     - 3.0345
   * - 74
     - 17.3
     - 56.6
     - 3.1000
     - 3.0084
     - 2.9825
     - 3.0344
   * - 75
     - 4.5
     - 2.9
     - 3.1060
     - 3.0084
     - 2.9829
     - 3.0322
   * - 76
     - 57.5
     - 41.0
     - 3.1170
     - 3.0084
     - 2.9824
     - 3.0345
   * - 77
     - 49.3
     - 34.7
     - 3.0790
     - 3.0084
     - 2.9824
     - 3.0344
   * - 78
     - 30.9
     - 9.7
     - 3.0970
     - 3.0085
     - 2.9824
     - 3.0345
   * - 79
     - 33.7
     - 40.6
     - 3.1000
     - 3.0084
     - 2.9824
     - 3.0344
   * - 80
     - 58.2
     - 48.6
     - 3.1070
     - 3.0084
     - 2.9824
     - 3.0345
   * - 81
     - 36.9
     - 6.6
     - 3.0740
     - 3.0084
     - 2.9824
     - 3.0344
   * - 82
     - 14.8
     - 28.2
     - 3.0940
     - 3.0085
     - 2.9826
     - 3.0345
   * - 83
     - 21.8
     - 27.5
     - 3.0950
     - 3.0084
     - 2.9825
     - 3.0344
   * - 84
     - 59.1
     - 32.1
     - 3.1180
     - 3.0084
     - 2.9824
     - 3.0345
   * - 85
     - 23.1
     - 21.6
     - 3.0900
     - 3.0083
     - 2.9824
     - 3.0344
   * - 86
     - 22.5
     - 55.9
     - 3.1080
     - 3.0083
     - 2.9824
     - 3.0343
   * - 87
     - 17.1
     - 34.6
     - 3.1100
     - 3.0084
     - 2.9824
     - 3.0343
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
     - 3.0740
     - 3.0084
     - 2.9825
     - 3.0344
   * - 90
     - 59.2
     - 29.7
     - 3.0910
     - 3.0084
     - 2.9824
     - 3.0345
   * - 91
     - 24.9
     - 8.6
     - 3.0820
     - 3.0084
     - 2.9824
     - 3.0344
   * - 92
     - 54.7
     - 13.9
     - 3.0850
     - 3.0084
     - 2.9824
     - 3.0345
   * - 93
     - 6.9
     - 13.3
     - 3.0950
     - 3.0081
     - 2.9828
     - 3.0342
   * - 94
     - 31.9
     - 10.9
     - 3.0780
     - 3.0084
     - 2.9824
     - 3.0344
   * - 95
     - 25.5
     - 49.1
     - 3.0940
     - 3.0085
     - 2.9825
     - 3.0345
   * - 96
     - 25.4
     - 28.8
     - 3.1180
     - 3.0084
     - 2.9824
     - 3.0344
   * - 97
     - 12.4
     - 17.3
     - 3.1090
     - 3.0084
     - 2.9824
     - 3.0344
   * - 98
     - 31.8
     - 30.0
     - 3.0960
     - 3.0084
     - 2.9824
     - 3.0343
   * - 99
     - 30.7
     - 4.5
     - 3.0810
     - 3.0085
     - 2.9824
     - 3.0344
   * - 100
     - 14.6
     - 55.4
     - 3.0980
     - 3.0083
     - 2.9825
     - 3.0344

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
     - 2.9981
     - 3.0273
   * - 0.0 to 4.0
     - 3.0044
     - 2.9866
     - 3.0214

Of 100 enables, 95 reached the first trip, with start-up from 4.924 to 5.023 us (median 4.945 us) and average output from 3.0027 to 3.0069 V. Enables whose on time was shorter than the start-up, so that they ended before the first trip: 5.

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
     - 4.9500
     - 3.0035
     - 2.9869
     - 3.0199
   * - 2
     - 5.4
     - 19.6
     - 4.9350
     - 3.0027
     - 2.9867
     - 3.0190
   * - 3
     - 7.2
     - 39.7
     - 4.9340
     - 3.0043
     - 2.9868
     - 3.0206
   * - 4
     - 7.0
     - 28.1
     - 4.9450
     - 3.0036
     - 2.9873
     - 3.0203
   * - 5
     - 22.5
     - 56.2
     - 5.0130
     - 3.0044
     - 2.9866
     - 3.0215
   * - 6
     - 9.1
     - 8.7
     - 5.0150
     - 3.0045
     - 2.9882
     - 3.0210
   * - 7
     - 47.4
     - 24.0
     - 4.9450
     - 3.0044
     - 2.9866
     - 3.0215
   * - 8
     - 20.2
     - 14.7
     - 4.9330
     - 3.0044
     - 2.9866
     - 3.0215
   * - 9
     - 16.4
     - 34.8
     - 4.9360
     - 3.0047
     - 2.9867
     - 3.0214
   * - 10
     - 14.1
     - 17.7
     - 4.9310
     - 3.0049
     - 2.9871
     - 3.0214
   * - 11
     - 7.5
     - 16.2
     - 4.9530
     - 3.0029
     - 2.9867
     - 3.0197
   * - 12
     - 23.3
     - 32.5
     - 4.9550
     - 3.0044
     - 2.9866
     - 3.0215
   * - 13
     - 46.1
     - 45.4
     - 4.9310
     - 3.0044
     - 2.9866
     - 3.0214
   * - 14
     - 55.3
     - 20.5
     - 4.9290
     - 3.0044
     - 2.9866
     - 3.0214
   * - 15
     - 8.7
     - 57.4
     - 4.9450
     - 3.0039
     - 2.9873
     - 3.0203
   * - 16
     - 14.2
     - 56.4
     - 4.9560
     - 3.0045
     - 2.9866
     - 3.0215
   * - 17
     - 24.5
     - 30.7
     - 4.9310
     - 3.0044
     - 2.9866
     - 3.0214
   * - 18
     - 5.5
     - 47.1
     - 4.9380
     - 3.0052
     - 2.9887
     - 3.0209
   * - 19
     - 55.6
     - 12.5
     - 4.9250
     - 3.0044
     - 2.9866
     - 3.0215
   * - 20
     - 35.9
     - 26.7
     - 4.9420
     - 3.0044
     - 2.9866
     - 3.0214
   * - 21
     - 49.1
     - 46.0
     - 4.9390
     - 3.0044
     - 2.9866
     - 3.0214
   * - 22
     - 17.5
     - 17.4
     - 4.9460
     - 3.0043
     - 2.9872
     - 3.0212
   * - 23
     - 31.1
     - 34.8
     - 5.0220
     - 3.0044
     - 2.9866
     - 3.0215
   * - 24
     - 27.1
     - 57.5
     - 5.0180
     - 3.0044
     - 2.9866
     - 3.0215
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
     - 4.9450
     - 3.0043
     - 2.9873
     - 3.0211
   * - 27
     - 14.6
     - 57.6
     - 4.9430
     - 3.0043
     - 2.9874
     - 3.0210
   * - 28
     - 27.7
     - 24.4
     - 5.0200
     - 3.0044
     - 2.9866
     - 3.0214
   * - 29
     - 31.2
     - 49.9
     - 4.9380
     - 3.0045
     - 2.9866
     - 3.0215
   * - 30
     - 40.4
     - 18.3
     - 5.0160
     - 3.0044
     - 2.9866
     - 3.0215
   * - 31
     - 22.3
     - 26.2
     - 4.9340
     - 3.0043
     - 2.9866
     - 3.0215
   * - 32
     - 30.2
     - 13.6
     - 5.0150
     - 3.0046
     - 2.9866
     - 3.0215
   * - 33
     - 24.2
     - 19.6
     - 4.9480
     - 3.0042
     - 2.9866
     - 3.0215
   * - 34
     - 7.6
     - 58.3
     - 5.0130
     - 3.0041
     - 2.9866
     - 3.0207
   * - 35
     - 27.7
     - 20.2
     - 4.9320
     - 3.0045
     - 2.9866
     - 3.0215
   * - 36
     - 16.0
     - 53.7
     - 5.0180
     - 3.0047
     - 2.9879
     - 3.0214
   * - 37
     - 8.8
     - 44.3
     - 4.9480
     - 3.0034
     - 2.9870
     - 3.0201
   * - 38
     - 19.8
     - 27.6
     - 4.9360
     - 3.0044
     - 2.9866
     - 3.0214
   * - 39
     - 47.2
     - 46.9
     - 4.9560
     - 3.0043
     - 2.9866
     - 3.0215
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
     - 4.9390
     - 3.0044
     - 2.9877
     - 3.0208
   * - 42
     - 20.4
     - 21.0
     - 4.9320
     - 3.0044
     - 2.9866
     - 3.0215
   * - 43
     - 13.1
     - 45.1
     - 4.9350
     - 3.0045
     - 2.9867
     - 3.0211
   * - 44
     - 5.9
     - 54.5
     - 5.0230
     - 3.0048
     - 2.9881
     - 3.0203
   * - 45
     - 5.0
     - 2.1
     - 4.9390
     - 3.0069
     - 2.9929
     - 3.0187
   * - 46
     - 55.4
     - 30.7
     - 5.0160
     - 3.0044
     - 2.9866
     - 3.0215
   * - 47
     - 43.5
     - 27.1
     - 5.0170
     - 3.0044
     - 2.9866
     - 3.0214
   * - 48
     - 31.1
     - 42.8
     - 4.9440
     - 3.0043
     - 2.9866
     - 3.0214
   * - 49
     - 33.3
     - 20.2
     - 5.0180
     - 3.0045
     - 2.9866
     - 3.0215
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
     - 5.0220
     - 3.0044
     - 2.9866
     - 3.0215
   * - 52
     - 13.6
     - 38.7
     - 4.9380
     - 3.0045
     - 2.9878
     - 3.0210
   * - 53
     - 58.0
     - 46.1
     - 5.0100
     - 3.0044
     - 2.9866
     - 3.0215
   * - 54
     - 10.2
     - 35.8
     - 5.0160
     - 3.0045
     - 2.9881
     - 3.0209
   * - 55
     - 53.9
     - 23.0
     - 4.9320
     - 3.0044
     - 2.9866
     - 3.0215
   * - 56
     - 11.1
     - 54.5
     - 4.9440
     - 3.0039
     - 2.9873
     - 3.0204
   * - 57
     - 49.1
     - 58.5
     - 5.0140
     - 3.0044
     - 2.9866
     - 3.0215
   * - 58
     - 49.1
     - 57.8
     - 5.0180
     - 3.0044
     - 2.9866
     - 3.0215
   * - 59
     - 36.8
     - 11.4
     - 4.9400
     - 3.0044
     - 2.9866
     - 3.0215
   * - 60
     - 46.1
     - 19.2
     - 4.9440
     - 3.0043
     - 2.9866
     - 3.0214
   * - 61
     - 34.8
     - 47.9
     - 5.0150
     - 3.0044
     - 2.9866
     - 3.0215
   * - 62
     - 53.8
     - 21.0
     - 5.0130
     - 3.0044
     - 2.9866
     - 3.0215
   * - 63
     - 8.0
     - 28.4
     - 4.9420
     - 3.0038
     - 2.9875
     - 3.0206
   * - 64
     - 26.9
     - 38.6
     - 4.9400
     - 3.0043
     - 2.9866
     - 3.0215
   * - 65
     - 39.9
     - 33.8
     - 4.9380
     - 3.0044
     - 2.9866
     - 3.0215
   * - 66
     - 58.9
     - 40.6
     - 5.0210
     - 3.0044
     - 2.9866
     - 3.0215
   * - 67
     - 32.2
     - 10.3
     - 4.9440
     - 3.0044
     - 2.9866
     - 3.0214
   * - 68
     - 32.6
     - 14.7
     - 4.9420
     - 3.0044
     - 2.9866
     - 3.0214
   * - 69
     - 8.2
     - 12.1
     - 4.9580
     - 3.0046
     - 2.9870
     - 3.0211
   * - 70
     - 32.1
     - 14.4
     - 5.0140
     - 3.0045
     - 2.9866
     - 3.0215
   * - 71
     - 44.4
     - 19.0
     - 5.0210
     - 3.0044
     - 2.9866
     - 3.0215
   * - 72
     - 37.4
     - 6.3
     - 5.0160
     - 3.0044
     - 2.9866
     - 3.0215
   * - 73
     - 48.9
     - 3.4
     - 5.0140
     - 3.0044
     - 2.9866
     - 3.0215
   * - 74
     - 17.3
     - 56.6
     - 4.9500
     - 3.0041
     - 2.9869
     - 3.0211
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
     - 5.0170
     - 3.0044
     - 2.9866
     - 3.0214
   * - 77
     - 49.3
     - 34.7
     - 4.9290
     - 3.0044
     - 2.9866
     - 3.0214
   * - 78
     - 30.9
     - 9.7
     - 4.9470
     - 3.0043
     - 2.9866
     - 3.0215
   * - 79
     - 33.7
     - 40.6
     - 4.9500
     - 3.0043
     - 2.9866
     - 3.0215
   * - 80
     - 58.2
     - 48.6
     - 4.9570
     - 3.0044
     - 2.9866
     - 3.0215
   * - 81
     - 36.9
     - 6.6
     - 4.9240
     - 3.0044
     - 2.9866
     - 3.0215
   * - 82
     - 14.8
     - 28.2
     - 4.9440
     - 3.0042
     - 2.9873
     - 3.0210
   * - 83
     - 21.8
     - 27.5
     - 4.9450
     - 3.0043
     - 2.9866
     - 3.0215
   * - 84
     - 59.1
     - 32.1
     - 5.0180
     - 3.0044
     - 2.9866
     - 3.0215
   * - 85
     - 23.1
     - 21.6
     - 4.9400
     - 3.0044
     - 2.9866
     - 3.0215
   * - 86
     - 22.5
     - 55.9
     - 4.9580
     - 3.0044
     - 2.9866
     - 3.0215
   * - 87
     - 17.1
     - 34.6
     - 5.0100
     - 3.0044
     - 2.9866
     - 3.0215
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
     - 4.9240
     - 3.0042
     - 2.9866
     - 3.0215
   * - 90
     - 59.2
     - 29.7
     - 4.9410
     - 3.0044
     - 2.9866
     - 3.0215
   * - 91
     - 24.9
     - 8.6
     - 4.9320
     - 3.0044
     - 2.9866
     - 3.0215
   * - 92
     - 54.7
     - 13.9
     - 4.9350
     - 3.0044
     - 2.9866
     - 3.0215
   * - 93
     - 6.9
     - 13.3
     - 4.9450
     - 3.0038
     - 2.9873
     - 3.0203
   * - 94
     - 31.9
     - 10.9
     - 4.9280
     - 3.0044
     - 2.9866
     - 3.0214
   * - 95
     - 25.5
     - 49.1
     - 4.9440
     - 3.0042
     - 2.9866
     - 3.0214
   * - 96
     - 25.4
     - 28.8
     - 5.0180
     - 3.0044
     - 2.9866
     - 3.0215
   * - 97
     - 12.4
     - 17.3
     - 5.0090
     - 3.0050
     - 2.9869
     - 3.0215
   * - 98
     - 31.8
     - 30.0
     - 4.9460
     - 3.0043
     - 2.9866
     - 3.0215
   * - 99
     - 30.7
     - 4.5
     - 4.9310
     - 3.0045
     - 2.9866
     - 3.0214
   * - 100
     - 14.6
     - 55.4
     - 4.9480
     - 3.0040
     - 2.9870
     - 3.0208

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
     - 3.0220
     - 2.9846
     - 3.0507
   * - 0.0 to 4.0
     - 3.0088
     - 2.9758
     - 3.0426

Of 100 enables, 100 reached the first trip, with start-up from 2.153 to 2.201 us (median 2.181 us) and average output from 3.0075 to 3.0099 V. Enables whose on time was shorter than the start-up, so that they ended before the first trip: 0.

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
     - 2.2000
     - 3.0091
     - 2.9759
     - 3.0425
   * - 2
     - 5.4
     - 19.6
     - 2.1850
     - 3.0090
     - 2.9764
     - 3.0424
   * - 3
     - 7.2
     - 39.7
     - 2.1840
     - 3.0087
     - 2.9758
     - 3.0425
   * - 4
     - 7.0
     - 28.1
     - 2.1950
     - 3.0088
     - 2.9759
     - 3.0422
   * - 5
     - 22.5
     - 56.2
     - 2.1630
     - 3.0085
     - 2.9757
     - 3.0424
   * - 6
     - 9.1
     - 8.7
     - 2.1650
     - 3.0089
     - 2.9758
     - 3.0425
   * - 7
     - 47.4
     - 24.0
     - 2.1950
     - 3.0088
     - 2.9758
     - 3.0425
   * - 8
     - 20.2
     - 14.7
     - 2.1830
     - 3.0087
     - 2.9757
     - 3.0424
   * - 9
     - 16.4
     - 34.8
     - 2.1860
     - 3.0089
     - 2.9758
     - 3.0425
   * - 10
     - 14.1
     - 17.7
     - 2.1810
     - 3.0089
     - 2.9758
     - 3.0425
   * - 11
     - 7.5
     - 16.2
     - 2.1530
     - 3.0082
     - 2.9758
     - 3.0421
   * - 12
     - 23.3
     - 32.5
     - 2.1550
     - 3.0088
     - 2.9758
     - 3.0426
   * - 13
     - 46.1
     - 45.4
     - 2.1810
     - 3.0087
     - 2.9758
     - 3.0425
   * - 14
     - 55.3
     - 20.5
     - 2.1790
     - 3.0087
     - 2.9758
     - 3.0424
   * - 15
     - 8.7
     - 57.4
     - 2.1950
     - 3.0082
     - 2.9759
     - 3.0422
   * - 16
     - 14.2
     - 56.4
     - 2.1560
     - 3.0088
     - 2.9758
     - 3.0424
   * - 17
     - 24.5
     - 30.7
     - 2.1810
     - 3.0087
     - 2.9758
     - 3.0425
   * - 18
     - 5.5
     - 47.1
     - 2.1880
     - 3.0082
     - 2.9759
     - 3.0420
   * - 19
     - 55.6
     - 12.5
     - 2.1750
     - 3.0087
     - 2.9758
     - 3.0426
   * - 20
     - 35.9
     - 26.7
     - 2.1920
     - 3.0088
     - 2.9758
     - 3.0424
   * - 21
     - 49.1
     - 46.0
     - 2.1890
     - 3.0087
     - 2.9758
     - 3.0426
   * - 22
     - 17.5
     - 17.4
     - 2.1960
     - 3.0086
     - 2.9758
     - 3.0425
   * - 23
     - 31.1
     - 34.8
     - 2.1720
     - 3.0086
     - 2.9757
     - 3.0424
   * - 24
     - 27.1
     - 57.5
     - 2.1680
     - 3.0087
     - 2.9758
     - 3.0424
   * - 25
     - 3.2
     - 59.1
     - 2.1620
     - 3.0097
     - 2.9797
     - 3.0395
   * - 26
     - 16.3
     - 33.8
     - 2.1950
     - 3.0088
     - 2.9758
     - 3.0425
   * - 27
     - 14.6
     - 57.6
     - 2.1930
     - 3.0086
     - 2.9757
     - 3.0424
   * - 28
     - 27.7
     - 24.4
     - 2.1700
     - 3.0088
     - 2.9758
     - 3.0425
   * - 29
     - 31.2
     - 49.9
     - 2.1880
     - 3.0087
     - 2.9757
     - 3.0424
   * - 30
     - 40.4
     - 18.3
     - 2.1660
     - 3.0087
     - 2.9757
     - 3.0424
   * - 31
     - 22.3
     - 26.2
     - 2.1840
     - 3.0088
     - 2.9758
     - 3.0425
   * - 32
     - 30.2
     - 13.6
     - 2.1650
     - 3.0088
     - 2.9758
     - 3.0425
   * - 33
     - 24.2
     - 19.6
     - 2.1980
     - 3.0086
     - 2.9757
     - 3.0424
   * - 34
     - 7.6
     - 58.3
     - 2.1630
     - 3.0083
     - 2.9757
     - 3.0423
   * - 35
     - 27.7
     - 20.2
     - 2.1820
     - 3.0087
     - 2.9758
     - 3.0424
   * - 36
     - 16.0
     - 53.7
     - 2.1680
     - 3.0086
     - 2.9758
     - 3.0424
   * - 37
     - 8.8
     - 44.3
     - 2.1980
     - 3.0085
     - 2.9757
     - 3.0423
   * - 38
     - 19.8
     - 27.6
     - 2.1860
     - 3.0088
     - 2.9758
     - 3.0425
   * - 39
     - 47.2
     - 46.9
     - 2.1560
     - 3.0087
     - 2.9758
     - 3.0424
   * - 40
     - 3.7
     - 15.3
     - 2.2010
     - 3.0099
     - 2.9767
     - 3.0417
   * - 41
     - 7.7
     - 29.6
     - 2.1890
     - 3.0087
     - 2.9758
     - 3.0423
   * - 42
     - 20.4
     - 21.0
     - 2.1820
     - 3.0088
     - 2.9758
     - 3.0424
   * - 43
     - 13.1
     - 45.1
     - 2.1850
     - 3.0086
     - 2.9757
     - 3.0424
   * - 44
     - 5.9
     - 54.5
     - 2.1730
     - 3.0088
     - 2.9763
     - 3.0425
   * - 45
     - 5.0
     - 2.1
     - 2.1890
     - 3.0082
     - 2.9758
     - 3.0418
   * - 46
     - 55.4
     - 30.7
     - 2.1660
     - 3.0087
     - 2.9757
     - 3.0424
   * - 47
     - 43.5
     - 27.1
     - 2.1670
     - 3.0088
     - 2.9758
     - 3.0425
   * - 48
     - 31.1
     - 42.8
     - 2.1940
     - 3.0088
     - 2.9758
     - 3.0426
   * - 49
     - 33.3
     - 20.2
     - 2.1680
     - 3.0087
     - 2.9758
     - 3.0424
   * - 50
     - 3.4
     - 20.9
     - 2.1620
     - 3.0088
     - 2.9787
     - 3.0395
   * - 51
     - 36.6
     - 24.8
     - 2.1720
     - 3.0087
     - 2.9757
     - 3.0424
   * - 52
     - 13.6
     - 38.7
     - 2.1880
     - 3.0088
     - 2.9757
     - 3.0424
   * - 53
     - 58.0
     - 46.1
     - 2.1600
     - 3.0088
     - 2.9757
     - 3.0424
   * - 54
     - 10.2
     - 35.8
     - 2.1660
     - 3.0082
     - 2.9757
     - 3.0424
   * - 55
     - 53.9
     - 23.0
     - 2.1820
     - 3.0087
     - 2.9758
     - 3.0424
   * - 56
     - 11.1
     - 54.5
     - 2.1940
     - 3.0089
     - 2.9760
     - 3.0426
   * - 57
     - 49.1
     - 58.5
     - 2.1640
     - 3.0088
     - 2.9758
     - 3.0426
   * - 58
     - 49.1
     - 57.8
     - 2.1680
     - 3.0088
     - 2.9758
     - 3.0424
   * - 59
     - 36.8
     - 11.4
     - 2.1900
     - 3.0087
     - 2.9757
     - 3.0425
   * - 60
     - 46.1
     - 19.2
     - 2.1940
     - 3.0087
     - 2.9758
     - 3.0426
   * - 61
     - 34.8
     - 47.9
     - 2.1650
     - 3.0086
     - 2.9758
     - 3.0425
   * - 62
     - 53.8
     - 21.0
     - 2.1630
     - 3.0087
     - 2.9757
     - 3.0424
   * - 63
     - 8.0
     - 28.4
     - 2.1920
     - 3.0089
     - 2.9762
     - 3.0424
   * - 64
     - 26.9
     - 38.6
     - 2.1900
     - 3.0087
     - 2.9757
     - 3.0425
   * - 65
     - 39.9
     - 33.8
     - 2.1880
     - 3.0086
     - 2.9757
     - 3.0424
   * - 66
     - 58.9
     - 40.6
     - 2.1710
     - 3.0087
     - 2.9758
     - 3.0425
   * - 67
     - 32.2
     - 10.3
     - 2.1940
     - 3.0088
     - 2.9758
     - 3.0426
   * - 68
     - 32.6
     - 14.7
     - 2.1920
     - 3.0088
     - 2.9758
     - 3.0424
   * - 69
     - 8.2
     - 12.1
     - 2.1580
     - 3.0088
     - 2.9760
     - 3.0426
   * - 70
     - 32.1
     - 14.4
     - 2.1640
     - 3.0088
     - 2.9758
     - 3.0426
   * - 71
     - 44.4
     - 19.0
     - 2.1710
     - 3.0087
     - 2.9758
     - 3.0425
   * - 72
     - 37.4
     - 6.3
     - 2.1660
     - 3.0087
     - 2.9757
     - 3.0424
   * - 73
     - 48.9
     - 3.4
     - 2.1640
     - 3.0088
     - 2.9758
     - 3.0426
   * - 74
     - 17.3
     - 56.6
     - 2.2000
     - 3.0087
     - 2.9758
     - 3.0425
   * - 75
     - 4.5
     - 2.9
     - 2.1560
     - 3.0075
     - 2.9762
     - 3.0404
   * - 76
     - 57.5
     - 41.0
     - 2.1670
     - 3.0088
     - 2.9758
     - 3.0425
   * - 77
     - 49.3
     - 34.7
     - 2.1790
     - 3.0087
     - 2.9758
     - 3.0424
   * - 78
     - 30.9
     - 9.7
     - 2.1970
     - 3.0087
     - 2.9757
     - 3.0424
   * - 79
     - 33.7
     - 40.6
     - 2.2000
     - 3.0088
     - 2.9758
     - 3.0425
   * - 80
     - 58.2
     - 48.6
     - 2.1570
     - 3.0088
     - 2.9757
     - 3.0424
   * - 81
     - 36.9
     - 6.6
     - 2.1740
     - 3.0087
     - 2.9757
     - 3.0424
   * - 82
     - 14.8
     - 28.2
     - 2.1940
     - 3.0087
     - 2.9759
     - 3.0426
   * - 83
     - 21.8
     - 27.5
     - 2.1950
     - 3.0088
     - 2.9758
     - 3.0425
   * - 84
     - 59.1
     - 32.1
     - 2.1680
     - 3.0087
     - 2.9758
     - 3.0424
   * - 85
     - 23.1
     - 21.6
     - 2.1900
     - 3.0088
     - 2.9757
     - 3.0425
   * - 86
     - 22.5
     - 55.9
     - 2.1580
     - 3.0087
     - 2.9758
     - 3.0426
   * - 87
     - 17.1
     - 34.6
     - 2.1600
     - 3.0086
     - 2.9757
     - 3.0424
   * - 88
     - 2.7
     - 41.2
     - 2.1750
     - 3.0079
     - 2.9808
     - 3.0375
   * - 89
     - 19.3
     - 53.8
     - 2.1740
     - 3.0086
     - 2.9757
     - 3.0424
   * - 90
     - 59.2
     - 29.7
     - 2.1910
     - 3.0088
     - 2.9758
     - 3.0425
   * - 91
     - 24.9
     - 8.6
     - 2.1820
     - 3.0086
     - 2.9758
     - 3.0424
   * - 92
     - 54.7
     - 13.9
     - 2.1850
     - 3.0087
     - 2.9757
     - 3.0424
   * - 93
     - 6.9
     - 13.3
     - 2.1950
     - 3.0088
     - 2.9759
     - 3.0422
   * - 94
     - 31.9
     - 10.9
     - 2.1780
     - 3.0088
     - 2.9758
     - 3.0426
   * - 95
     - 25.5
     - 49.1
     - 2.1940
     - 3.0088
     - 2.9758
     - 3.0426
   * - 96
     - 25.4
     - 28.8
     - 2.1680
     - 3.0086
     - 2.9758
     - 3.0424
   * - 97
     - 12.4
     - 17.3
     - 2.1590
     - 3.0087
     - 2.9758
     - 3.0425
   * - 98
     - 31.8
     - 30.0
     - 2.1960
     - 3.0087
     - 2.9758
     - 3.0425
   * - 99
     - 30.7
     - 4.5
     - 2.1810
     - 3.0087
     - 2.9758
     - 3.0425
   * - 100
     - 14.6
     - 55.4
     - 2.1980
     - 3.0087
     - 2.9757
     - 3.0424

Misses
------

Every run ended normally and every line of its log was read.
