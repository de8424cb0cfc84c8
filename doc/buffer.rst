R2R6 output buffer study
========================

The R2R6 output buffer is a two-stage amplifier in unity gain. It drives the DAC's load of 5 kOhm and 1 pF to VSS from inputs of 20 mV (code 0) to 335 mV (code 63), on a 1.2 V supply (1.08 to 1.32 V), biased by 1 uA that the user sinks from the IREF pin. The input pair is PMOS because the inputs sit near VSS. The second stage is a PMOS common-source device that sources the load's current, about 4 uA at code 0 and 67 uA at code 63, with a small NMOS sink on OUT.

At code 0 the output device is nearly off, so the first stage must bring its gate to about one PMOS gate voltage under VDD. A first stage whose output is the drain of an input device cannot do that (design review R14), so the first stage puts its output on PMOS devices at the top. This study compares the two such stages that the plan names ("santile architecture", section "Output buffer"): a PMOS-input folded cascode and a current-mirror OTA. Both are simulated at schematic level with the kit's models.

Design
------

The chosen buffer is the folded cascode.

- Bias. IREF comes out of a PMOS diode of two units (2/4 um, 0.5 uA a unit). Its mirrors give the tail (eight units, 4 uA) and 0.5 uA into a stack of two NMOS diodes (1/2 um on 1/4 um), whose gates are VCN and VBN. A 0.5 uA sink on VBN draws from a PMOS diode (0.5/3 um) whose gate is VCP.
- First stage. The pair (four units of 3/0.5 um a side) folds into NMOS sinks of seven 1/4 um units on VBN (3.5 uA a side) under NMOS cascodes of 2/0.5 um on VCN. A cascoded PMOS mirror (1/0.75 um under 2/0.5 um cascodes on VCP) carries 1.5 uA a side and returns the INN side's current to O1, the first stage's output, so O1 sits one output-device gate voltage under VDD.
- Second stage. The output device is two units of 4/0.4 um. The output sink is one 1/4 um unit on VBN (0.5 uA), and at code 0 it has only 20 mV across it, so it sinks less.
- Compensation. A cap_cmim of 9.25 by 9.25 um (about 130 fF at typ, 10 % less at bcs and more at wcs) in series with an rppd of 0.5 by 38 um (about 20 kOhm) runs from O1 to OUT. The resistor is larger than the output device's 1/gm at code 0, so the Miller zero lies in the left half-plane. The output pole moves with the load current and is lowest at code 0, which is where the capacitor is sized.

The VDD current beyond the load is the 1 uA reference, the 4 uA tail, 0.5 uA for each cascode bias, 3 uA in the load mirror and the 0.5 uA sink, about 9.5 uA against the 11 uA target.

Candidates
----------

