Mixer branch balance over 50 mismatch samples
=============================================

Written by ``make mismatch50`` (``python3 -m hagmix.sampling``) from the runs ``signoff sim signoff/hagmix.toml mixer --samples 50`` of 2026-12-20 on the extracted core, other blocks schematic. Sigma is the sample standard deviation.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Amplitude mean (dB)
     - Amplitude sigma (dB)
     - Phase mean (degrees)
     - Phase sigma (degrees)
     - Gain mean (dB)
     - Gain sigma (dB)
     - IF common mode mean (V)
     - IF common mode sigma (V)
   * - fast_cold
     - 50
     - 0.263
     - 0.115
     - -0.426
     - 1.187
     - 10.006
     - 0.164
     - 3.1152
     - 0.0157
   * - slow_hot
     - 50
     - -0.006
     - 0.256
     - 3.165
     - 1.688
     - 6.940
     - 0.264
     - 2.5104
     - 0.0222

Samples at fast_cold
--------------------

.. list-table::
   :header-rows: 1

   * - Sample
     - Amplitude (dB)
     - Phase (degrees)
     - Gain (dB)
     - IF common mode (V)
   * - 1
     - 0.260
     - 0.654
     - 9.884
     - 3.1324
   * - 2
     - 0.062
     - -1.836
     - 9.986
     - 3.1152
   * - 3
     - 0.339
     - -0.024
     - 9.902
     - 3.1251
   * - 4
     - 0.314
     - 1.086
     - 9.848
     - 3.1307
   * - 5
     - 0.268
     - -1.932
     - 10.162
     - 3.1003
   * - 6
     - 0.278
     - 0.591
     - 9.997
     - 3.1136
   * - 7
     - 0.192
     - -0.501
     - 10.042
     - 3.1175
   * - 8
     - 0.111
     - -1.295
     - 10.041
     - 3.1135
   * - 9
     - 0.395
     - 0.487
     - 10.010
     - 3.1278
   * - 10
     - 0.431
     - -0.028
     - 10.211
     - 3.0754
   * - 11
     - 0.179
     - -1.072
     - 9.968
     - 3.1279
   * - 12
     - 0.190
     - -0.280
     - 10.114
     - 3.1099
   * - 13
     - 0.288
     - -0.132
     - 9.903
     - 3.1166
   * - 14
     - 0.431
     - 1.056
     - 9.808
     - 3.1243
   * - 15
     - 0.237
     - -2.159
     - 10.164
     - 3.1044
   * - 16
     - 0.447
     - -0.271
     - 10.335
     - 3.0903
   * - 17
     - 0.189
     - -0.668
     - 10.181
     - 3.0946
   * - 18
     - 0.248
     - -0.969
     - 9.815
     - 3.1342
   * - 19
     - 0.258
     - 0.599
     - 10.104
     - 3.0972
   * - 20
     - 0.576
     - 2.006
     - 10.001
     - 3.0913
   * - 21
     - 0.286
     - -0.110
     - 10.076
     - 3.1061
   * - 22
     - 0.234
     - -0.270
     - 9.984
     - 3.1210
   * - 23
     - 0.056
     - 0.015
     - 10.024
     - 3.1108
   * - 24
     - 0.114
     - 1.327
     - 9.960
     - 3.1225
   * - 25
     - 0.248
     - 0.596
     - 9.731
     - 3.1273
   * - 26
     - 0.249
     - -0.516
     - 9.991
     - 3.1140
   * - 27
     - 0.466
     - 1.407
     - 9.674
     - 3.1359
   * - 28
     - 0.193
     - -0.290
     - 9.782
     - 3.1450
   * - 29
     - 0.289
     - -1.738
     - 10.178
     - 3.1225
   * - 30
     - 0.192
     - -0.868
     - 10.233
     - 3.0827
   * - 31
     - 0.416
     - 0.047
     - 10.028
     - 3.1080
   * - 32
     - 0.122
     - -2.820
     - 10.030
     - 3.1207
   * - 33
     - 0.296
     - -0.406
     - 9.900
     - 3.1266
   * - 34
     - 0.397
     - 0.697
     - 10.087
     - 3.1170
   * - 35
     - 0.303
     - -2.193
     - 10.005
     - 3.1279
   * - 36
     - 0.224
     - -2.296
     - 10.116
     - 3.1050
   * - 37
     - 0.169
     - 0.258
     - 9.920
     - 3.1299
   * - 38
     - 0.162
     - -0.603
     - 10.099
     - 3.1088
   * - 39
     - 0.150
     - -1.061
     - 9.639
     - 3.1475
   * - 40
     - 0.246
     - -2.874
     - 10.232
     - 3.0939
   * - 41
     - 0.220
     - -0.265
     - 10.238
     - 3.1072
   * - 42
     - 0.510
     - -1.117
     - 10.080
     - 3.1111
   * - 43
     - 0.237
     - -2.072
     - 10.348
     - 3.0910
   * - 44
     - 0.182
     - -1.888
     - 9.905
     - 3.1390
   * - 45
     - 0.101
     - -0.145
     - 10.031
     - 3.1073
   * - 46
     - 0.256
     - -1.299
     - 9.883
     - 3.1278
   * - 47
     - 0.328
     - 1.453
     - 10.068
     - 3.1069
   * - 48
     - 0.215
     - -1.409
     - 10.095
     - 3.1156
   * - 49
     - 0.414
     - 1.435
     - 9.861
     - 3.1096
   * - 50
     - 0.183
     - 0.395
     - 9.646
     - 3.1285

