.. Written by doc/handover.py; change the script and run it again, not this page.

From ``python3 doc/handover.py --workers 7`` at commit 5d71f2c, on the extracted cells of the sign-off run left in build/signoff/idac6/netlists, in 16 minutes.

Summary
-------

Each entry is the worst over the corners of signoff/idac6.toml, with the corner that gave it, and the number of corners whose run failed; the margins are the least of 40 mismatch samples at their corner, with the sample, and HD2 and SFDR are read at tt. The last column is the gate area that the candidate adds (um2).

==============  ============================  ==========================  ===========================  ========================  ===================  =====================  ======================  ==================  ==================  =================  ================  =================  =========  ==========  =========
candidate       dip b5 (mV)                   pair b5 (%)                 pair b0 (%)                  cross margin (mV)         X rise (mV)          skew (ps)              spread (ps)             OUTP peak (mV)      glitch up (fC)      settle (ns)        M1 ff_hot (mV)    M2 slow (mV)       HD2 (dBc)  SFDR (dBc)  gate area
==============  ============================  ==========================  ===========================  ========================  ===================  =====================  ======================  ==================  ==================  =================  ================  =================  =========  ==========  =========
as_built        128.2 (ff_rc_slow)            0.4 (ff_rc_slow)            0.5 (fast)                   -154.2 (ff_hot)           13.4 (ss_cold)       28.0 (ss_cold)         30.6 (ss_cold)          -57.7 (ff_rc_slow)  -4.92 (ff_rc_slow)  8.18 (ss_cold)     55.7 (sample 14)  52.6 (sample 18)   -51.8      49.16       0
cancel          67.2 (ss_cold)                16.2 (ss_cold)              23.7 (ss_cold)               -174.3 (ff_hot)           68.9 (ff_rc_slow)    29.0 (ss_cold)         44.3 (ss_rc_fast)       -46.1 (fs)          -5.17 (ff_rc_slow)  7.82 (ff_rc_slow)  55.7 (sample 14)  52.6 (sample 18)   -51.3      49.19       48
rail            108.3 (ff_rc_slow), 4 failed  7.2 (ff_rc_slow), 4 failed  8.9 (ff_rc_slow), 4 failed   -88.3 (ff_hot), 4 failed  11.9 (sf), 4 failed  87.1 (tt), 4 failed    168.2 (tt), 4 failed    -43.7 (ff_rc_slow)  -5.85 (fs)          14.88 (ss_cold)    55.7 (sample 14)  52.6 (sample 18)   -51.3      49.17       0
rail_half       97.0 (ff_rc_slow), 2 failed   7.9 (ff_rc_slow), 2 failed  14.3 (ff_rc_slow), 2 failed  -55.1 (ff_hot), 2 failed  6.3 (tt), 2 failed   93.7 (slow), 2 failed  172.2 (slow), 2 failed  -24.0 (ff_rc_slow)  -7.30 (fs)          12.15 (ss_cold)    55.4 (sample 14)  22.3 (sample 18)   -51.1      49.18       -33
half            82.4 (ff_rc_slow)             3.0 (ff_rc_slow)            3.2 (fast)                   -120.7 (ff_hot)           8.0 (ss_cold)        26.8 (ss_cold)         59.8 (ss_cold)          -33.8 (ff_rc_slow)  -6.53 (ss_cold)     7.69 (ss_cold)     55.4 (sample 14)  22.3 (sample 18)   -52.2      49.16       -33
wells           148.1 (ff_rc_slow)            0.2 (ff_hot)                0.3 (ff_hot)                 -150.4 (ff_hot)           15.3 (ff_hot)        28.0 (ss_cold)         30.6 (ss_cold)          -71.6 (ff_rc_slow)  -4.89 (ff_rc_slow)  8.69 (ss_rc_fast)  56.0 (sample 14)  132.3 (sample 18)  -49.1      49.08       0
vbc_cap         124.4 (fast)                  0.5 (fast)                  0.5 (fast)                   -154.2 (ff_hot)           13.1 (ss_cold)       28.0 (ss_cold)         30.6 (ss_cold)          -57.2 (fast)        -5.10 (ss_cold)     8.10 (ss_cold)     55.7 (sample 14)  52.6 (sample 18)   -57.5      49.18       100
x_caps          19.9 (ss_cold)                17.6 (ff_rc_slow)           11.9 (ff_rc_slow)            -156.0 (ff_hot)           0.8 (ss_cold)        28.0 (ss_cold)         29.9 (ss_cold)          -45.3 (fast)        -10.26 (ss_cold)    12.96 (ss_cold)    55.7 (sample 14)  52.6 (sample 18)   -43.2      43.15       554
x_caps_pullups  22.4 (ss_cold)                38.6 (ss_cold)              34.9 (ff_rc_slow)            -121.3 (ff_hot)           0.9 (ss_cold)        36.8 (ss_cold)         37.4 (ss_cold)          -46.6 (fast)        -13.00 (ss_cold)    15.05 (ss_cold)    55.7 (sample 14)  52.6 (sample 18)   -43.2      43.19       554
==============  ============================  ==========================  ===========================  ========================  ===================  =====================  ======================  ==================  ==================  =================  ================  =================  =========  ==========  =========

