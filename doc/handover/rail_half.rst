.. Written by doc/handover.py; change the script and run it again, not this page.

Handover attempt rail_half: gate high level 0.75 V, 2 um unit switch
====================================================================

From ``python3 doc/handover.py`` at commit 5d71f2c, on the extracted cells of a sign-off run; the note is doc/handover.rst. Gate area added: -33 um2.

========================  ===========  ======  ====================================  =====
row                       limit        worst   where                                 holds
========================  ===========  ======  ====================================  =====
driver_pair_current       at least 50  7.86    ff_rc_slow, no figure at 2 of 9 runs  no
driver_crossing           at least 0   -55.09  ff_hot, no figure at 2 of 9 runs      no
driver_x_rise             at most 50   6.29    tt, no figure at 2 of 9 runs          no
driver_skew               at most 30   93.72   slow, no figure at 2 of 9 runs        no
driver_spread             at most 45   172.17  slow, no figure at 2 of 9 runs        no
settling                  at most 50   12.15   ss_cold                               yes
bias_margin_m1_mc_ff_hot  at least 50  55.45   ff_hot 14                             yes
bias_margin_m2_mc_slow    at least 50  22.32   slow 18                               no
sfdr                      at least 45  49.18   tt                                    yes
========================  ===========  ======  ====================================  =====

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
