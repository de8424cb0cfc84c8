Static bench run time
=====================

The static bench is one DC sweep of the code through the extracted IDAC6 macro (drivers,
switches, array and bias, about 430 PSP devices), with OUTP and OUTN into 5 kOhm and 1 pF.
The sign-off runs it at nine corners, at 40 mismatch samples at tt and in the planted-fault
runs, on two cores, so the sweep has to be several times faster than the 62 s it took at tt.
This note gives where the time went, what was tried and what the bench does now.

The bench now steps the code in eighths. Between two whole codes the supply dips from VDD to
0.3 V and back, the code changes at the bottom of the dip, and only the points at whole codes
are read by the static post. Every code is still a DC operating point of the same circuit at
full supply, reached by Newton from the point before.

Where the time went
-------------------

At tt the sweep at 8828be2 took 24462 Newton iterations for 64 points. Matrix load took
55.6 s of the 61.0 s of analysis (ngspice ``rusage all``), so the time is almost all device
evaluation; an iteration cost 2.3 to 4.0 ms, depending on the corner. 57 of the 64
points fell back to a fresh operating point by dynamic gmin stepping, which costs about 300
iterations, where a point that follows from the one before costs about 10.

The fall-back comes from the drivers. Each driver ends in two cross-coupled NORs, and a DC
sweep of D0 alone at tt shows a fold. GP0 stays at 1.2 V up to D0 = 0.610 V and is at
6e-5 V at 0.615 V. Newton cannot follow the solution across it from the point before, even in
steps of 1 mV or with 400 iterations, so every code change that flips a latch costs a fresh
operating point. In the sweeps below Newton crossed most flips of bits 0 and 1 from 1 to 0,
a few others, and almost none from 0 to 1.

At the bottom of a dip to 0.3 V the latches flipped with no fresh point at tt, slow, ss_cold
and mm1, while a dip to 0.6 V at tt still needed them. The dip takes every code change down
there and back, in steps that Newton follows in about 10 iterations each.

Run set-up
----------

Every run used its own folder under build/run-speed, built after ``make layout netlist`` and
``signoff extract signoff/idac6.toml idac6_array idac6_bias idac6_switches idac6_drivers``.
cells.spice holds the four extracted netlists and the ``idac6`` block of the macro's
schematic netlist. run.sp is the model header as signoff writes it for the corner, then the
deck's body without its title and .lib lines, then the corner's ``.param vdd`` and signoff's
spare parameters, as signoff appends them. The deck had ``rusage all`` added after its
``wrdata``. ngspice 45 ran it with one thread (``ngspice -b run.sp``, timed by
``/usr/bin/time``). The figures come from the static post.