Candidates
----------

as_built: as built

cancel: charge cancellation: half-width dummy on X, inverted gate

rail: gate high level 0.75 V

rail_half: gate high level 0.75 V, 2 um unit switch

half: 2 um unit switch

wells: switch NWell of each bit on X

vbc_cap: NMOS capacitor 20/5 um on VBC

x_caps: PMOS capacitor 8/1.1 um on X for every unit

x_caps_pullups: capacitors on X, NOR pull-ups half as wide

By corner
---------

as_built: as built
~~~~~~~~~~~~~~~~~~

==========  ===========  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========
corner      dip b5 (mV)  dip b0 (mV)  pair b5 (%)  pair b0 (%)  cross margin (mV)  skew (ps)  spread (ps)  OUTP peak (mV)  glitch up (fC)  glitch down (fC)  settle (ns)
==========  ===========  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========
tt          116.2        95.8         2.4          2.9          -99.8              13.0       16.2         -54.3           -4.75           2.62              7.35
slow        100.6        83.1         8.8          10.3         -108.5             17.8       29.5         -48.4           -4.75           2.66              8.11
fast        128.2        105.3        0.4          0.5          -113.8             3.5        10.4         -57.7           -4.91           2.56              6.73
ss_cold     110.3        92.0         1.5          2.2          -49.7              28.0       30.6         -51.6           -4.89           2.85              8.18
ff_hot      98.7         81.0         6.0          6.6          -154.2             6.6        15.6         -46.4           -4.63           2.36              6.95
ss_rc_fast  100.6        83.1         8.8          10.3         -108.5             17.8       29.5         -48.4           -4.74           2.67              8.11
ff_rc_slow  128.2        105.3        0.4          0.5          -113.8             3.5        10.4         -57.7           -4.92           2.55              6.72
sf          114.4        93.8         2.1          2.4          -114.9             6.4        17.0         -52.7           -4.79           2.54              7.11
fs          117.0        96.9         2.5          3.2          -87.0              22.3       17.5         -54.8           -4.74           2.65              7.53
==========  ===========  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========

cancel: charge cancellation: half-width dummy on X, inverted gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========  ===========  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========
corner      dip b5 (mV)  dip b0 (mV)  pair b5 (%)  pair b0 (%)  cross margin (mV)  skew (ps)  spread (ps)  OUTP peak (mV)  glitch up (fC)  glitch down (fC)  settle (ns)
==========  ===========  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========
tt          62.2         53.9         31.2         46.4         -118.6             14.0       33.6         -44.1           -4.88           2.37              7.47
slow        55.7         48.0         44.8         57.5         -123.2             19.2       44.3         -40.2           -4.84           2.37              7.22
fast        64.7         56.2         22.7         28.2         -139.1             4.2        24.2         -46.0           -5.16           2.26              7.81
ss_cold     67.2         59.2         16.2         23.7         -66.6              29.0       38.6         -43.5           -4.29           2.49              7.79
ff_hot      49.6         42.3         52.8         56.4         -174.3             5.4        33.9         -37.1           -4.95           2.02              7.15
ss_rc_fast  55.7         48.0         44.8         57.5         -123.2             19.2       44.3         -40.2           -4.83           2.38              7.21
ff_rc_slow  64.7         56.2         22.7         28.2         -139.1             4.2        24.2         -46.0           -5.17           2.25              7.82
sf          58.8         51.1         34.4         46.3         -137.1             5.4        28.0         -41.6           -5.07           2.15              7.78
fs          65.2         56.9         28.4         42.9         -103.9             23.4       39.4         -46.1           -4.76           2.46              7.20
==========  ===========  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========

