.. Written by doc/handover.py; change the script and run it again, not this page.

Handover attempt cancel: charge cancellation: half-width dummy on X, inverted gate
==================================================================================

From ``python3 doc/handover.py`` at commit 5d71f2c, on the extracted cells of a sign-off run; the note is doc/handover.rst. Gate area added: 48 um2.

========================  ===========  =======  ==========  =====
row                       limit        worst    where       holds
========================  ===========  =======  ==========  =====
driver_pair_current       at least 50  16.16    ss_cold     no
driver_crossing           at least 0   -174.26  ff_hot      no
driver_x_rise             at most 50   68.91    ff_rc_slow  no
driver_skew               at most 30   29.01    ss_cold     yes
driver_spread             at most 45   44.28    ss_rc_fast  yes
settling                  at most 50   7.82     ff_rc_slow  yes
bias_margin_m1_mc_ff_hot  at least 50  55.70    ff_hot 14   yes
bias_margin_m2_mc_slow    at least 50  52.61    slow 18     yes
sfdr                      at least 45  49.19    tt          yes
========================  ===========  =======  ==========  =====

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
