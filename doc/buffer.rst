R2R6 output buffer study
========================

The R2R6 output buffer is a two-stage amplifier in unity gain. It drives the DAC's load of 5 kOhm and 1 pF to VSS from inputs of 20 mV (code 0) to 335 mV (code 63), on a 1.2 V supply (1.08 to 1.32 V), biased by 1 uA that the user sinks from the IREF pin. The input pair is PMOS because the inputs sit near VSS. The second stage is a PMOS common-source device that sources the load's current, about 4 uA at code 0 and 67 uA at code 63, with a small NMOS sink on OUT.

At code 0 the output device is nearly off, so the first stage must bring its gate to about one PMOS gate voltage under VDD. A first stage whose output is the drain of an input device cannot do that (design review R14), so the first stage puts its output on PMOS devices at the top. This study compares the two such stages that the plan names ("santile architecture", section "Output buffer"): a PMOS-input folded cascode and a current-mirror OTA. Both are simulated at schematic level with the kit's models.

Design
------

The chosen buffer is the folded cascode. Its sizes are those of the buffer cell's device table (module santile.r2r6.buffer); the section "After extraction" below says which of them were set after the extracted cell had been run, and why.

- Bias. IREF comes out of a PMOS diode of two units (2/4 um, 0.5 uA a unit). Its mirrors give the tail (eight units, 4 uA) and 0.5 uA into a stack of two NMOS diodes (1/2 um on 1/4 um), whose gates are VCN and VBN. A 0.5 uA sink on VBN draws from a PMOS diode (0.5/3 um) whose gate is VCP.
- First stage. The pair (four units of 3/0.5 um a side) folds into NMOS sinks of eight 1/4 um units on VBN (4 uA a side) under NMOS cascodes of 2/0.5 um on VCN. A cascoded PMOS mirror (1/0.75 um under 2/0.5 um cascodes on VCP) carries 2 uA a side and returns the INN side's current to O1, the first stage's output, so O1 sits one output-device gate voltage under VDD.
- Second stage. The output device is two units of 4/0.3 um. The output sink is one 1/4 um unit on VBN (0.5 uA), and at code 0 it has only 20 mV across it, so it sinks less.
- Compensation. A cap_cmim of 11.25 by 11.25 um (about 190 fF at typ, 10 % less at bcs and more at wcs) in series with an rppd of 0.5 by 50 um (about 26 kOhm) runs from O1 to OUT. The resistor is larger than the output device's 1/gm at code 0, so the Miller zero lies in the left half-plane.

The VDD current beyond the load is the 1 uA reference, the 4 uA tail, 0.5 uA for each cascode bias, 4 uA in the load mirror and the 0.5 uA sink, about 10.5 uA against the 11 uA target.

Candidates
----------