rail: gate high level 0.75 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========  ============================================================  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========
corner      dip b5 (mV)                                                   dip b0 (mV)  pair b5 (%)  pair b0 (%)  cross margin (mV)  skew (ps)  spread (ps)  OUTP peak (mV)  glitch up (fC)  glitch down (fC)  settle (ns)
==========  ============================================================  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========
tt          102.5                                                         87.0         13.0         15.5         -50.8              87.1       168.2        -41.7           -5.07           4.76              11.61
slow        bit 4 fall: GP does not rise through VDD/2 within 1500 ps of  -            -            -            -                  -          -            -39.1           -5.15           4.74              11.87
fast        108.3                                                         92.2         7.2          8.9          -41.3              77.8       167.3        -43.7           -5.11           4.34              10.83
ss_cold     bit 0 rise: GN does not rise through VDD/2 within 1500 ps of  -            -            -            -                  -          -            -40.2           -5.62           7.28              14.88
ff_hot      88.4                                                          74.2         22.2         26.3         -88.3              24.8       75.4         -40.2           -4.35           2.86              8.63
ss_rc_fast  bit 4 fall: GP does not rise through VDD/2 within 1500 ps of  -            -            -            -                  -          -            -39.1           -5.12           4.76              11.87
ff_rc_slow  108.3                                                         92.2         7.2          8.9          -41.3              77.8       167.3        -43.7           -5.15           4.32              10.82
sf          103.1                                                         88.0         12.7         15.1         -54.4              65.5       135.9        -42.0           -4.62           4.73              10.91
fs          bit 0 rise: GN does not rise through VDD/2 within 1500 ps of  -            -            -            -                  -          -            -41.3           -5.85           4.91              12.58
==========  ============================================================  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========

rail_half: gate high level 0.75 V, 2 um unit switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========  ============================================================  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========
corner      dip b5 (mV)                                                   dip b0 (mV)  pair b5 (%)  pair b0 (%)  cross margin (mV)  skew (ps)  spread (ps)  OUTP peak (mV)  glitch up (fC)  glitch down (fC)  settle (ns)
==========  ============================================================  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========
tt          90.3                                                          67.4         14.4         22.8         -24.6              89.3       154.8        -23.1           -5.94           5.92              9.59
slow        78.4                                                          57.7         26.5         37.5         -37.1              93.7       172.2        -21.6           -5.77           5.62              9.64
fast        96.9                                                          72.1         7.9          14.3         -19.2              79.6       128.6        -24.0           -6.55           5.23              8.89
ss_cold     bit 0 rise: GN does not rise through VDD/2 within 1500 ps of  -            -            -            -                  -          -            -21.3           -6.53           9.31              12.15
ff_hot      63.5                                                          48.7         34.1         42.8         -55.1              24.6       64.7         -23.1           -4.56           2.56              6.71
ss_rc_fast  78.4                                                          57.7         26.5         37.4         -37.1              93.7       172.2        -21.6           -5.74           5.63              9.64
ff_rc_slow  97.0                                                          72.1         7.9          14.3         -19.2              79.6       128.6        -24.0           -6.59           5.20              8.88
sf          88.8                                                          67.0         14.8         23.0         -28.0              67.4       124.1        -22.7           -5.04           6.11              9.37
fs          bit 0 rise: GN does not rise through VDD/2 within 1500 ps of  -            -            -            -                  -          -            -23.1           -7.30           5.86              10.03
==========  ============================================================  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========

