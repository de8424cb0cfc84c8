.. Written by doc/handover.py; change the script and run it again, not this page.

Handover attempt x_caps_pullups: capacitors on X, NOR pull-ups half as wide
===========================================================================

From ``python3 doc/handover.py`` at commit 5d71f2c, on the extracted cells of a sign-off run; the note is doc/handover.rst. Gate area added: 554 um2.

========================  ===========  =======  ==========  =====
row                       limit        worst    where       holds
========================  ===========  =======  ==========  =====
driver_pair_current       at least 50  34.88    ff_rc_slow  no
driver_crossing           at least 0   -121.27  ff_hot      no
driver_x_rise             at most 50   0.89     ss_cold     yes
driver_skew               at most 30   36.84    ss_cold     no
driver_spread             at most 45   37.44    ss_cold     yes
settling                  at most 50   15.05    ss_cold     yes
bias_margin_m1_mc_ff_hot  at least 50  55.70    ff_hot 14   yes
bias_margin_m2_mc_slow    at least 50  52.61    slow 18     yes
sfdr                      at least 45  43.19    tt          no
========================  ===========  =======  ==========  =====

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
