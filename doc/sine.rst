IDAC6 sine bench
================

The sine bench drives the extracted IDAC6 macro with 256 codes of a full-scale sine at its
20 MS/s update rate and measures two things that the static bench cannot see: the spurious-free
dynamic range of the whole output waveform, glitches and driver skew included, and the average
supply current while the drivers switch (design review S1 and R13). It runs at tt only, where
the stretch sfdr row asks for at least 45 dBc.

Bench
-----

benches/sine.sp is typed out by benches/sine_deck.py from the record held in santile/idac6/benches.py,
so the deck and the post share one set of numbers. Run ``python3 benches/sine_deck.py`` from
the repository's root after changing either.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Codes
     - round(31.5 + 31.5 sin(2 pi k n / 256)) for n = 0 to 255, halves rounded up, so codes
       0 to 63 all occur
   * - k
     - 13 cycles in the record, so the fundamental is 1.015625 MHz. k is odd, so every one of the
       256 samples has its own phase and code pattern.
   * - Update
     - 20 MS/s, 50 ns a sample, 12.8 us a record
   * - D pins
     - one PWL source a bit, each change a 100 ps ramp from the start of its sample
   * - Loads
     - OUTP and OUTN each into 5 kOhm and 1 pF to VSS
   * - Reference
     - 1 uA sunk from IREF, with the static bench's clamp diodes to VSS and VDD
   * - Lead-in
     - the record's last 20 codes (1 us) ahead of the record, from the operating point of the
       first of them
   * - Transient
     - ``tran 5n 13800.01n 0 5n`` (steps of at most 5 ns), ngspice's default tolerances, one
       thread

The lead-in serves two ends. Its last edge is the record's wrap from code 22 to code 32, so
every one of the 256 edges of the repeated sequence, with its glitch, lies inside the record.
Its length lets the bias settle. Each edge disturbs VBP and VBC, so in use they settle to a
periodic state that differs from the operating point of a held code. Started from an operating
point with one lead-in sample (run C1 below), OUTP differed from a run that had first simulated
a whole extra record (run C4) by 0.29 mV at the start of the record, 0.05 mV after 0.5 us and
0.006 mV after 1 us, which fits the bias node's time constant of about 0.25 us found in the
start-up note (IDAC6 start-up, Rows and limit). A lead-in of 1 us costs 8 % of the run time, where
a whole extra record would double it. Both reach the same SFDR within 0.001 dB (49.164 against
49.165 dBc), while the one-sample lead-in read 49.221 dBc.

Post
----

benches/sine_post.py (santile/measure/spectrum.py) reads the table that the deck writes and works on OUTP,
the voltage on the load.

- OUTP is resampled over the record (1 us to 13.8 us) at uniform steps of 10 ps, linear between
  the simulator's points, which gives 1,280,000 points. The last point lies one step short of the
  record's end, where the next period begins.
- The spectrum is the FFT of those points without a window. The record holds a whole number of
  the sine's cycles, so the fundamental falls in one bin (bin 13), and the bins are 78.125 kHz
  apart.
- sfdr_dbc is the fundamental's amplitude over the largest other bin from bin 1 to bin 128
  (78.125 kHz to 10 MHz, both ends included), in dB. DC is left out. The bins beside the
  fundamental are counted as spurs like any other, because a coherent record leaks nothing into
  them and anything there (a slow drift or a modulation) belongs to the output.
- sine_supply_ua is VDD's current averaged over the record, the reference included, trapezoidal
  between the simulator's points. idd_start_ua is VDD's current at the first operating point,
  the static current of code 22.

.. list-table:: Printed figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - sfdr_dbc
     - fundamental over the largest spur in 0 to 10 MHz
   * - spur_mhz
     - the largest spur's frequency
   * - fundamental_mv
     - OUTP's amplitude at the fundamental
   * - hd2_dbc, hd3_dbc
     - the second and third harmonics, folded by the update rate into bins 26 and 39
   * - drift_mv
     - OUTP at the record's end less OUTP at its start
   * - sine_supply_ua
     - average supply current over the record
   * - idd_start_ua
     - supply current at the first operating point