Samples at slow_hot
-------------------

.. list-table::
   :header-rows: 1

   * - Sample
     - Amplitude (dB)
     - Phase (degrees)
     - Gain (dB)
     - IF common mode (V)
   * - 1
     - 0.020
     - 4.015
     - 6.696
     - 2.5416
   * - 2
     - -0.491
     - 1.720
     - 6.922
     - 2.5120
   * - 3
     - 0.076
     - 4.626
     - 6.790
     - 2.5243
   * - 4
     - 0.323
     - 5.041
     - 6.637
     - 2.5311
   * - 5
     - -0.093
     - 1.442
     - 7.139
     - 2.4912
   * - 6
     - -0.086
     - 4.531
     - 6.796
     - 2.5055
   * - 7
     - -0.129
     - 3.172
     - 6.911
     - 2.5219
   * - 8
     - -0.402
     - 1.704
     - 7.001
     - 2.5072
   * - 9
     - 0.399
     - 3.801
     - 6.809
     - 2.5325
   * - 10
     - 0.067
     - 3.882
     - 7.091
     - 2.4590
   * - 11
     - -0.256
     - 1.523
     - 6.897
     - 2.5278
   * - 12
     - -0.018
     - 3.938
     - 7.113
     - 2.5003
   * - 13
     - 0.017
     - 3.346
     - 6.856
     - 2.5129
   * - 14
     - 0.364
     - 4.501
     - 6.667
     - 2.5279
   * - 15
     - -0.191
     - 1.785
     - 7.175
     - 2.4962
   * - 16
     - 0.327
     - 3.070
     - 7.450
     - 2.4767
   * - 17
     - -0.212
     - 2.707
     - 7.317
     - 2.4815
   * - 18
     - 0.108
     - 3.173
     - 6.439
     - 2.5440
   * - 19
     - 0.108
     - 4.630
     - 7.234
     - 2.4816
   * - 20
     - 0.611
     - 7.369
     - 6.870
     - 2.4828
   * - 21
     - -0.081
     - 3.316
     - 7.033
     - 2.4969
   * - 22
     - -0.059
     - 2.154
     - 7.056
     - 2.5156
   * - 23
     - -0.452
     - 4.263
     - 6.997
     - 2.4955
   * - 24
     - -0.030
     - 5.670
     - 6.911
     - 2.5194
   * - 25
     - 0.008
     - 4.099
     - 6.577
     - 2.5294
   * - 26
     - -0.042
     - 2.834
     - 7.105
     - 2.4985
   * - 27
     - 0.463
     - 6.002
     - 6.575
     - 2.5297
   * - 28
     - -0.040
     - 2.912
     - 6.608
     - 2.5459
   * - 29
     - 0.072
     - 0.930
     - 7.136
     - 2.5218
   * - 30
     - -0.341
     - 2.047
     - 7.349
     - 2.4651
   * - 31
     - 0.295
     - 3.856
     - 6.922
     - 2.5098
   * - 32
     - -0.344
     - -0.385
     - 6.922
     - 2.5253
   * - 33
     - 0.073
     - 2.622
     - 6.853
     - 2.5254
   * - 34
     - 0.308
     - 5.477
     - 6.881
     - 2.5190
   * - 35
     - 0.095
     - 0.465
     - 6.934
     - 2.5304
   * - 36
     - -0.193
     - 0.797
     - 7.230
     - 2.4851
   * - 37
     - -0.021
     - 3.874
     - 6.915
     - 2.5221
   * - 38
     - -0.394
     - 2.890
     - 6.898
     - 2.4951
   * - 39
     - -0.040
     - 1.736
     - 6.442
     - 2.5542
   * - 40
     - -0.126
     - 0.647
     - 7.326
     - 2.4906
   * - 41
     - -0.017
     - 3.275
     - 7.253
     - 2.5009
   * - 42
     - 0.449
     - 1.544
     - 7.107
     - 2.5123
   * - 43
     - -0.216
     - 1.361
     - 7.480
     - 2.4729
   * - 44
     - -0.168
     - 1.366
     - 6.691
     - 2.5438
   * - 45
     - -0.243
     - 3.027
     - 7.189
     - 2.4891
   * - 46
     - -0.034
     - 3.259
     - 6.650
     - 2.5322
   * - 47
     - 0.301
     - 5.763
     - 7.016
     - 2.4991
   * - 48
     - -0.118
     - 1.437
     - 7.055
     - 2.5096
   * - 49
     - 0.322
     - 6.477
     - 6.825
     - 2.4968
   * - 50
     - -0.287
     - 4.551
     - 6.278
     - 2.5298
