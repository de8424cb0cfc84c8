.. Written by doc/handover.py; change the script and run it again, not this page.

Handover attempt half: 2 um unit switch
=======================================

From ``python3 doc/handover.py`` at commit 5d71f2c, on the extracted cells of a sign-off run; the note is doc/handover.rst. Gate area added: -33 um2.

========================  ===========  =======  ==========  =====
row                       limit        worst    where       holds
========================  ===========  =======  ==========  =====
driver_pair_current       at least 50  2.96     ff_rc_slow  no
driver_crossing           at least 0   -120.72  ff_hot      no
driver_x_rise             at most 50   8.04     ss_cold     yes
driver_skew               at most 30   26.77    ss_cold     yes
driver_spread             at most 45   59.84    ss_cold     no
settling                  at most 50   7.69     ss_cold     yes
bias_margin_m1_mc_ff_hot  at least 50  55.45    ff_hot 14   yes
bias_margin_m2_mc_slow    at least 50  22.32    slow 18     no
sfdr                      at least 45  49.16    tt          yes
========================  ===========  =======  ==========  =====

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
