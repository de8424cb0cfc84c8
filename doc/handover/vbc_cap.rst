.. Written by doc/handover.py; change the script and run it again, not this page.

Handover attempt vbc_cap: NMOS capacitor 20/5 um on VBC
=======================================================

From ``python3 doc/handover.py`` at commit 5d71f2c, on the extracted cells of a sign-off run; the note is doc/handover.rst. Gate area added: 100 um2.

========================  ===========  =======  =========  =====
row                       limit        worst    where      holds
========================  ===========  =======  =========  =====
driver_pair_current       at least 50  0.46     fast       no
driver_crossing           at least 0   -154.17  ff_hot     no
driver_x_rise             at most 50   13.14    ss_cold    yes
driver_skew               at most 30   27.96    ss_cold    yes
driver_spread             at most 45   30.61    ss_cold    yes
settling                  at most 50   8.10     ss_cold    yes
bias_margin_m1_mc_ff_hot  at least 50  55.70    ff_hot 14  yes
bias_margin_m2_mc_slow    at least 50  52.61    slow 18    yes
sfdr                      at least 45  49.18    tt         yes
========================  ===========  =======  =========  =====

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
