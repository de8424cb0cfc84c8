IDAC6 unit cell: sizing study
=============================

.. Written by doc/sizing_study.py; change the script and run it again, not this page.
.. chosen: M1 0.7/3, M2 2.1/0.3, switch 4/0.13, VBC 160 mV under VBP

Every figure on this page comes from one run of ``python3 doc/sizing_study.py`` at commit 9b157d2, which took 11 minutes. Operating points are ngspice runs of the kit's models, one thread each, with the unit in circuit: a diode-connected reference unit on 1 uA sets VBP, a source sets VBC a fixed offset under VBP, and a unit switch with its gate at VSS and its NWell on VDD carries the unit's current into 5 kOhm held at the full-scale 0.315 V. Node X is simulated, never set.

Rules
-----

=======================================================  ================================================
Rule                                                     Value
=======================================================  ================================================
unit sigma at tt, from gm/ID of M1 in circuit            1.2 % at most
M1 and M2 above saturation (vds - vdsat), every point    50 mV or more
Rout by the drain-resistance row, every point (L2 rule)  250 MOhm or more (5 times the rout row)
W2                                                       W1 or more
VBC above the bias sink's vdsat at slow                  sink sg13_lv_nmos 2/1 um at 1 uA
kit mismatch, sg13_lv_pmos                               A_VT 2.2 mV um, A_beta 0.33 % um, W 4 nm, L 2 nm
=======================================================  ================================================

The unit sigma is sqrt((gm/ID A_VT)^2/WL + A_beta^2/WL + (dW/W)^2 + (dL/L)^2) for M1; the cascode's own mismatch is divided by its gain and left out. Rout is the resistance looking into the drain of M2 with R_S the output resistance of M1, R_G = 0 and R_F open, from the table "Expressions for MOS Transistors" of "Generalized Gain and Impedance Expressions for Single-Transistor Amplifiers" (Conclusion). The drain and source junctions to the well (gjd, gjs of the operating point) are added as conductances to VDD at S and X; at 125 C the drain junction of M2 alone carries up to a quarter of the output conductance.

=======  ================  =======  =======  ========
Point    Corners           Process  VDD (V)  Temp (C)
=======  ================  =======  =======  ========
tt       tt                tt       1.2      27
slow     slow, ss_rc_fast  ss       1.08     125
fast     fast, ff_rc_slow  ff       1.32     -40
ss_cold  ss_cold           ss       1.08     -40
ff_hot   ff_hot            ff       1.08     125
sf       sf                sf       1.2      27
fs       fs                fs       1.2      27
=======  ================  =======  =======  ========

Search
------

The grid is M1 width 0.4 to 4 um in steps of 0.1 um at lengths 1, 1.5, 2, 2.5, 3, 3.5, 4, 5 um; W2 of 1, 1.5, 2, 3 times W1; L2 of 0.3, 0.5, 0.75, 1, 1.5, 2, 3 um; unit switch widths of 1, 2, 3, 4 um at 0.13 um; VBC 100 to 400 mV under VBP in 20 mV steps. Each M1 size is first screened at tt for its unit sigma (with a provisional cascode twice as wide and 1 um long, a 2 um switch and VBC 250 mV under VBP). The least-area M1 that passes at each length is then judged with every completion at every point, and so is every smaller passing M1 than the least feasible one, up to 24 sizes.

Least M1 width meeting the unit sigma at each length (tt):

=======  =======  ==========  ===========  =============
L1 (um)  W1 (um)  Area (um2)  gm/ID (1/V)  Sigma (%)
=======  =======  ==========  ===========  =============
1        none                 18.38        2.041 at 4 um
1.5      none                 16.25        1.476 at 4 um
2        3.3      6.60        13.80        1.199
2.5      1.1      2.75        8.31         1.180
3        0.7      2.10        6.32         1.142
3.5      0.5      1.75        5.05         1.187
4        0.5      2.00        4.71         1.111
5        0.4      2.00        3.76         1.182
=======  =======  ==========  ===========  =============

M1 sizes judged in full, with the two misses most often met by their completions:

=======  ==========  ===========  ========  ===========================================
M1 (um)  Area (um2)  Completions  Feasible  Most common misses
=======  ==========  ===========  ========  ===========================================
0.5/3.5  1.75        1792         0         Rout at slow (1792); Rout at ss_cold (1792)
0.5/4    2.00        1792         0         Rout at slow (1792); Rout at ss_cold (1792)
0.4/5    2.00        1792         0         M2 at slow (1792); Rout at slow (1792)
0.7/3    2.10        1792         33
1.1/2.5  2.75        1792         260
3.3/2    6.60        1792         391
=======  ==========  ===========  ========  ===========================================

Three attempts
--------------

