..
   Typed out by doc/idac6_plots.py; do not edit.

.. list-table:: Every row (a value over samples is the worst of them, with their count)
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - Run
     - tt
     - slow
     - fast
     - ss_cold
     - ff_hot
     - ss_rc_fast
     - ff_rc_slow
     - sf
     - fs
   * - dnl
     - at most 0.5
     - LSB
     - CI at cce320f
     - 0
     - 0.0001
     - 0
     - 0
     - 0.0005
     - 0.0001
     - 0
     - 0
     - 0.0002
   * - dnl_mc
     - at most 0.5
     - LSB
     - CI at cce320f
     - 0.2872 (40)
     -
     -
     -
     -
     -
     -
     -
     -
   * - inl
     - at most 0.5
     - LSB
     - CI at cce320f
     - 0.0004
     - 0.0009
     - 0.0004
     - 0.0007
     - 0.0034
     - 0.001
     - 0.0003
     - 0.0004
     - 0.0004
   * - inl_mc
     - at most 0.5
     - LSB
     - CI at cce320f
     - 0.1448 (40)
     -
     -
     -
     -
     -
     -
     -
     -
   * - full_scale
     - 60.8 to 67.2
     - uA
     - CI at cce320f
     - 63.982
     - 64.001
     - 64.004
     - 63.966
     - 63.983
     - 63.999
     - 63.995
     - 63.978
     - 63.984
   * - supply
     - at most 80
     - uA
     - CI at cce320f
     - 63.991
     - 64.091
     - 64.02
     - 63.968
     - 64.964
     - 64.089
     - 64.011
     - 63.989
     - 63.995
   * - rout
     - at least 50
     - MOhm
     - CI at cce320f
     - 673.6
     - 396.35
     - 744.38
     - 327.2
     - 592.49
     - 396.35
     - 744.38
     - 709.5
     - 625.11
   * - settling
     - at most 50
     - ns
     - CI at cce320f
     - 7.479
     - 8.242
     - 6.86
     - 8.247
     - 7.09
     - 8.247
     - 6.854
     - 7.254
     - 7.644
   * - sfdr (stretch)
     - at least 45
     - dBc
     - CI at cce320f
     - 49.165
     -
     -
     -
     -
     -
     -
     -
     -
   * - area
     - at most 20000
     - um2
     - CI at cce320f
     - 14114
     -
     -
     -
     -
     -
     -
     -
     -
   * - mirror_ratio (stretch)
     - -1 to 1
     - %
     - CI at cce320f
     - -0.2447
     - -0.98407
     - 0.065851
     - -0.58684
     - -0.78082
     - -0.98407
     - 0.065851
     - -0.2096
     - -0.27516
   * - mirror_ratio_sigma (stretch)
     - at most 1
     - %
     - CI at cce320f
     - 0.71894
     -
     -
     -
     -
     -
     -
     -
     -
   * - cascoded_mirror_rout (stretch)
     - at least 50
     - MOhm
     - CI at cce320f
     - 165.86
     - 86.022
     - 185.37
     - 128.66
     - 89.925
     - 86.022
     - 185.37
     - 163.56
     - 166.98
   * - cascoded_mirror_ratio (stretch)
     - -1 to 1
     - %
     - CI at cce320f
     - -0.0034494
     - -0.034922
     - 0.027249
     - -0.021096
     - -0.040793
     - -0.034922
     - 0.027249
     - -0.0030933
     - -0.004006
   * - cascoded_mirror_ratio_sigma (stretch)
     - at most 1
     - %
     - CI at cce320f
     - 0.72495
     -
     -
     -
     -
     -
     -
     -
     -
   * - pair_offset (stretch)
     - -0.1 to 0.1
     - mV
     - CI at cce320f
     - 0
     -
     -
     -
     -
     -
     -
     -
     -
   * - pair_offset_sigma (stretch)
     - at most 3
     - mV
     - CI at cce320f
     - 2.1118
     -
     -
     -
     -
     -
     -
     -
     -
   * - array_unit_error (stretch)
     - -1 to 1
     - %
     - CI at cce320f
     - -0.041941
     - -0.023918
     - -0.052115
     - -0.015899
     - -0.12528
     - -0.023918
     - -0.052115
     - -0.059006
     - -0.028906
   * - array_unit_sigma (stretch)
     - at most 1.2
     - %
     - CI at cce320f
     - 1.04
     -
     -
     -
     -
     -
     -
     -
     -
   * - bias_margin_m1
     - at least 50
     - mV
     - CI at cce320f
     - 75.247
     - 87.667
     - 60.658
     - 89.026
     - 59.701
     - 61.469
     - 86.66
     - 73.914
     - 75.689
   * - bias_margin_m2
     - at least 50
     - mV
     - CI at cce320f
     - 256.06
     - 61.313
     - 447.5
     - 89.87
     - 197.63
     - 87.314
     - 421.78
     - 286.15
     - 224.05
   * - bias_margin_m1_mc
     - at least 50
     - mV
     - CI at cce320f
     - 71.48 (40)
     -
     -
     -
     -
     -
     -
     -
     -
   * - bias_margin_m2_mc
     - at least 50
     - mV
     - CI at cce320f
     - 246.8 (40)
     -
     -
     -
     -
     -
     -
     -
     -
   * - bias_margin_m1_mc_ff_hot
     - at least 50
     - mV
     - CI at cce320f
     -
     -
     -
     -
     - 55.704 (40)
     -
     -
     -
     -
   * - bias_margin_m2_mc_slow
     - at least 50
     - mV
     - CI at cce320f
     -
     - 52.614 (40)
     -
     -
     -
     -
     -
     -
     -
   * - bias_current
     - at most 4
     - uA
     - CI at cce320f
     - 3.9005e-05
     - 0.075154
     - 4.065e-05
     - 6.1893e-07
     - 0.093787
     - 0.075154
     - 4.2798e-05
     - 4.7678e-05
     - 3.548e-05
   * - bias_rout
     - at least 50
     - MOhm
     - CI at cce320f
     - 636.38
     - 416.98
     - 586.02
     - 340.74
     - 511.51
     - 356.86
     - 794.82
     - 669.14
     - 591.57
   * - driver_crossing
     - at least 0
     - mV
     - CI at cce320f
     - -99.754
     - -108.49
     - -113.76
     - -49.665
     - -154.23
     - -108.49
     - -113.77
     - -114.89
     - -86.959
   * - driver_x_rise
     - at most 50
     - mV
     - CI at cce320f
     - 12.213
     - 13.423
     - 10.549
     - 13.43
     - 11.352
     - 13.427
     - 10.546
     - 11.772
     - 12.623
   * - driver_pair_current
     - at least 50
     - %
     - CI at cce320f
     - 2.432
     - 8.818
     - 0.409
     - 1.49
     - 5.998
     - 8.82
     - 0.409
     - 2.121
     - 2.509
   * - driver_skew
     - at most 30
     - ps
     - CI at cce320f
     - 13.01
     - 17.846
     - 3.475
     - 27.958
     - 6.562
     - 17.846
     - 3.477
     - 6.425
     - 22.283
   * - driver_spread
     - at most 45
     - ps
     - CI at cce320f
     - 16.186
     - 29.49
     - 10.375
     - 30.632
     - 15.636
     - 29.49
     - 10.376
     - 17.035
     - 17.47
   * - startup_time
     - at most 5000
     - ns
     - CI at cce320f
     - 1498
     - 1702.3
     - 1335.1
     - 1402.8
     - 1680.6
     - 1701.6
     - 1342
     - 1494.2
     - 1500
   * - startup_pins
     - at least 0
     - mV
     - CI at cce320f
     - 287.57
     - 284.73
     - 289.51
     - 288.62
     - 286.96
     - 285.19
     - 289.22
     - 287.47
     - 287.7
   * - sine_supply
     - at most 80
     - uA
     - CI at cce320f
     - 69.205
     -
     -
     -
     -
     -
     -
     -
     -