The post fails the run, and prints nothing, if the table is missing, empty or garbled (a
missing column, a field that is not a number, a NaN, time that does not rise), if it does not
cover the record, if any simulator step inside the record is longer than 5 ns, if the
fundamental is under 1e-6 of the waveform's largest value, or if OUTP drifts by more than
0.1 mV across the record. Repeated, such a drift is a sawtooth that puts drift / (pi k) in bin k,
so 0.1 mV gives at most -73.9 dBc of a full-scale fundamental (157.5 mV on the load), in bin 1,
and less in every bin above it.

Figures
-------

From ``signoff sim signoff/idac6.toml sine --corner tt`` at b98de3e, on the extracted macro. The
same command at 1401560, whose deck differs only in its comments, printed the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Row
   * - sfdr_dbc
     - 49.165 dBc
     - sfdr, at least 45 dBc (stretch)
   * - spur_mhz
     - 2.109 MHz (bin 27)
     -
   * - fundamental_mv
     - 156.52 mV
     -
   * - hd2_dbc
     - -52.477 dBc
     -
   * - hd3_dbc
     - -62.331 dBc
     -
   * - drift_mv
     - 0.006 mV
     -
   * - sine_supply_ua
     - 69.205 uA
     - sine_supply, at most 80 uA
   * - idd_start_ua
     - 63.991 uA
     -

The sine draws 69.2 uA against 64.0 uA held at one code, so under this sine the drivers'
switching costs about 5.2 uA. The static bench's idd_max_ua at tt is 63.99 uA (Static bench run
time, Figures, the deck of a84d456), so the supply row's 80 uA, which the static figure is judged
against, would still hold with the sine's 69.2 uA. The switching cost grows with the number of
bits that toggle at each update, and a code stream that toggles every bit at every 20 MS/s update
draws more than 80 uA.

The SFDR is set by the six-bit codes themselves. An ideal staircase of the same codes reads
49.07 dBc with its largest spur in the same bin (second synthetic check below), and the
macro's largest spurs stand within 0.2 dB of the ideal ones, except the second harmonic.

.. list-table:: Largest spurs of the same run against the ideal staircase (dBc)
   :header-rows: 1

   * - Bin
     - MHz
     - Macro
     - Ideal staircase
   * - 27
     - 2.109
     - -49.17
     - -49.07
   * - 25
     - 1.953
     - -49.43
     - -49.39
   * - 11
     - 0.859
     - -51.00
     - -50.95
   * - 33
     - 2.578
     - -52.46
     - -52.54
   * - 26 (second harmonic)
     - 2.031
     - -52.48
     - -72.23
   * - 37
     - 2.891
     - -53.09
     - -52.98

The second harmonic is the macro's own. It is in the settled values as well: OUTP sampled at the
end of each sample reads -52.9 dBc there, and its code-end values leave a straight line by up to
0.11 LSB, low at codes 0 and 63 and high near mid-scale, where the static bench's INL at tt is
0.0004 LSB. A local run of the deck of b98de3e that also saved the IREF pin and VBP (1 min 16 s,
the same figures) shows where it comes from. The IREF pin, which is VBC, swings 62 mV peak to peak within the record and
is still 0.4 to 0.8 mV above its operating point at the ends of samples near the peaks of the
sine and 0.5 to 0.6 mV below it near mid-scale. VBP swings 9.7 mV peak to peak and is 0.2 to
0.4 mV off at the ends of samples, in the same pattern. The large steps
of mid-scale move the bias further than the small steps at the peaks, and it does not recover
within a sample.

The whole waveform and the code-end samples give nearly the same figure here (49.165 against
49.05 dBc with the code-end values weighted by sinc(f/fs)), so the glitches of this macro are
small beside its quantization.

Run time and settings
---------------------

The signoff sim run above took 1 min 39 s in all, 95 s of it in ngspice and 0.4 s in the post,
on one core while other runs shared the machine, and the one at 1401560 took 1 min 25 s. The
table has 7,937 rows.