Each attempt meets every rule above; they differ in what they favour. Least area is the least M1 area, then the shortest L2 that meets the Rout rule, then the widest least margin, which sets W2, the switch and the VBC offset. Widest swing gives the most room for X (the least M2 margin less 50 mV). Most Rout gives the highest least Rout.

============  =======  =======  =============  ===============  =========  =================  ==========  =================
Attempt       M1 (um)  M2 (um)  Switch W (um)  VBC offset (mV)  Sigma (%)  Least margin (mV)  Swing (mV)  Least Rout (MOhm)
============  =======  =======  =============  ===============  =========  =================  ==========  =================
least area    0.7/3    2.1/0.3  4              160              1.139      72 (slow)          22          327 (ss_cold)
widest swing  3.3/2    9.9/0.3  4              140              1.193      59 (slow)          177         482 (slow)
most Rout     3.3/2    4.95/3   4              300              1.198      66 (slow)          75          924 (ss_cold)
============  =======  =======  =============  ===============  =========  =================  ==========  =================

Chosen cell at every point
--------------------------

The least-area attempt is the cell: M1 0.7/3, M2 2.1/0.3, switch 4/0.13, VBC 160 mV under VBP. Rout and the two gains are each given from the expressions and from a direct ngspice .ac of the same circuit (X held at its simulated voltage for Rout; VBP or VBC driven with the other an ac ground for the gains). The VBC gain is the common-source row of M2 degenerated by M1, times the common-gate row of the switch into 5 kOhm; the VBP gain is the common-source row of M1 into the resistance looking into the source of M2, times the common-gate rows of M2 and of the switch.

=======  ======  ========  ==============  ==============  ================  ========  ================  ===============  =====  =================  ================  =====  ==========  =========  =====
Point    X (mV)  VBC (mV)  M1 margin (mV)  M2 margin (mV)  Sink margin (mV)  gm/ID M1  Rout expr (MOhm)  Rout .ac (MOhm)  (%)    A_VBC expr (1e-3)  A_VBC .ac (1e-3)  (%)    A_VBP expr  A_VBP .ac  (%)
=======  ======  ========  ==============  ==============  ================  ========  ================  ===============  =====  =================  ================  =====  ==========  =========  =====
tt       479     398       81              251             278               6.30      674               673              +0.12  -0.5180            -0.5180           +0.00  -0.03134    -0.03134   +0.00
slow     454     235       77              72              79                5.22      396               396              -0.05  -0.4763            -0.4761           +0.05  -0.02596    -0.02596   +0.00
fast     482     579       81              428             482               7.26      746               744              +0.34  -0.5910            -0.5910           +0.00  -0.03615    -0.03614   +0.00
ss_cold  571     232       83              96              137               7.23      328               327              +0.17  -0.5553            -0.5553           +0.00  -0.03597    -0.03596   +0.01
ff_hot   352     352       76              182             194               5.36      595               591              +0.63  -0.4934            -0.4930           +0.07  -0.02664    -0.02664   +0.00
sf       451     427       79              281             307               6.33      711               709              +0.25  -0.5286            -0.5285           +0.00  -0.03147    -0.03147   +0.00
fs       510     372       81              219             251               6.28      625               625              +0.06  -0.5126            -0.5126           +0.00  -0.03125    -0.03125   +0.00
=======  ======  ========  ==============  ==============  ================  ========  ================  ===============  =====  =================  ================  =====  ==========  =========  =====

Unit sigma by Monte Carlo
-------------------------

A second simulation of the chosen M1 alone (0.7/3 um at 1 uA, tt, drain at 0.9 V, gate from a mismatch-free copy on the reference current) over 400 samples of the kit's mismatch models with seed 11 gives a sigma of 1.072 % against 1.139 % by hand.

Minimum-length cascode
----------------------

The planted fault draws M2 at L = 0.13 um and keeps every other size and the VBC offset. Rout of each attempt and of its fault copy, from .ac of the unit in circuit (MOhm), against the 50 MOhm row:

=======  ==========  ===================  ============  =====================  =========  ==================
Point    least area  least area, L2 0.13  widest swing  widest swing, L2 0.13  most Rout  most Rout, L2 0.13
=======  ==========  ===================  ============  =====================  =========  ==================
tt       673         210                  870           159                    2334       265
slow     396         163                  483           137                    943        265
fast     744         208                  756           135                    2527       220
ss_cold  327         103                  485           79                     922        165
ff_hot   591         272                  490           198                    1023       306
sf       709         230                  899           172                    2477       275
fs       625         181                  830           139                    2153       252
=======  ==========  ===================  ============  =====================  =========  ==================

The fault escapes the rout row in 3 of 3 attempts (least area, widest swing, most Rout).
