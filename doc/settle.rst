IDAC6 settling
==============

The mid-scale carry is the major carry of IDAC6. From code 31 to 32 every bit switches, since
bits 0 to 4 hand 31 uA from OUTP to OUTN while the MSB hands 32 uA the other way, and OUTP
changes by one LSB. The settle bench runs that carry in both directions on the extracted
macro, through its own drivers, and the post prints the settling time of OUTP against the
settling row (at most 50 ns to 0.5 LSB, the worse of the two edges). It also prints the gate
crossing of the MSB's switch pair on each edge (design review R5) and the glitch charge of each
edge.

Bench
-----

benches/settle.sp instantiates the extracted idac6 with OUTP and OUTN each into 5 kOhm and
1 pF to VSS and an ideal 1 uA sunk from IREF. Bench diodes hold the IREF pin between VSS and
VDD, as in the static bench. Every D pin is driven by its own source with 100 ps edges, all six
switching at the same instant.

.. list-table:: Timing
   :header-rows: 1

   * - Time
     - Event
   * - 0
     - operating point at code 31 (D0 to D4 high, D5 low)
   * - 2 ns
     - up edge, code 31 to 32: D0 to D4 fall and D5 rises
   * - 73 ns
     - down edge, code 32 to 31
   * - 144 ns
     - end of the record

The transient starts from the operating point, so OUTP is settled before the first edge. Each
edge has 70 ns of record, long enough to measure a figure at the 50 ns limit (Post, below). The
deck writes VDD, D0 to D5, OUTP,
OUTN and the MSB's gates (v(xdac.gp5) and v(xdac.gn5), named as in the macro's schematic) to
settle.txt.

The deck sets trtol to 1 and caps the time step at 500 ps. With ngspice's default trtol of 7 the
gate edges are crossed in coarser steps, and the MSB's gate crossing moves by 6 to 8 mV (Time
step, below).

Post
----

benches/settle_post.py (santile/measure/settle.py) reads settle.txt. Each edge's time is the instant
at which D5 crosses VDD/2, and its record runs to 1 ns before the next edge, or to the end.
OUTP's final value is its value at the end of that record, and OUTP must move by at most 0.1 LSB
over the last 10 ns of it (the hold).

We judge OUTP's voltage on the load, with 1 LSB = 1 uA times 5 kOhm = 5 mV, and not the current
into the load. The voltage is what the next stage sees, and the row specifies the load, so the
load's own time constant belongs in the figure. The current into the load leaves that time
constant out and would report the macro alone. The voltage is also the cleaner reading. In a
draft of this deck with 0 V meter sources on the outputs (tt, not committed), their branch
currents alternated by about 14 uA from one time step to the next under ngspice's trapezoidal
integration, while the voltages moved by microvolts.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - settle_ns
     - time from the D edge after which OUTP stays within 0.5 LSB (2.5 mV) of its final value,
       linear between samples, the band narrowed by OUTP's movement over the hold (below)
   * - cross_mv
     - voltage at which GP5 and GN5 cross within 1.5 ns of the D edge (the highest, if more than
       one)
   * - peak_mv
     - OUTP's largest departure from its final value after the D edge, signed
   * - glitch_fc
     - charge into the load beyond that of an ideal current step at the D edge, found as the
       integral of OUTP's departure from its final value over the edge's record, divided by
       5 kOhm, plus 1 pF times OUTP's change over the record
   * - outp_mv
     - OUTP's final value

Each figure is printed for both edges, with _up or _down appended. The post then prints
settle_ns and settle_edge for the worse edge (1 for up, 2 for down), cross_mv for the higher
crossing, and step_lsb, the up edge's step of OUTP in LSB.

The glitch charge is zero for an ideal current step into the load. An ideal step into the load
and a capacitance C inside the macro reads C times the step, negative on the up edge, because
that capacitance takes its share of the step's charge. The OUTP net of the macro holds
160.7 fF (IDAC6 datasheet, Layout), about 0.8 fC of the figure.