- folded: the folded cascode above, netlisted unit by unit from the buffer cell's device table, each unit its own sg13_lv device with its bulk on VDD (PMOS) or VSS (NMOS).
- mirrored: a current-mirror OTA. The pair's drains sit on NMOS diodes (4/0.5 um), each mirrored 1:1 into a branch under an NMOS cascode (2/0.5 um on VCN). The INP side's branch feeds a cascoded PMOS mirror (2/0.5 um under 4/0.5 um cascodes) whose output is O1, and the INN side's branch pulls O1 down, so O1 sits on a PMOS drain one gate voltage under VDD. Bias, output stage and compensation are the folded cascode's, except that the tail has seven units (3.5 uA) to keep the supply within the budget and the VCP diode is 0.5/6 um so that the top mirror has room. It was sized in about 30 minutes of sweeps at tt, slow, fast and ff_hot for phase margin, bandwidth and supply, with the folded cascode's first compensation (9.25 um capacitor, 38 um resistor, output device 4/0.4 um); those sweeps are scratch runs and are not recorded here.
- matched: the same OTA with its mirrors sized for the offset (NMOS diodes and mirrors 12/2 um, PMOS mirror 2/2 um).
- plain: the first stage of design review R14 (pair 4/1 um into a plain NMOS mirror of 2/1 um, output device 4/0.5 um on the pair's drain), with a 4 uA tail and 2 uA sink from the same IREF bias in place of the review's ideal sources. Only its operating points are run, to show the error at code 0.

Method
------

Every candidate runs at every corner of the R2R6 sign-off configuration: the three locked corners and the six crossings. Each corner uses the kit's MOS section of its process, the capacitor and resistor sections of its R and C corner, its temperature and its VDD. Each run is an ngspice deck in its own folder under build/buffer_study, on one thread.

- Operating points, at codes 0 (20 mV), 32 (180 mV) and 63 (335 mV), in a follower on 5 kOhm and 1 pF: OUT less the input, the VDD current less the load's current (the 1 uA reference included), and the pair's margin, the source-drain voltage less the saturation voltage of one pair unit on each side.
- Loop gain, at the operating points of codes 0 and 63. A second copy of the buffer has 1e9 H from OUT to INN and 1 F from INN to an AC source, so its operating point is the follower's and the loop gain is -v(out)/v(inn). The DC gain is read at 1 Hz, the unity-gain frequency and phase margin where the loop gain falls through 0 dB, and the closed-loop bandwidth where the follower's response is 3 dB under its value at 1 Hz. The readings are the buffer bench's own functions. A loop gain that crosses 0 dB more than once fails the run; a closed-loop response that crosses its -3 dB level more than once (a peak beyond a first fall) gives no bandwidth, shown as a dash in the corner tables and as "none read" in the summary.
- Steps, in one transient of the follower with 1 ns edges: 175 to 180 mV and back, then 20 to 340 mV and back. Settling is the time from the edge until OUT last leaves a band of 2.5 mV around its final value, the worse of the two edges. The slew rate is the rate between the 10 % and 90 % points of the large step, the worse of the two edges.
- Offset, at tt with the kit's MOS mismatch models (capacitor and resistor without mismatch), seeds 1 to 40. The kit draws each device's mismatch as the netlist is read, so each deck sets its seed and then reads the circuit. Seed 1 is run twice, and the study stops if the two runs differ or if any two seeds give the same offset. A set rndseed line in the .spiceinit did not repeat its draws on this ngspice (one device, the same seed twice, two different currents), so the decks use setseed before they read the circuit. The offset is OUT less the input at 180 mV, and its sigma is the sample standard deviation of the 40 offsets.

Results
-------

Every figure in the tables comes from the run named at their head. In that run seed 1 gave the same offset twice for each candidate, and the 40 seeds gave 40 different offsets. The study was first run with the folded cascode's first sizing (sinks of seven units, output device 4/0.4 um, 9.25 um capacitor, 38 um resistor); the tables now hold the cell's present sizing, shared by the OTA candidates, and the section "Choice" quotes both runs.

.. Tables from here to the closing comment are written by doc/buffer.py; change the script and run it again, not them.

From ``python3 doc/buffer.py --workers 4`` at commit 753ac45, in 1.3 minutes.

Corners
~~~~~~~

==========  ===  =======  ===============  =======
Corner      MOS  VDD (V)  Temperature (C)  R and C
==========  ===  =======  ===============  =======
tt          tt   1.2      27               typ
slow        ss   1.08     125              wcs
fast        ff   1.32     -40              bcs
ss_cold     ss   1.08     -40              wcs
ff_hot      ff   1.08     125              bcs
ss_rc_fast  ss   1.08     125              bcs
ff_rc_slow  ff   1.32     -40              wcs
sf          sf   1.2      27               typ
fs          fs   1.2      27               typ
==========  ===  =======  ===============  =======

Worst over the corners
~~~~~~~~~~~~~~~~~~~~~~

Each entry is the worst of every corner, with the corner that gave it. OUT - IN is taken by magnitude. The offset sigma is over seeds 1 to 40 at tt, at 180 mV.

===========================================  =========  ======================  ==============================================  ======================
Figure                                       Target     folded                  mirrored                                        matched
===========================================  =========  ======================  ==============================================  ======================
Supply at code 0 (uA)                        <= 11      10.32 (fast)            9.76 (ff_hot)                                   10.03 (ff_hot)
Supply at code 63 (uA)                       <= 11      10.66 (ff_hot)          10.08 (ff_hot)                                  10.36 (ff_hot)
OUT - IN at code 0 (mV)                      within 10  +1.69 (ff_hot)          +0.84 (ff_hot)                                  +1.72 (ff_hot)
OUT - IN at code 63 (mV)                                -0.35 (ss_rc_fast)      -0.92 (slow)                                    -0.21 (slow)
Code 32 off the line of codes 0 and 63 (mV)             -0.66 (ff_hot)          -0.53 (ff_hot)                                  -0.71 (ff_hot)
Phase margin at code 0 (deg)                 >= 60      74.9 (fast)             76.1 (fast)                                     51.8 (fast), misses
Phase margin at code 63 (deg)                >= 60      83.5 (fast)             85.1 (ff_hot)                                   43.3 (fast), misses
Unity-gain frequency at code 0 (MHz)                    6.32 (slow)             5.58 (slow)                                     5.78 (slow)
Unity-gain frequency at code 63 (MHz)                   21.41 (slow)            18.04 (slow)                                    15.41 (slow)
DC loop gain at code 0 (dB)                  >= 60      24.5 (ff_hot), misses   26.6 (ff_hot), misses                           21.8 (ff_hot), misses
DC loop gain at code 63 (dB)                 >= 60      51.3 (ss_cold), misses  49.8 (ss_cold), misses                          54.2 (ss_cold), misses
Closed-loop bandwidth at code 0 (MHz)        >= 10      7.36 (slow), misses     6.49 (slow), misses                             9.75 (slow), misses
Closed-loop bandwidth at code 63 (MHz)       >= 10      17.96 (slow)            15.86 (slow); none read at ss_cold, ff_rc_slow  28.99 (slow)
Settling of the 5 mV step (ns)                          6.5 (ss_rc_fast)        7.1 (ss_rc_fast)                                12.7 (ss_rc_fast)
Slew rate (V/us)                             >= 10      7.1 (slow), misses      6.6 (slow), misses                              7.3 (slow), misses
Pair margin at code 0, INP side (mV)                    -12 (ff_hot)            70 (sf)                                         134 (ff_hot)
Pair margin at code 0, INN side (mV)                    -3 (ff_hot)             70 (sf)                                         136 (ff_hot)
Offset sigma, 40 samples at tt (mV)          <= 2.5     2.29                    5.06, misses                                    1.61
Largest OUT - IN at code 0, 40 samples (mV)  within 10  -4.84 (seed 34)         -15.67 (seed 10), misses                        -3.68 (seed 10)
===========================================  =========  ======================  ==============================================  ======================

folded: folded cascode (santile.r2r6.buffer)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========  ==================  =========================  ===============  ================  ================  ===============  =====================  =======================  ===============================
Corner      Supply 0 / 63 (uA)  OUT - IN 0 / 32 / 63 (mV)  PM 0 / 63 (deg)  UGF 0 / 63 (MHz)  Gain 0 / 63 (dB)  BW 0 / 63 (MHz)  Settle up / down (ns)  Slew rise / fall (V/us)  Pair margin INP / INN at 0 (mV)
==========  ==================  =========================  ===============  ================  ================  ===============  =====================  =======================  ===============================
tt          10.19 / 10.53       +0.56 / +0.00 / -0.22      80.2 / 92.5      10.35 / 34.65     40.4 / 58.1       12.90 / 31.26    4.7 / 4.8              10.0 / 9.7               73 / 80
slow        10.11 / 10.47       +1.05 / +0.01 / -0.35      84.4 / 97.3      6.32 / 21.41      34.0 / 52.9       7.36 / 17.96     6.2 / 6.3              7.6 / 7.1                10 / 21
fast        10.32 / 10.64       +0.41 / -0.00 / -0.17      74.9 / 83.5      15.55 / 50.29     43.1 / 60.7       21.67 / 101.24   3.9 / 4.0              12.8 / 11.8              110 / 114
ss_cold     9.94 / 10.24        +0.43 / -0.01 / -0.28      83.5 / 87.1      13.48 / 56.44     43.3 / 51.3       15.62 / 128.75   3.8 / 3.8              9.9 / 9.6                108 / 114
ff_hot      10.28 / 10.66       +1.69 / +0.02 / -0.33      82.1 / 86.7      7.35 / 23.78      24.5 / 54.4       9.86 / 25.93     6.4 / 6.4              9.9 / 8.9                -12 / -3
ss_rc_fast  10.11 / 10.47       +1.05 / +0.01 / -0.35      79.4 / 86.5      7.52 / 23.23      34.0 / 52.9       9.81 / 25.32     6.5 / 6.5              9.7 / 8.9                10 / 21
ff_rc_slow  10.32 / 10.64       +0.41 / -0.00 / -0.17      83.7 / 86.2      13.47 / 60.69     43.1 / 60.7       15.55 / 138.93   3.7 / 3.7              10.2 / 10.1              110 / 114
sf          10.18 / 10.52       +0.64 / -0.00 / -0.23      80.3 / 92.2      10.21 / 34.65     39.1 / 57.9       12.76 / 31.70    4.8 / 4.8              10.1 / 9.7               33 / 40
fs          10.20 / 10.55       +0.52 / +0.00 / -0.21      80.2 / 92.8      10.46 / 34.77     41.3 / 58.4       13.01 / 30.97    4.7 / 4.7              10.0 / 9.7               113 / 119
==========  ==================  =========================  ===============  ================  ================  ===============  =====================  =======================  ===============================

mirrored: current-mirror OTA, NMOS diodes 4/0.5 um, PMOS mirror 2/0.5 um
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========  ==================  =========================  ===============  ================  ================  ===============  =====================  =======================  ===============================
Corner      Supply 0 / 63 (uA)  OUT - IN 0 / 32 / 63 (mV)  PM 0 / 63 (deg)  UGF 0 / 63 (MHz)  Gain 0 / 63 (dB)  BW 0 / 63 (MHz)  Settle up / down (ns)  Slew rise / fall (V/us)  Pair margin INP / INN at 0 (mV)
==========  ==================  =========================  ===============  ================  ================  ===============  =====================  =======================  ===============================
tt          9.45 / 9.73         +0.14 / -0.25 / -0.45      80.7 / 93.7      9.22 / 29.08      44.4 / 58.8       11.29 / 26.06    5.1 / 5.1              9.5 / 9.0                115 / 115
slow        9.48 / 9.78         +0.36 / -0.49 / -0.92      84.4 / 96.2      5.58 / 18.04      34.0 / 50.9       6.49 / 15.86     6.8 / 6.8              7.5 / 6.6                78 / 78
fast        9.50 / 9.77         +0.07 / -0.14 / -0.24      76.1 / 86.8      13.97 / 44.23     50.1 / 64.3       18.83 / 138.67   4.2 / 4.2              11.4 / 11.0              137 / 137
ss_cold     9.13 / 9.32         +0.09 / -0.21 / -0.49      84.4 / 96.4      11.48 / 43.79     47.1 / 49.8       12.95 / -        4.2 / 4.1              8.8 / 8.9                102 / 102
ff_hot      9.76 / 10.08        +0.84 / -0.55 / -0.87      81.3 / 85.1      6.55 / 21.17      26.6 / 54.9       8.71 / 24.08     7.1 / 7.0              9.7 / 8.5                84 / 85
ss_rc_fast  9.48 / 9.78         +0.36 / -0.49 / -0.92      80.0 / 86.1      6.62 / 20.14      34.0 / 50.9       8.52 / 22.32     7.1 / 7.1              9.4 / 8.3                78 / 78
ff_rc_slow  9.50 / 9.77         +0.07 / -0.14 / -0.24      84.1 / 91.8      12.02 / 53.27     50.1 / 64.3       13.61 / -        4.0 / 4.0              9.6 / 9.4                137 / 137
sf          9.43 / 9.71         +0.14 / -0.25 / -0.45      80.8 / 93.8      9.07 / 28.96      43.7 / 58.8       11.09 / 25.85    5.1 / 5.1              9.5 / 8.9                70 / 70
fs          9.46 / 9.74         +0.13 / -0.24 / -0.44      80.6 / 93.6      9.35 / 29.30      44.9 / 58.9       11.47 / 26.30    5.1 / 5.1              9.6 / 9.0                159 / 159
==========  ==================  =========================  ===============  ================  ================  ===============  =====================  =======================  ===============================

matched: current-mirror OTA, NMOS diodes 12/2 um, PMOS mirror 2/2 um
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========  ==================  =========================  ===============  ================  ================  ===============  =====================  =======================  ===============================
Corner      Supply 0 / 63 (uA)  OUT - IN 0 / 32 / 63 (mV)  PM 0 / 63 (deg)  UGF 0 / 63 (MHz)  Gain 0 / 63 (dB)  BW 0 / 63 (MHz)  Settle up / down (ns)  Slew rise / fall (V/us)  Pair margin INP / INN at 0 (mV)
==========  ==================  =========================  ===============  ================  ================  ===============  =====================  =======================  ===============================
tt          9.55 / 9.83         +0.24 / +0.00 / -0.12      60.8 / 51.6      9.44 / 22.65      48.5 / 63.2       17.26 / 43.17    9.4 / 9.4              9.3 / 9.1                180 / 181
slow        9.56 / 9.86         +0.59 / +0.04 / -0.21      68.6 / 57.7      5.78 / 15.41      36.5 / 55.7       9.75 / 28.99     12.7 / 12.6            7.7 / 7.3                152 / 153
fast        9.62 / 9.89         +0.13 / -0.01 / -0.07      51.8 / 43.3      13.92 / 30.62     53.9 / 68.4       25.87 / 56.94    7.6 / 7.6              11.0 / 10.6              195 / 195
ss_cold     9.35 / 9.54         +0.18 / -0.01 / -0.18      63.4 / 56.4      12.01 / 29.15     51.2 / 54.2       21.65 / 59.69    7.5 / 7.5              8.9 / 9.1                178 / 178
ff_hot      10.03 / 10.36       +1.72 / +0.07 / -0.14      68.9 / 47.8      6.26 / 16.99      21.8 / 58.5       11.82 / 31.06    12.5 / 12.5            9.2 / 8.3                134 / 136
ss_rc_fast  9.56 / 9.86         +0.59 / +0.04 / -0.21      61.6 / 45.8      6.79 / 16.91      36.5 / 55.7       12.68 / 30.70    12.7 / 12.7            9.1 / 8.5                152 / 153
ff_rc_slow  9.62 / 9.89         +0.13 / -0.01 / -0.07      62.5 / 54.6      12.19 / 30.45     53.9 / 68.4       22.10 / 61.63    7.4 / 7.4              9.4 / 9.4                195 / 195
sf          9.56 / 9.84         +0.25 / +0.00 / -0.12      61.0 / 51.7      9.37 / 22.70      47.5 / 63.2       17.11 / 43.23    9.4 / 9.4              9.4 / 9.1                140 / 140
fs          9.54 / 9.83         +0.23 / +0.00 / -0.12      60.5 / 51.4      9.51 / 22.65      49.1 / 63.3       17.41 / 43.20    9.4 / 9.4              9.3 / 9.1                219 / 220
==========  ==================  =========================  ===============  ================  ================  ===============  =====================  =======================  ===============================

plain: R14: NMOS mirror load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========  =======================  ========================  =====================
Corner      OUT - IN at code 0 (mV)  OUT - IN at code 63 (mV)  Supply at code 0 (uA)
==========  =======================  ========================  =====================
tt          +80.7                    +3.7                      7.24
slow        +44.8                    -6.6                      6.71
fast        +166.2                   +13.3                     7.46
ss_cold     +11.8                    -8.5                      6.45
ff_hot      +110.2                   +6.2                      7.35
ss_rc_fast  +44.8                    -6.6                      6.71
ff_rc_slow  +166.2                   +13.3                     7.46
sf          +99.9                    +3.9                      7.32
fs          +64.5                    +3.6                      7.14
==========  =======================  ========================  =====================

.. End of the tables written by doc/buffer.py.

Choice
------

The folded cascode is chosen, for its offset. In the present run its offset sigma is 2.29 mV and the mirrored OTA's 5.06 mV, with one of the OTA's samples 15.67 mV under the input at code 0; in the study's first run, with the first sizing, they were 2.11 and 5.06 mV (15.69 mV). The OTA's diodes and mirrors carry the signal, so their mismatch reaches the input weighted by their gm over the pair's, which is near one at equal currents in weak inversion, and their area sets the poles at the diode nodes. With the mirrors sized for the offset (matched) the sigma falls to 1.61 mV, but the phase margin falls to 43.3 degrees at fast in the present run and to 19.7 degrees in the first. The folded cascode's sinks sit on the fixed VBN, out of the signal's poles, so they can be long (1/4 um) with a small gm, which keeps their share of the offset small.

The dynamic figures do not separate the two: in the first run the folded cascode gave 60.9 degrees (fast), 11.36 MHz (slow) and 9.69 uA (ff_hot) against the OTA's 63.0 degrees, 10.11 MHz and 10.07 uA; in the present run, with the compensation that the extracted cell needs, 74.9 degrees, 7.36 MHz and 10.66 uA against 76.1 degrees, 6.49 MHz and 10.08 uA.

The pair's headroom, the OTA's expected weak point, is not what separates them either. The OTA's pair drains sit on its NMOS diodes, and its pair keeps at least 70 mV above saturation at code 0 at every corner. The folded cascode's pair drains sit one cascode gate voltage under VCN, and its pair margin at code 0 is -12 mV (INP side) and -3 mV (INN side) at ff_hot, so at hot corners the pair is just in the triode region at code 0. OUT at code 0 still lies within 1.69 mV of the input there.

The plain first stage of design review R14 puts OUT 11.8 to 166.2 mV above the input at code 0 over the corners (80.7 mV at tt), against the review's 82 mV at tt with ideal sources, and fails the 10 mV target at every corner.

After extraction
----------------

The buffer's sign-off bench runs on the extracted cell (wiring capacitance, no wiring resistance). ``signoff run signoff/r2r6.toml`` at commit 45da793 gave, each at its worst corner:

==================  ==========  ==============  =========
Row                 Limit       Worst           Corner
==================  ==========  ==============  =========
phase margin        >= 60 deg   62.2            fast
bandwidth           >= 10 MHz   7.90, misses    slow
slew rate           >= 10 V/us  6.87, misses    slow
offset sigma        <= 2.5 mV   1.93            tt, 40 samples
OUT - IN at code 0  within 10   +1.69 mV        ff_hot
supply              <= 11 uA    10.66           ff_hot
==================  ==========  ==============  =========

The offset sigma comes from the bench buffer_offset, operating points of the follower at 180 mV and 20 mV; its 40 samples are not the study's seeds, so its 1.93 mV and the study's 2.29 mV are two draws of the same sigma.

The first sizing did not hold after extraction. The sign-off run at commit 86cabae gave a phase margin of 41.6 degrees at ff_hot and 52.4 at slow against 67.4 and 77.3 at schematic level, and its transient stalled at tt, fast and ff_rc_slow (and in one mismatch sample) with the bench's open-loop instance switched off; the bench now closes that instance's loop before the steps. The fast deck of that run, rerun with the bench so changed, gave 35.0 degrees. Scratch reruns of the same deck with the capacitance of one net at a time removed put the loss on the folding nodes: their wiring cost about 16 degrees at code 63, the load mirror's input AL about 6 and O1 about 4; FL and FR ran side by side along every row of the sink mirror, 38 fF between them, counted twice since they swing in opposite senses. Those reruns are not recorded beyond this paragraph.

Three changes followed. The sinks went to eight units (4 uA a side), which raises the folding nodes' conductance and the current that slews O1, and the output device to 4/0.3 um, for a higher output pole at code 63; the supply stays within the row at 10.66 uA. The sink mirror's tracks were put in a fixed order with a VSS track between FL and FR in every channel, which at the schematic's slew sizing (9 um capacitor, 50 um resistor) raised the extracted phase margin at fast from 32.6 to 41.9 degrees (``signoff sim signoff/r2r6.toml buffer --corner fast`` on the working tree before and after, scratch runs). Last, the compensation was set on the extracted cell.

The compensation attempts of doc/buffer_attempts.rst (``python3 doc/buffer_attempts.py``) rerun the sign-off decks of every corner with the extracted netlist edited: the capacitor's side, the resistor's length, and in one attempt every wiring capacitance on FL and FR removed. Each record in doc/buffer/ gives every corner.

- as_built (11.25 um, 50 um): 62.21 degrees (fast), 7.90 MHz and 6.87 V/us (slow): the sign-off run's figures again.
- miller_9 (9 um, 50 um, the schematic study's sizing for the slew rate): 13.66 MHz and 10.38 V/us at slow, but 41.89 degrees at fast.
- miller_10 (10 um, 60 um): 10.17 MHz at slow, 51.13 degrees at fast and 8.47 V/us at slow.
- bare_folding (9.5 um, 60 um, no wiring on FL and FR): 10.32 MHz, but 55.36 degrees at ff_rc_slow and 9.15 V/us at slow.

No attempt meets the phase margin, the bandwidth and the slew rate together, even with the folding nodes' wiring gone. The three rows pull against each other through the first stage's gm over the Miller capacitor: the pair runs in weak inversion on a fixed 4 uA, so its gm falls by about 1.7 from -40 to 125 C, and the MIM capacitor spans 10 % each way, so the unity-gain frequency at code 63 goes from 21.4 MHz at slow to 50.3 MHz at fast (schematic, present run) while the output pole at code 63 moves much less. The phase margin at fast is the stability row and was kept; the bandwidth and slew rate stand on signoff/pending with the three attempts miller_9, miller_10 and bare_folding as their records.

The slew row's figure, the rate between 10 % and 90 % of a 320 mV step, is set by the closed-loop bandwidth near code 0 rather than by the current into the Miller capacitor: a single pole at the 7.90 MHz of slow gives 0.8 x 320 mV x 2 pi x 7.90 MHz / ln 9 = 5.8 V/us, under the 6.87 V/us read on the rising edge; the falling edge reads 7.86 V/us (as_built record, slow).

Second reading of the phase margin. The bench's post is compared with a two-pole stand-in whose figures follow by hand (tests/test_buffer_bench.py, which passed in ``bash .ci/run`` on a clean clone of 2e70f72): its phase margin within 0.3 degrees at 45, 59.5 and 60.5 degrees, and its small-step overshoot within 0.5 points of the second-order relation, which gives 23.3 % at 45 degrees and 8.8 % at 60. On the extracted cell, the small step at mid-scale overshoots 3.2 % at fast and at most 0.9 % at the other corners (as_built record). The loop at mid-scale lies between its two loads and has a left-half-plane zero, so the relation only bounds the margin's order there: an overshoot of 3.2 % is not that of a 45-degree loop.

Weaknesses
----------

- The bandwidth (7.90 MHz) and the slew rate (6.87 V/us, under 10 at eight of the nine corners) miss their rows at slow; they stand on pending as above.
- The phase margin at fast is 62.2 degrees, 2.2 over the row, and rests on the MIM capacitor's bcs section being its least.
- The DC loop gain is far under the plan's 60 dB: 24.5 dB at code 0 (ff_hot) and 51.3 dB at code 63 (ss_cold) at schematic level. At code 0, O1 sits only one output-device gate voltage under VDD, which at hot corners leaves too little room for the cascoded PMOS mirror on O1. The static cost is small at schematic level: OUT less the input stays within 1.69 mV at codes 0 and 63, and code 32 lies within 0.66 mV of the line through them. The static bench's INL rows on the whole DAC decide whether this is enough.
- The pair is in the triode region at code 0 at ff_hot (margins -12 and -3 mV).
- The offset sigma rests on 40 samples. A sample sigma from 40 draws has a relative standard error of about 11 %, so at two standard errors the sigma behind the study's 2.29 mV may lie anywhere from about 1.8 to 2.8 mV, over the row's 2.5 mV at its upper end. The eight-unit sinks carry more current than the first seven, so their share of the offset rose with them. The mismatch was run at tt only.
- The folding nodes still carry 70 to 86 fF of wiring. A sink mirror whose two sides lie in separate halves of each row, each side's tracks over its own half, would shorten their tracks; it was not drawn.
- The supply is 10.66 uA at ff_hot, 0.34 uA under its row.

What was not run
----------------

The study is schematic-level; the section "After extraction" is on the extracted cell without wiring resistance. Neither ran noise, supply rejection, the buffer's start-up, mismatch at any corner but tt, or capacitor and resistor mismatch. The mirrored OTA was not sized further than the sweeps named above nor compensated on an extracted layout, since it was not drawn; it may do better with more effort, although its offset and phase margin pull against each other through the same mirror devices.

Running the study
-----------------

``python3 doc/buffer.py --workers N`` runs every candidate (N at most 4, 2 by default), keeps its results in build/buffer_study/results.json and rewrites the tables above. ``--tables`` rewrites the tables from the last results without running ngspice. ``python3 doc/buffer_attempts.py --workers N`` (N at most 8) needs the decks of a sign-off run of signoff/r2r6.toml in build/signoff/r2r6 and rewrites doc/buffer_attempts.rst and the records in doc/buffer/.