The settings were chosen from local runs of the deck (with the sign-off's model lines for tt
and the extracted macro, one core each, other runs sharing the machine). Runs C1 to C4 used the
deck of 29cacd5, with one lead-in sample, and changed only what the table names.

.. list-table::
   :header-rows: 1

   * - Run
     - Lead-in
     - Most step
     - reltol
     - Rows
     - Time
     - sfdr_dbc
     - hd2_dbc
   * - C1
     - 1 sample
     - 1 ns
     - 1e-3
     - 16,929
     - 2 min 47 s
     - 49.221
     - -52.458
   * - C2
     - 1 sample
     - 0.2 ns
     - 1e-4
     - 70,245
     - 7 min 42 s
     - 49.222
     - -52.570
   * - C3
     - 1 sample
     - 5 ns
     - 1e-3
     - 7,387
     - 1 min 26 s
     - 49.220
     - -52.459
   * - C4
     - 256 samples
     - 1 ns
     - 1e-3
     - 33,732
     - 5 min 19 s
     - 49.164
     - -52.476
   * - sign-off
     - 20 samples
     - 5 ns
     - 1e-3
     - 7,937
     - 1 min 35 s
     - 49.165
     - -52.477

Tighter tolerances (C2) moved the SFDR by 0.001 dB and every bin above -70 dBc by at most
0.21 dB, and steps of up to 5 ns (C3) moved them by at most 0.20 dB, so the default tolerances
and 5 ns steps stand. A run with steps of up to 10 ns took 1 min 22 s with 6,383 rows, no
faster, because the edges set the step count. Near the edges ngspice takes steps of 10 to
60 ps by itself. The supply figure agreed within 0.002 uA in all runs. On the sign-off run the
resampling step was varied in the post alone: 1 ns gives 49.177 dBc, and 100, 20, 10, 5 and
2 ps all give 49.165 dBc (the second harmonic settles from 20 ps down), so 10 ps resolves the
glitches with room.

Synthetic comparisons
---------------------

Each is a test in tests/test_spectrum.py.

- A sine with a second harmonic at -50 dBc, on an uneven time grid like the simulator's, reads
  50.00 dBc (within 0.01 dB), with the spur at 2.03125 MHz.
- A staircase of an unquantized sine, held for whole samples and analysed up to 25 MHz, has its
  fundamental at A sinc(f0/fs) and its images at fs - f0 and fs + f0 at f0 / (fs - f0) and
  f0 / (fs + f0) of it, so its figure is 25.43 dBc at 18.98 MHz. Below 10 MHz it holds nothing
  but the fundamental (every other bin under 1e-9 of it).
- The ideal staircase of the bench's codes reads the 256-point DFT of the codes weighted by
  sinc(f/fs): 49.07 dBc at 2.109 MHz. This is the six-bit floor for k = 13.
- The deck itself, run by ngspice on an ideal stand-in DAC whose currents follow the D ramps,
  reads 49.085 dBc, which the codes' DFT weighted by sinc(f/fs), the ramp's sinc and the load's
  5 ns pole give within 0.001 dB. Its supply current reads 64.000 uA (63 uA in the outputs and
  1 uA of reference).

Limits
------

- The six-bit codes alone give 49.07 dBc at k = 13, so the row's 45 dBc leaves the macro about
  4 dB. Another k near 1 MHz gives another floor.
- tt only and no mismatch. Mismatch adds spurs of its own through the DNL, and is not simulated
  here.
- The D edges are ideal 100 ps ramps, all bits at once, so skew of the user's logic is not in the
  figure, only that of the drivers.
- The reference is an ideal 1 uA sink with bench clamps. A real sink adds capacitance on the IREF
  pin, which would change how far VBC moves at each edge. That is not simulated.
- The bias disturbance behind the second harmonic is read from one run that saved the bias nodes;
  no change to the bias was tried.
- The supply figure counts VDD only. The charge that the D pins take from the user's logic is not
  in it.
