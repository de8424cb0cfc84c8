.. Written by doc/handover.py; change the script and run it again, not this page.

Handover attempt x_caps: PMOS capacitor 8/1.1 um on X for every unit
====================================================================

From ``python3 doc/handover.py`` at commit 5d71f2c, on the extracted cells of a sign-off run; the note is doc/handover.rst. Gate area added: 554 um2.

========================  ===========  =======  ==========  =====
row                       limit        worst    where       holds
========================  ===========  =======  ==========  =====
driver_pair_current       at least 50  11.89    ff_rc_slow  no
driver_crossing           at least 0   -156.00  ff_hot      no
driver_x_rise             at most 50   0.82     ss_cold     yes
driver_skew               at most 30   27.97    ss_cold     yes
driver_spread             at most 45   29.87    ss_cold     yes
settling                  at most 50   12.96    ss_cold     yes
bias_margin_m1_mc_ff_hot  at least 50  55.70    ff_hot 14   yes
bias_margin_m2_mc_slow    at least 50  52.61    slow 18     yes
sfdr                      at least 45  43.15    tt          no
========================  ===========  =======  ==========  =====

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
