.. Written by doc/handover.py; change the script and run it again, not this page.

Handover attempt as_built: as built
===================================

From ``python3 doc/handover.py`` at commit 5d71f2c, on the extracted cells of a sign-off run; the note is doc/handover.rst. Gate area added: 0 um2.

========================  ===========  =======  ==========  =====
row                       limit        worst    where       holds
========================  ===========  =======  ==========  =====
driver_pair_current       at least 50  0.41     ff_rc_slow  no
driver_crossing           at least 0   -154.23  ff_hot      no
driver_x_rise             at most 50   13.43    ss_cold     yes
driver_skew               at most 30   27.96    ss_cold     yes
driver_spread             at most 45   30.63    ss_cold     yes
settling                  at most 50   8.18     ss_cold     yes
bias_margin_m1_mc_ff_hot  at least 50  55.70    ff_hot 14   yes
bias_margin_m2_mc_slow    at least 50  52.61    slow 18     yes
sfdr                      at least 45  49.16    tt          yes
========================  ===========  =======  ==========  =====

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