half: 2 um unit switch
~~~~~~~~~~~~~~~~~~~~~~

==========  ===========  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========
corner      dip b5 (mV)  dip b0 (mV)  pair b5 (%)  pair b0 (%)  cross margin (mV)  skew (ps)  spread (ps)  OUTP peak (mV)  glitch up (fC)  glitch down (fC)  settle (ns)
==========  ===========  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========
tt          76.1         57.8         9.5          11.5         -73.0              11.9       32.8         -31.6           -4.89           1.24              6.66
slow        67.5         51.1         20.7         25.0         -75.8              16.3       55.9         -28.2           -5.01           1.46              6.46
fast        82.4         62.7         3.0          3.2          -91.7              2.7        19.1         -33.8           -4.65           1.22              6.71
ss_cold     81.3         61.0         4.8          8.2          -28.4              26.8       59.8         -29.4           -6.53           1.19              7.69
ff_hot      63.1         48.1         18.1         17.9         -120.7             8.0        29.2         -27.6           -4.21           1.29              6.18
ss_rc_fast  67.5         51.1         20.7         25.0         -75.8              16.3       55.9         -28.2           -5.01           1.46              6.45
ff_rc_slow  82.4         62.7         3.0          3.2          -91.8              2.7        19.1         -33.8           -4.66           1.21              6.71
sf          74.8         56.6         8.9          9.2          -88.0              7.8        30.6         -30.7           -4.60           1.37              6.52
fs          77.0         58.6         9.4          12.7         -61.5              21.1       34.7         -32.0           -5.21           1.10              6.84
==========  ===========  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========

wells: switch NWell of each bit on X
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========  ===========  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========
corner      dip b5 (mV)  dip b0 (mV)  pair b5 (%)  pair b0 (%)  cross margin (mV)  skew (ps)  spread (ps)  OUTP peak (mV)  glitch up (fC)  glitch down (fC)  settle (ns)
==========  ===========  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========
tt          132.1        110.4        2.8          3.2          -102.3             13.2       15.9         -67.8           -4.71           2.78              7.82
slow        113.9        95.4         9.4          11.0         -113.6             18.0       29.0         -61.6           -4.72           2.85              8.69
fast        148.1        123.7        0.5          0.6          -115.1             3.6        10.5         -71.5           -4.88           2.71              7.13
ss_cold     122.9        102.8        1.8          2.5          -49.9              28.0       30.6         -63.9           -4.89           2.99              8.61
ff_hot      109.2        93.2         0.2          0.3          -150.4             6.3        15.2         -59.4           -4.03           2.29              7.28
ss_rc_fast  113.9        95.4         9.4          11.0         -113.6             18.0       29.0         -61.6           -4.70           2.86              8.69
ff_rc_slow  148.1        123.7        0.5          0.6          -115.1             3.6        10.6         -71.6           -4.89           2.70              7.12
sf          131.0        109.1        2.2          2.6          -117.6             6.2        16.6         -66.0           -4.76           2.71              7.58
fs          132.2        110.8        2.9          3.6          -88.9              22.4       17.7         -68.3           -4.71           2.82              8.00
==========  ===========  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========