The machine was shared with other workers, with a load average between 0.3 and 11 during
the runs, so the wall times below carry a few seconds of noise. The iteration counts and
fresh operating points (ngspice's notes of dynamic gmin stepping) do not.

Corners: tt is tt at 1.2 V and 27 C. slow is ss at 1.08 V and 125 C with res and cap wcs.
ss_cold is ss at 1.08 V and -40 C with res and cap wcs. mm1 is tt with mismatch, seed 1.

Attempts
--------

Each attempt below is a variant of the deck at 8828be2 unless it names another commit (the
commit after a84d456 rewraps a comment of the deck and nothing else). The difference is the
largest over the five figures (dnl_max_lsb, inl_max_lsb, full_scale_ua, idd_max_ua,
sum_departure_lsb) against the deck at 8828be2 at the same corner, in LSB or uA.
The dip attempts before b2900a0 also had ``.options noopiter gminfactor=2``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - Wall (s)
     - Iterations
     - Fresh points
     - Difference
   * - deck at 8828be2
     - tt
     - 62.2
     - 24462
     - 57
     - 0
   * - ``.options itl2=400``
     - tt
     - stopped after 51 codes at 138 s
     -
     - 52
     -
   * - codes in Gray order, sorted back for the post
     - tt
     - 48.7
     - 15981
     - 37
     - 3.9e-6
   * - Gray order, ``noopiter``
     - tt
     - 37.2
     - 12267
     - 37
     - 3.0e-6
   * - Gray order, ``noopiter gminfactor=100``
     - tt
     - 47.8
     - 15754
     - 38
     - 4.1e-6
   * - Gray order, ``noopiter gminfactor=3``
     - tt
     - 33.2
     - 10003
     - 38
     - 3.9e-6
   * - binary order, ``noopiter gminfactor=3``
     - tt
     - 48.3
     - 14957
     - 59
     - 5.0e-7
   * - code in halves and in quarters, bits ramped linearly between codes
     - tt
     - stopped, every point so far had fallen back
     -
     - 60 each
     -
   * - dip to 0.1 V, code in halves
     - tt
     - 60.3
     - 19496
     - 62
     - 1.6e-6
   * - dip to 0.1 V, code in quarters
     - tt
     - 57.1
     - 16888
     - 56
     - 3.0e-6
   * - dip to 0.1 V, code in eighths
     - tt
     - 11.7
     - 3532
     - 1
     - 5.8e-4
   * - dip to 0.1 V, code in eighths
     - slow
     - 14.0
     - 3302
     - 0
     - 1.8e-4
   * - the same with ``reltol=1e-4``, commit b2900a0
     - tt
     - 11.5
     - 3778
     - 1
     - 4.9e-6
   * - the same, commit b2900a0
     - slow
     - 9.8
     - 3373
     - 0
     - 2.4e-5
   * - the same, commit b2900a0
     - ss_cold
     - aborted at code 13.5, no operating point at the bottom of the dip
     -
     - 12
     -
   * - dip to 0.3 V, code in eighths, ``reltol=1e-4``
     - tt
     - 13.3
     - 5191
     - 1
     - 6.6e-5
   * - the same
     - slow
     - 10.1
     - 3992
     - 0
     - 7.4e-5
   * - the same
     - ss_cold
     - 15.1
     - 6266
     - 1
     - 1.1e-4
   * - dip to 0.3 V, code in eighths, ``reltol=1e-5``, commit a84d456
     - tt
     - 13.9
     - 5457
     - 1
     - 2.1e-6
   * - the same, commit a84d456
     - slow
     - 11.7
     - 4349
     - 0
     - 3.0e-6
   * - the same, commit a84d456
     - ss_cold
     - 16.9
     - 6522
     - 1
     - 7.0e-6
   * - the same, commit a84d456
     - mm1
     - 16.8
     - 5985
     - 1
     - 2.6e-6

The deck at 8828be2 took 29.6 s at slow (6919 iterations, 11 fresh points), 46.7 s at
ss_cold (20114, 50) and 57.0 s at mm1 (23208, 55). The one fresh point of the dip runs is
the first operating point of the sweep.

The options changed these things:

- ``noopiter`` skips the plain Newton attempt that ngspice makes before gmin stepping, which
  fails at a fold anyway and costs up to 100 iterations.
- ``gminfactor`` sets the ratio of the gmin steps. A ratio of 2 or 3 took fewer iterations
  than the default 10 on sweeps of codes 0 to 15, and 100 took more.
- ``itl2`` raises the iterations Newton may spend on a point before the fall-back, which
  did not help because Newton does not converge at a fold at all.
- ``reltol`` sets how close a point must converge. With the dip each code is reached from a
  point below the full supply. At tt the currents at the codes landed up to 0.57 nA from
  those of the deck at 8828be2 for a dip to 0.1 V at the default 1e-3, up to 0.065 nA for a
  dip to 0.3 V at 1e-4, and within 0.016 nA at 1e-5 (also at slow), for 5 % more iterations
  than at 1e-4.
- Gray order halves the fresh points because bit 0 flips from 1 to 0 at every other code,
  and that flip Newton usually crosses. Any order needs at least 32 fresh points, since
  only those flips are cheap.

Choice of the dip
-----------------

The shape of the dip was chosen on sweeps of codes 0 to 8 (variants of the deck at 8828be2,
compared with its currents at those codes).

.. list-table::
   :header-rows: 1

   * - Dip
     - Corner
     - Iterations
     - Fresh points
     - Largest current difference (nA)
   * - triangle in eighths to 0.1 V
     - tt
     - 820
     - 1
     - 0.56
   * - the same, ``reltol=1e-4``
     - tt
     - 839
     - 1
     - 0.006
   * - triangle in sixths or quarters to 0.1 V, ``reltol=1e-4``
     - tt
     - 2856 and 3753
     - 5 and 8
     - 0.010
   * - eighths with a flat top before each code, to 0.1 V
     - tt
     - 3204 to 3561
     - 6 to 7
     - 0.010
   * - triangle in eighths to 0.1 V, ``reltol=1e-4``
     - ss_cold
     - 4080
     - 7
     -
   * - triangle in eighths to 0.2 V, ``reltol=1e-4``
     - ss_cold
     - 2518
     - 3
     - 0.001
   * - triangle in eighths to 0.3 V, ``reltol=1e-4``
     - ss_cold
     - 1148
     - 1
     - 0.099

Rising steps of 0.37 V sent Newton to fresh points, and rising steps of 0.275 V did not. At
-40 C dips to 0.1 V and 0.2 V still needed fresh points, and at 0.1 V the whole sweep found
no operating point at one code (the attempt at b2900a0 above), so the dip stops at 0.3 V,
which makes rising steps of 0.225 V at 1.2 V.

Figures
-------

The figures of the deck at a84d456 against those at 8828be2, as the static post prints them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 8828be2
     - tt, a84d456
     - slow, 8828be2
     - slow, a84d456
   * - dnl_max_lsb
     - 0.000028
     - 0.000029
     - 0.000076
     - 0.000073
   * - inl_max_lsb
     - 0.000398
     - 0.000396
     - 0.000876
     - 0.000875
   * - full_scale_ua
     - 63.982390
     - 63.982393
     - 64.000960
     - 64.000963
   * - idd_max_ua
     - 63.990757
     - 63.990758
     - 64.090733
     - 64.090735
   * - sum_departure_lsb
     - 0.001143
     - 0.001141
     - 0.053554
     - 0.053554

At mm1 both decks give a DNL of 0.0555 LSB at code 48 and an INL of 0.0465 LSB at code 46.
Without mismatch the DNL and INL are a few 1e-5 LSB and many codes tie within that, so the
printed worst code can move (dnl_code 63 against 62 at tt), though the figures agree.

Limits
------

- At the fast corner (ff, 1.32 V, -40 C, res and cap bcs) the first operating point of both
  decks puts IREF at -4e13 V, with 246 uA out of OUTP at code 1. The sweep at 8828be2 stays
  there for all 64 codes, in 3.4 s with no fresh point. The dip sweep leaves it somewhere
  during the sweep, so its figures differ, in 13.0 s. Neither sweep gives figures of the
  macro at that corner. The same operating point at 27 C or with res typ puts IREF at 0.6 V.
  That header was written by hand for this study. The dip sweep under ``signoff sim
  signoff/idac6.toml static --corner fast`` at 941cfa8, with the sign-off's own model lines on
  the extracted macro, found a sound first point (0.4 nA out of OUTP at code 0, 1.0005 uA at
  code 1, full scale 64.0035 uA) in 18 s. The ideal 1 uA source on the IREF pin still leaves
  the first operating point to the solver, which a run at a new corner should be checked for.
- The dip sweep has 505 points of about 10 iterations each, so it took 4300 to 6500
  iterations at every corner measured. Where the sweep at 8828be2 needs few fresh points it
  gains less, 2.5 times at slow.
- The dip and the step rest on how far the latches fold at the corners measured here (tt,
  slow, ss_cold, mm1). A corner where Newton still loses a latch in the dip falls back to a
  fresh operating point, which costs time but not accuracy.

Outcome in the sign-off
-----------------------

The dip sweep did not hold in the sign-off. In ``bash .ci/run`` on a clean clone of 14c7395,
mismatch sample 7 at tt stopped at code 31.5, the bottom of the dip where all six bits flip:
gmin stepping, source stepping and the transient operating point all failed there ("trouble
with node supply"), so the dnl_mc and inl_mc rows had one run without a value. At the bottom of
the dip the macro cannot carry the ideal 1 uA that the bench sinks from IREF, so the solver
drives IREF far below VSS (the rppd model warns that its terminal voltages pass vmax), and
whether a solution is found there depends on the sample. Two repairs were tried on that sample
(the run folder copied from that CI run, ngspice by hand at 14c7395) and both stopped earlier:
a sink whose current falls to zero as IREF nears VSS (stopped at code 0.5), and a sink that
follows the cube of the dip (stopped at code 7.5). Dips to 0.5 V and 0.7 V with the ideal sink
also failed on that sample.

The bench therefore went back to the plain sweep of 8828be2 (one point a code, default
options), whose fresh operating points are found at full supply, where the bias carries its
current. It gave figures at all nine corners under ``signoff sim signoff/idac6.toml static
--samples 0`` at 14c7395 with the plain deck (84 s for the nine runs side by side), and at tt
over all 40 samples in the earlier ``signoff sim`` run on the macro (b4c5b40). The cost is the
run time measured above, 30 to 62 s a sweep.

The plain sweep has the same weakness in a milder form. In ``bash .ci/run`` on a clean clone of
ba3f1be, mismatch sample 25 at tt left the solution at code 25 for one with IREF at 1.8e13 V,
VBP at VDD and 0.23 A into VDD, and stayed there to code 63 (DNL 55.5 LSB). Rerun outside the sign-off,
in a copy of that run folder, the same sample swept cleanly once a bench diode held IREF above VSS.
The deck now has two bench diodes that hold IREF between VSS and VDD, as a pad's protection
diodes would, and leak under 1e-13 A over the pin's range. With them, the static bench gave a
value in every one of its 49 runs (nine corners and 40 samples at tt) in ``bash .ci/run`` on a
clean clone of 6023882, the commit that added them, and again on clean clones of f58f134 and
7875422.
