.. Written by doc/handover.py; change the script and run it again, not this page.

Handover attempt rail: gate high level 0.75 V
=============================================

From ``python3 doc/handover.py`` at commit 5d71f2c, on the extracted cells of a sign-off run; the note is doc/handover.rst. Gate area added: 0 um2.

========================  ===========  ======  ====================================  =====
row                       limit        worst   where                                 holds
========================  ===========  ======  ====================================  =====
driver_pair_current       at least 50  7.21    ff_rc_slow, no figure at 4 of 9 runs  no
driver_crossing           at least 0   -88.27  ff_hot, no figure at 4 of 9 runs      no
driver_x_rise             at most 50   11.94   sf, no figure at 4 of 9 runs          no
driver_skew               at most 30   87.08   tt, no figure at 4 of 9 runs          no
driver_spread             at most 45   168.21  tt, no figure at 4 of 9 runs          no
settling                  at most 50   14.88   ss_cold                               yes
bias_margin_m1_mc_ff_hot  at least 50  55.70   ff_hot 14                             yes
bias_margin_m2_mc_slow    at least 50  52.61   slow 18                               yes
sfdr                      at least 45  49.17   tt                                    yes
========================  ===========  ======  ====================================  =====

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