An output that is still moving over the hold ends short of its true final value, and a band
centred there would be left early. The band is therefore narrowed by the movement over the hold,
so such an output reads late rather than early. In the runs below OUTP moved by microvolts over
the hold, and the narrowing moved their figures by 6 ps at most (against the runs at commit
e97d0b3, whose post had no narrowing). tests/test_settle.py holds synthetic tails that leave the
true band at 50 ns. The post reads 50.52 ns for a time constant of 5 ns and 50.93 ns for 7 ns,
and it fails the run for 10 ns, whose movement over the hold is 0.58 mV. So the bench measures
figures up to the limit for tails of up to about 7 ns, and refuses slower ones there.

The post fails the run, and prints nothing, in each of these cases:

- The table is missing, empty, garbled or lacks a column, or its time does not rise.
- A D pin does not cross VDD/2 exactly twice in the carry's directions, or crosses more than
  10 ps away from D5.
- OUTP moves by more than 0.1 LSB before the up edge, or over the last 10 ns of an edge's
  record, so it has not settled.
- OUTP at code 31 or 32 lies outside the full-scale row's range scaled to the code (147.25 to
  162.75 mV and 152.00 to 168.00 mV), or the step lies outside 0.5 to 1.5 LSB, the range the
  dnl row allows. A macro whose output ignores the code fails here.
- OUTP ends more than 0.1 LSB away from where it started, at the same code.
- GP5 and GN5 do not cross within 1.5 ns of an edge.

tests/test_settle.py holds each of these on synthetic tables, with cases just inside and just
outside the band, the hold, the step range, the code range and the skew, and with the slower
edge first and last.

Results
-------

From ``signoff sim signoff/idac6.toml settle --corner CORNER -j 1 --out
build/run-settle/corners/CORNER`` at commit 987d768, two corners at a time on two cores of a
shared machine. The bench met the settling row at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle up (ns)
     - settle down (ns)
     - cross up (mV)
     - cross down (mV)
     - peak up (mV)
     - peak down (mV)
     - glitch up (fC)
     - glitch down (fC)
     - run (s)
   * - tt
     - 5.276
     - 7.479
     - 21.1
     - 28.2
     - -54.5
     - -43.1
     - -4.92
     - 2.70
     - 7.3
   * - slow
     - 3.862
     - 8.242
     - 18.1
     - 24.5
     - -48.5
     - -37.0
     - -4.93
     - 2.73
     - 6.8
   * - fast
     - 6.214
     - 6.860
     - 37.3
     - 46.3
     - -58.0
     - -46.9
     - -5.06
     - 2.68
     - 8.8
   * - ss_cold
     - 4.394
     - 8.247
     - 11.1
     - 13.8
     - -51.9
     - -40.5
     - -5.22
     - 2.83
     - 6.8
   * - ff_hot
     - 5.395
     - 7.090
     - 41.7
     - 50.3
     - -46.9
     - -35.9
     - -4.76
     - 2.47
     - 9.4
   * - ss_rc_fast
     - 3.850
     - 8.247
     - 18.1
     - 24.5
     - -48.5
     - -37.0
     - -4.92
     - 2.74
     - 7.5
   * - ff_rc_slow
     - 6.221
     - 6.854
     - 37.3
     - 46.3
     - -58.0
     - -46.9
     - -5.07
     - 2.67
     - 7.8
   * - sf
     - 5.576
     - 7.254
     - 30.9
     - 37.5
     - -53.0
     - -41.6
     - -4.94
     - 2.65
     - 7.8
   * - fs
     - 5.023
     - 7.644
     - 16.8
     - 24.9
     - -54.9
     - -44.1
     - -4.94
     - 2.70
     - 7.9

The worst figure is 8.247 ns, the down edge at ss_cold and at ss_rc_fast, against the 50 ns
row. The down edge
is the slower one at every corner. The step read 0.999 to 1.000 LSB everywhere.

The run time is the wall time of each ``signoff sim`` call, which also extracts the macro. The
ngspice run itself took 3.9 to 6.2 s of it (at most 360 time points), and the post 0.2 to
0.4 s. The nine corners took 39 s in all on the two cores.