vbc_cap: NMOS capacitor 20/5 um on VBC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========  ===========  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========
corner      dip b5 (mV)  dip b0 (mV)  pair b5 (%)  pair b0 (%)  cross margin (mV)  skew (ps)  spread (ps)  OUTP peak (mV)  glitch up (fC)  glitch down (fC)  settle (ns)
==========  ===========  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========
tt          113.2        95.8         2.6          2.9          -99.7              13.0       16.2         -53.8           -4.92           2.47              7.28
slow        98.5         83.1         9.1          10.3         -108.5             17.8       29.5         -48.0           -4.90           2.54              8.05
fast        124.4        105.3        0.5          0.5          -113.7             3.5        10.4         -57.2           -5.08           2.42              6.65
ss_cold     108.7        92.0         1.6          2.2          -49.7              28.0       30.6         -51.3           -5.10           2.70              8.10
ff_hot      96.1         81.0         6.4          6.6          -154.2             6.6        15.6         -46.0           -4.75           2.26              6.90
ss_rc_fast  98.5         83.1         9.1          10.3         -108.5             17.8       29.5         -48.0           -4.90           2.54              8.05
ff_rc_slow  124.3        105.3        0.5          0.5          -113.7             3.5        10.4         -57.2           -5.08           2.42              6.65
sf          111.4        93.8         2.3          2.4          -114.9             6.4        17.0         -52.2           -4.95           2.40              7.03
fs          114.0        96.9         2.7          3.2          -87.0              22.3       17.5         -54.3           -4.91           2.50              7.46
==========  ===========  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========

x_caps: PMOS capacitor 8/1.1 um on X for every unit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========  ===========  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========
corner      dip b5 (mV)  dip b0 (mV)  pair b5 (%)  pair b0 (%)  cross margin (mV)  skew (ps)  spread (ps)  OUTP peak (mV)  glitch up (fC)  glitch down (fC)  settle (ns)
==========  ===========  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========
tt          15.3         14.1         41.7         32.4         -101.6             13.0       16.1         -42.4           -7.52           1.89              9.21
slow        14.9         13.6         59.5         54.0         -109.7             17.9       28.7         -37.4           -7.20           2.22              8.41
fast        15.4         14.3         17.6         11.9         -116.3             3.5        10.7         -45.3           -7.62           1.47              9.35
ss_cold     19.9         18.3         38.1         35.9         -50.3              28.0       29.9         -36.0           -10.26          2.34              12.96
ff_hot      12.2         11.3         43.6         34.9         -156.0             6.5        15.5         -37.1           -6.06           1.90              6.79
ss_rc_fast  14.9         13.6         59.5         54.0         -109.7             17.9       28.7         -37.4           -7.19           2.22              8.40
ff_rc_slow  15.4         14.3         17.6         11.9         -116.3             3.5        10.7         -45.3           -7.62           1.47              9.35
sf          14.5         13.4         34.0         25.3         -117.0             6.4        16.5         -40.9           -7.20           1.72              8.71
fs          16.1         14.8         46.1         38.1         -88.6              22.3       18.0         -43.2           -7.92           1.81              9.76
==========  ===========  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========

x_caps_pullups: capacitors on X, NOR pull-ups half as wide
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========  ===========  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========
corner      dip b5 (mV)  dip b0 (mV)  pair b5 (%)  pair b0 (%)  cross margin (mV)  skew (ps)  spread (ps)  OUTP peak (mV)  glitch up (fC)  glitch down (fC)  settle (ns)
==========  ===========  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========
tt          16.9         15.7         53.8         53.2         -72.7              17.4       26.6         -43.0           -9.28           1.65              11.46
slow        16.4         15.2         63.6         64.5         -85.3              25.1       37.1         -38.0           -8.65           2.16              10.67
fast        17.1         16.0         40.5         34.9         -78.5              6.2        18.7         -46.6           -9.25           1.08              11.29
ss_cold     22.4         20.6         38.6         40.8         -35.6              36.8       37.4         -36.4           -13.00          2.35              15.05
ff_hot      13.4         12.6         64.2         60.8         -121.3             6.1        24.8         -38.9           -6.84           1.88              7.42
ss_rc_fast  16.4         15.2         63.6         64.5         -85.3              25.1       37.1         -38.0           -8.64           2.17              10.66
ff_rc_slow  17.1         16.0         40.5         34.9         -78.5              6.2        18.7         -46.6           -9.26           1.07              11.30
sf          16.2         15.1         53.7         50.7         -82.4              5.8        21.9         -42.1           -8.54           1.60              10.62
fs          17.7         16.3         52.8         53.4         -64.5              26.7       31.0         -43.6           -9.99           1.16              12.12
==========  ===========  ===========  ===========  ===========  =================  =========  ===========  ==============  ==============  ================  ===========