- folded: the folded cascode above, netlisted unit by unit from the buffer cell's device table (module santile.r2r6.buffer), each unit its own sg13_lv device with its bulk on VDD (PMOS) or VSS (NMOS).
- mirrored: a current-mirror OTA. The pair's drains sit on NMOS diodes (4/0.5 um), each mirrored 1:1 into a branch under an NMOS cascode (2/0.5 um on VCN). The INP side's branch feeds a cascoded PMOS mirror (2/0.5 um under 4/0.5 um cascodes) whose output is O1, and the INN side's branch pulls O1 down, so O1 sits on a PMOS drain one gate voltage under VDD. Bias, output stage and compensation are those of the folded cascode, except that the tail has seven units (3.5 uA) to keep the supply within the budget and the VCP diode is 0.5/6 um so that the top mirror has room. It was sized in about 30 minutes of sweeps at tt, slow, fast and ff_hot for phase margin, bandwidth and supply; those sweeps are scratch runs and are not recorded here.
- matched: the same OTA with its mirrors sized for the offset (NMOS diodes and mirrors 12/2 um, PMOS mirror 2/2 um).
- plain: the first stage of design review R14 (pair 4/1 um into a plain NMOS mirror of 2/1 um, output device 4/0.5 um on the pair's drain), with a 4 uA tail and 2 uA sink from the same IREF bias in place of the review's ideal sources. Only its operating points are run, to show the error at code 0.

Method
------

Every candidate runs at every corner of the R2R6 sign-off configuration: the three locked corners and the six crossings. Each corner uses the kit's MOS section of its process, the capacitor and resistor sections of its R and C corner, its temperature and its VDD. Each run is an ngspice deck in its own folder under build/buffer_study, on one thread.

- Operating points, at codes 0 (20 mV), 32 (180 mV) and 63 (335 mV), in a follower on 5 kOhm and 1 pF: OUT less the input, the VDD current less the load's current (the 1 uA reference included), and the pair's margin, the source-drain voltage less the saturation voltage of one pair unit on each side.
- Loop gain, at the operating points of codes 0 and 63. A second copy of the buffer has 1e9 H from OUT to INN and 1 F from INN to an AC source, so its operating point is the follower's and the loop gain is -v(out)/v(inn). The DC gain is read at 1 Hz, the unity-gain frequency and phase margin where the loop gain falls through 0 dB, and the closed-loop bandwidth where the follower's response is 3 dB under its value at 1 Hz. The readings are the buffer bench's own functions, and a response that crosses more than once fails the run.
- Steps, in one transient of the follower with 1 ns edges: 175 to 180 mV and back, then 20 to 340 mV and back. Settling is the time from the edge until OUT last leaves a band of 2.5 mV around its final value, the worse of the two edges. The slew rate is the rate between the 10 % and 90 % points of the large step, the worse of the two edges.
- Offset, at tt with the kit's MOS mismatch models (capacitor and resistor without mismatch), seeds 1 to 40. The kit draws each device's mismatch as the netlist is read, so each deck sets its seed and then reads the circuit. Seed 1 is run twice, and the study stops if the two runs differ or if any two seeds give the same offset. A set rndseed line in the .spiceinit did not repeat its draws on this ngspice (one device, the same seed twice, two different currents), so the decks use setseed before they read the circuit. The offset is OUT less the input at 180 mV, and its sigma is the sample standard deviation of the 40 offsets.

Results
-------

Every figure on this page comes from the run named at the head of the tables. In that run seed 1 gave the same offset twice for each candidate, and the 40 seeds gave 40 different offsets. The uncommitted changes to the buffer's module at the time added its layout code below the device table and left the table as committed, and those to the sign-off configuration added its buffer rows and left its corners as committed.

.. Tables from here to the closing comment are written by doc/buffer.py; change the script and run it again, not them.

From ``python3 doc/buffer.py --workers 4`` at commit cfa7638 with uncommitted changes to santile/r2r6/buffer.py, signoff/r2r6.toml, doc/buffer.py, in 2.2 minutes.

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

===========================================  =========  ======================  ========================  ======================
Figure                                       Target     folded                  mirrored                  matched
===========================================  =========  ======================  ========================  ======================
Supply at code 0 (uA)                        <= 11      9.34 (fast)             9.76 (ff_hot)             10.03 (ff_hot)
Supply at code 63 (uA)                       <= 11      9.69 (ff_hot)           10.07 (ff_hot)            10.35 (ff_hot)
OUT - IN at code 0 (mV)                      within 10  +0.92 (ff_hot)          +0.66 (ff_hot)            +1.42 (ff_hot)
OUT - IN at code 63 (mV)                                -0.58 (slow)            -1.19 (ss_rc_fast)        -0.37 (ss_rc_fast)
Code 32 off the line of codes 0 and 63 (mV)             -0.43 (ff_hot)          -0.48 (ff_hot)            -0.59 (ff_hot)
Phase margin at code 0 (deg)                 >= 60      60.9 (fast)             63.0 (fast)               34.7 (fast), misses
Phase margin at code 63 (deg)                >= 60      62.1 (fast)             64.0 (fast)               19.7 (fast), misses
Unity-gain frequency at code 0 (MHz)                    8.06 (slow)             7.26 (slow)               7.40 (slow)
Unity-gain frequency at code 63 (MHz)                   24.58 (slow)            21.57 (slow)              17.90 (slow)
DC loop gain at code 0 (dB)                  >= 60      28.7 (ff_hot), misses   27.0 (ff_hot), misses     23.0 (ff_hot), misses
DC loop gain at code 63 (dB)                 >= 60      45.6 (ss_cold), misses  43.3 (ss_cold), misses    47.7 (ss_cold), misses
Closed-loop bandwidth at code 0 (MHz)        >= 10      11.36 (slow)            10.11 (slow)              14.26 (slow)
Closed-loop bandwidth at code 63 (MHz)       >= 10      34.53 (slow)            30.47 (slow)              31.59 (slow)
Settling of the 5 mV step (ns)                          6.9 (slow)              7.6 (slow)                20.6 (fast)
Slew rate (V/us)                             >= 10      9.2 (slow), misses      9.4 (slow), misses        9.2 (slow), misses
Pair margin at code 0, INP side (mV)                    -25 (ff_hot)            70 (sf)                   134 (ff_hot)
Pair margin at code 0, INN side (mV)                    -19 (ff_hot)            70 (sf)                   136 (ff_hot)
Offset sigma, 40 samples at tt (mV)          <= 2.5     2.11                    5.06, misses              1.61
Largest OUT - IN at code 0, 40 samples (mV)  within 10  -5.39 (seed 34)         -15.69 (seed 10), misses  -3.70 (seed 10)
===========================================  =========  ======================  ========================  ======================

folded: folded cascode (santile.r2r6.buffer)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========  ==================  =========================  ===============  ================  ================  ===============  =====================  =======================  ===============================
Corner      Supply 0 / 63 (uA)  OUT - IN 0 / 32 / 63 (mV)  PM 0 / 63 (deg)  UGF 0 / 63 (MHz)  Gain 0 / 63 (dB)  BW 0 / 63 (MHz)  Settle up / down (ns)  Slew rise / fall (V/us)  Pair margin INP / INN at 0 (mV)
==========  ==================  =========================  ===============  ================  ================  ===============  =====================  =======================  ===============================
tt          9.22 / 9.57         +0.28 / -0.13 / -0.30      68.6 / 70.8      13.12 / 36.90     43.4 / 59.9       20.91 / 65.39    5.3 / 5.3              14.5 / 11.8              63 / 67
slow        9.15 / 9.51         +0.64 / -0.21 / -0.58      75.9 / 77.3      8.06 / 24.58      35.8 / 49.6       11.36 / 34.53    6.9 / 6.9              11.5 / 9.2               -4 / 4
fast        9.34 / 9.67         +0.19 / -0.09 / -0.21      60.9 / 62.1      19.27 / 50.90     46.9 / 63.5       32.96 / 96.97    4.3 / 4.4              17.5 / 13.9              101 / 104
ss_cold     9.00 / 9.29         +0.22 / -0.12 / -0.53      68.4 / 73.2      16.60 / 46.33     45.6 / 45.6       26.04 / 94.15    4.3 / 4.4              13.8 / 11.4              99 / 103
ff_hot      9.31 / 9.69         +0.92 / -0.21 / -0.46      73.2 / 67.4      9.23 / 28.55      28.7 / 56.2       14.54 / 48.87    6.7 / 6.7              14.2 / 11.0              -25 / -19
ss_rc_fast  9.15 / 9.51         +0.64 / -0.21 / -0.58      71.3 / 67.5      9.48 / 27.76      35.8 / 49.6       14.92 / 47.15    6.8 / 6.8              13.9 / 10.9              -4 / 4
ff_rc_slow  9.34 / 9.67         +0.19 / -0.09 / -0.21      68.6 / 73.4      16.72 / 49.50     46.9 / 63.5       26.09 / 104.69   4.2 / 4.3              14.6 / 12.1              101 / 104
sf          9.21 / 9.55         +0.33 / -0.14 / -0.31      68.9 / 70.5      12.92 / 36.94     41.8 / 59.8       20.55 / 65.90    5.3 / 5.3              14.5 / 11.5              22 / 27
fs          9.23 / 9.58         +0.26 / -0.12 / -0.29      68.5 / 71.1      13.25 / 36.97     44.3 / 60.1       21.13 / 65.13    5.2 / 5.3              14.5 / 11.9              102 / 107
==========  ==================  =========================  ===============  ================  ================  ===============  =====================  =======================  ===============================

mirrored: current-mirror OTA, NMOS diodes 4/0.5 um, PMOS mirror 2/0.5 um
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========  ==================  =========================  ===============  ================  ================  ===============  =====================  =======================  ===============================
Corner      Supply 0 / 63 (uA)  OUT - IN 0 / 32 / 63 (mV)  PM 0 / 63 (deg)  UGF 0 / 63 (MHz)  Gain 0 / 63 (dB)  BW 0 / 63 (MHz)  Settle up / down (ns)  Slew rise / fall (V/us)  Pair margin INP / INN at 0 (mV)
==========  ==================  =========================  ===============  ================  ================  ===============  =====================  =======================  ===============================
tt          9.45 / 9.72         +0.12 / -0.31 / -0.53      70.2 / 72.0      11.82 / 32.60     43.9 / 57.6       18.46 / 59.03    5.7 / 5.7              12.8 / 11.8              115 / 115
slow        9.48 / 9.77         +0.30 / -0.62 / -1.19      76.8 / 77.6      7.26 / 21.57      34.2 / 46.0       10.11 / 30.47    7.6 / 7.5              10.5 / 9.4               78 / 78
fast        9.50 / 9.76         +0.06 / -0.16 / -0.28      63.0 / 64.0      17.48 / 45.95     49.5 / 63.2       29.78 / 97.25    4.7 / 4.7              15.2 / 13.7              137 / 137
ss_cold     9.13 / 9.30         +0.08 / -0.26 / -0.77      70.9 / 77.0      14.41 / 39.03     46.4 / 43.3       21.81 / 89.60    4.8 / 4.7              11.9 / 11.5              102 / 102
ff_hot      9.76 / 10.07        +0.66 / -0.66 / -1.02      74.1 / 66.3      8.36 / 25.76      27.0 / 53.6       13.23 / 46.30    7.4 / 7.4              12.9 / 11.4              84 / 84
ss_rc_fast  9.48 / 9.77         +0.30 / -0.62 / -1.19      72.7 / 68.2      8.51 / 24.67      34.2 / 46.0       13.16 / 43.23    7.5 / 7.5              12.4 / 11.2              78 / 78
ff_rc_slow  9.50 / 9.76         +0.06 / -0.16 / -0.28      70.1 / 75.6      15.12 / 43.51     49.5 / 63.2       23.13 / 109.72   4.6 / 4.6              12.9 / 12.0              137 / 137
sf          9.43 / 9.70         +0.12 / -0.31 / -0.54      70.4 / 72.2      11.66 / 32.50     43.4 / 57.6       18.13 / 58.57    5.7 / 5.7              12.8 / 11.7              70 / 70
fs          9.46 / 9.74         +0.11 / -0.30 / -0.53      69.9 / 71.9      11.96 / 32.80     44.3 / 57.7       18.75 / 59.72    5.7 / 5.7              12.8 / 11.8              159 / 159
==========  ==================  =========================  ===============  ================  ================  ===============  =====================  =======================  ===============================

matched: current-mirror OTA, NMOS diodes 12/2 um, PMOS mirror 2/2 um
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========  ==================  =========================  ===============  ================  ================  ===============  =====================  =======================  ===============================
Corner      Supply 0 / 63 (uA)  OUT - IN 0 / 32 / 63 (mV)  PM 0 / 63 (deg)  UGF 0 / 63 (MHz)  Gain 0 / 63 (dB)  BW 0 / 63 (MHz)  Settle up / down (ns)  Slew rise / fall (V/us)  Pair margin INP / INN at 0 (mV)
==========  ==================  =========================  ===============  ================  ================  ===============  =====================  =======================  ===============================
tt          9.55 / 9.83         +0.23 / -0.03 / -0.17      45.9 / 28.7      11.80 / 25.57     48.0 / 62.0       22.15 / 43.64    9.8 / 9.8              12.1 / 11.2              180 / 181
slow        9.56 / 9.86         +0.54 / -0.03 / -0.37      56.8 / 36.5      7.40 / 17.90      37.0 / 50.9       14.26 / 31.59    13.0 / 13.0            10.0 / 9.2               152 / 153
fast        9.62 / 9.89         +0.12 / -0.02 / -0.10      34.7 / 19.7      16.93 / 33.78     53.3 / 67.3       29.98 / 55.20    20.5 / 20.6            14.1 / 12.9              195 / 195
ss_cold     9.35 / 9.53         +0.18 / -0.04 / -0.36      45.6 / 34.1      14.66 / 30.25     50.4 / 47.7       27.12 / 53.49    8.1 / 8.1              11.6 / 11.2              178 / 178
ff_hot      10.03 / 10.35       +1.42 / -0.00 / -0.24      57.9 / 27.4      7.92 / 20.04      23.0 / 57.3       15.82 / 33.96    12.5 / 12.5            11.8 / 10.4              134 / 136
ss_rc_fast  9.56 / 9.86         +0.54 / -0.03 / -0.37      50.1 / 25.6      8.55 / 19.82      37.0 / 50.9       16.55 / 33.30    12.7 / 12.7            11.6 / 10.5              152 / 153
ff_rc_slow  9.62 / 9.89         +0.12 / -0.02 / -0.10      44.4 / 32.0      14.93 / 31.61     53.3 / 67.3       27.45 / 55.39    8.0 / 8.0              12.2 / 11.5              195 / 195
sf          9.55 / 9.84         +0.24 / -0.03 / -0.17      46.2 / 28.8      11.74 / 25.61     47.2 / 62.0       22.05 / 43.71    9.8 / 9.8              12.1 / 11.2              140 / 140
fs          9.54 / 9.83         +0.22 / -0.03 / -0.17      45.6 / 28.5      11.86 / 25.58     48.6 / 62.1       22.25 / 43.66    9.8 / 9.8              12.0 / 11.2              219 / 220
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

The folded cascode is chosen. It meets every design target but the slew rate at slow (see below), and like every candidate it falls short of the plan's 60 dB of loop gain. Its worst phase margin is 60.9 degrees (fast, code 0), its closed-loop bandwidth 11.36 MHz (slow, code 0), its supply 9.69 uA (ff_hot, code 63), its offset sigma 2.11 mV, and OUT at code 0 lies within 0.92 mV of the input at every corner and within 5.39 mV in every one of the 40 samples.

The mirrored OTA, sized for speed on the same budget, reaches similar dynamic figures (63.0 degrees, 10.11 MHz, 10.07 uA), but its offset sigma is 5.06 mV and one sample lies 15.69 mV under the input at code 0. Its diodes and mirrors carry the signal, so their mismatch reaches the input weighted by their gm over the pair's, which is near one at equal currents in weak inversion, and their area sets the poles at the diode nodes. With the mirrors sized for the offset (matched) the sigma falls to 1.61 mV, but the phase margin falls to 19.7 degrees at fast. The folded cascode's sinks sit on the fixed VBN, out of the signal's poles, so they can be long (1/4 um) with a small gm, which keeps their share of the offset small.

The pair's headroom, the OTA's expected weak point, is not what separates them. The OTA's pair drains sit on its NMOS diodes, and its pair keeps at least 70 mV above saturation at code 0 at every corner. The folded cascode's pair drains sit one cascode gate voltage under VCN, and its pair margin at code 0 is -4 mV at slow and -25 mV at ff_hot, so at hot corners the pair is just in the triode region at code 0. OUT at code 0 still lies within 0.92 mV of the input there.

The plain first stage of design review R14 puts OUT 11.8 to 166.2 mV above the input at code 0 over the corners (80.7 mV at tt), against the review's 82 mV at tt with ideal sources, and fails the 10 mV target at every corner.

Weaknesses
----------

- The slew rate misses its target at slow (9.2 V/us, on the falling edge), and the mirrored OTA misses it too. The 10 to 90 % time of the 320 mV step is set by the closed-loop bandwidth near code 0 rather than by the current into the Miller capacitor: a single pole at the 11.36 MHz of slow gives 0.8 x 320 mV x 2 pi x 11.36 MHz / ln 9 = 8.3 V/us. By the same estimate, 10 V/us at slow needs about 14 MHz at code 0, that is more output-stage current at code 0 (a larger sink) or a smaller Miller capacitor at a cost in phase margin.
- The phase margin at fast is thin: 60.9 degrees at code 0 and 62.1 at code 63, with the MIM capacitor 10 % small. Wiring on O1 and the capacitor's plate parasitics, which the kit's model leaves to extraction, will move it, so the extracted cell must be run.
- The closed-loop bandwidth at slow at code 0 is 11.36 MHz, 14 % over its target.
- The DC loop gain is far under the plan's 60 dB for every candidate: 28.7 dB at code 0 (ff_hot) and 45.6 dB at code 63 (ss_cold) for the folded cascode. At code 0, O1 sits only one output-device gate voltage under VDD, which at hot corners leaves too little room for the cascoded PMOS mirror on O1. At code 63 at ss_cold, O1 sits low and the NMOS cascode on O1 leaves saturation. The static cost is small at schematic level: OUT less the input stays within 0.92 mV at codes 0 and 63, and code 32 lies within 0.43 mV of the line through them. The static bench's INL rows on the whole DAC decide whether this is enough.
- The offset sigma rests on 40 samples. A sample sigma from 40 draws has a relative standard error of about 1/sqrt(78), 11 %, so at two standard errors the sigma behind 2.11 mV may lie anywhere from about 1.7 to 2.6 mV. The mismatch was run at tt only.

What was not run
----------------

The study is schematic-level only. It did not run the extracted cell, the buffer's sign-off bench, noise, supply rejection, start-up, or mismatch at any corner but tt, and the capacitor and resistor had no mismatch. The mirrored OTA was not sized further than the sweeps named above, and it may do better with more effort, although its offset and phase margin pull against each other through the same mirror devices.

Running the study
-----------------

``python3 doc/buffer.py --workers N`` runs every candidate (N at most 4, 2 by default), keeps its results in build/buffer_study/results.json and rewrites the tables above. ``--tables`` rewrites the tables from the last results without running ngspice.
