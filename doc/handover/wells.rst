.. Written by doc/handover.py; change the script and run it again, not this page.

Handover attempt wells: switch NWell of each bit on X
=====================================================

From ``python3 doc/handover.py`` at commit 5d71f2c, on the extracted cells of a sign-off run; the note is doc/handover.rst. Gate area added: 0 um2.

========================  ===========  =======  ==========  =====
row                       limit        worst    where       holds
========================  ===========  =======  ==========  =====
driver_pair_current       at least 50  0.18     ff_hot      no
driver_crossing           at least 0   -150.35  ff_hot      no
driver_x_rise             at most 50   15.33    ff_hot      yes
driver_skew               at most 30   27.99    ss_cold     yes
driver_spread             at most 45   30.62    ss_cold     yes
settling                  at most 50   8.69     ss_rc_fast  yes
bias_margin_m1_mc_ff_hot  at least 50  56.04    ff_hot 14   yes
bias_margin_m2_mc_slow    at least 50  132.26   slow 18     yes
sfdr                      at least 45  49.08    tt          yes
========================  ===========  =======  ==========  =====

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