Both edges follow the same course. OUTP first falls, by 36 to 58 mV (7 to 12 LSB) over the
corners, on the up edge and on the down edge alike. In the tables of the tt and slow runs the
dip is deepest 0.2 to 0.3 ns after the D edge, and OUTP is back within 1.5 LSB of its final value
1 ns after the edge. At tt OUTP is then 5.7 mV
below its final value after the up edge and 5.6 mV above it after the down edge, and from 4 to
10 ns after the edge the rest decays with a time constant of 6.7 to 7.3 ns, against 5.8 ns for
5 kOhm on the external 1 pF and OUTP's own 160.7 fF. These runs do not show where the longer
time constant comes from. The gates cross at 11 to 50 mV, well under VDD/2 on both edges.

Hand comparison
---------------

tests/test_settle.py runs the deck on a stand-in macro whose OUTP current follows the code at
the D pins (1 uA a code) into 1 pF of its own beside the bench's load, and whose GP5 and GN5
follow D5 and its complement through 100 ps. OUTP then steps by 5 mV with a time constant of
5 kOhm times 2 pF, 10 ns, and enters the 2.5 mV band 10 ns times ln(5 / 2.5) = 6.931 ns after
each edge. The load receives 1 pF times 5 mV, 5 fC, less than an ideal step on the up edge and
as much more on the down edge, and the gates cross at VDD/2. The post read 6.946 ns (up) and
6.935 ns (down), -4.94 and +4.94 fC, and 600.0 mV on both edges (that test's deck and stand-in,
run at commit 987d768). The test allows 0.1 ns, 0.1 fC and 1 mV. The settling lies within
0.015 ns of the hand figure. What is left is the stand-in's own tail, because the record holds
only seven of its time constants after each edge. Its final value is read about 4.6 uV short,
and its band is narrowed by about 8 uV, its movement over the hold. The same stand-in with its
output held at 31 uA fails on the step check.

Time step
---------

``python3 tests/cases/settle_step.py tt`` reruns the deck that ``signoff sim signoff/idac6.toml
settle --corner tt`` wrote, with other time steps and trtol, one run a core and two at a time.
The runs were made at commit e97d0b3, whose deck differs from this one in comments only, and
their tables were read again by the post of commit 987d768 (``python3 benches/settle_post.py
build/run-settle/step/tt/NAME/settle.txt``). The bench's own setting is the first row.

.. list-table::
   :header-rows: 1

   * - Largest step, trtol
     - settle up (ns)
     - settle down (ns)
     - cross up (mV)
     - cross down (mV)
     - glitch up (fC)
     - glitch down (fC)
     - ngspice (s)
   * - 500 ps, 1
     - 5.276
     - 7.479
     - 21.09
     - 28.19
     - -4.923
     - 2.701
     - 4.7
   * - 500 ps, 7
     - 5.110
     - 7.579
     - 14.04
     - 36.17
     - -4.746
     - 2.885
     - 4.2
   * - 10 ps, 1
     - 5.301
     - 7.454
     - 22.30
     - 29.15
     - -4.934
     - 2.678
     - 98.7
   * - 2 ps, 7
     - 5.317
     - 7.447
     - 22.45
     - 29.73
     - -4.949
     - 2.667
     - 428.6

The bench's setting lies within 0.05 ns, 1.6 mV and 0.04 fC of the run in 2 ps steps. The
default trtol moves the settling by 0.21 and 0.13 ns and the crossings by 8.4 and 6.4 mV.

Limitations
-----------

- Only OUTP is judged. OUTN carries the complementary step and sees the same gate charge.
- Only the mid-scale carry is run. Other code steps switch fewer or smaller bits.
- The D pins are ideal sources with 100 ps edges that switch at the same instant. Skew between
  the user's D lines is not part of the figure, but the drivers' own skew and spread are.
- The reference is an ideal 1 uA sink. The bias nodes see the carry through the extracted
  macro, but a user's sink with its own capacitance is not modelled.
- The runs are nominal corners without mismatch, as the settling row asks.
- The final value is OUTP's value at the end of the edge's record. A tail far slower than the
  hold, moving less than 0.1 LSB over it, would shift the band unseen. The check that OUTP comes
  back to its code 31 value within 0.1 LSB after the round trip bounds such a tail.
- The tail's time constant of about 7 ns, above the 5.8 ns of the load and the OUTP net, is
  measured but not explained.
- The bench's time is measured per corner here. A whole CI run with it took 29 min 41 s on two
  cores (``bash .ci/run`` on a clean clone of f58f134), as the README gives.
