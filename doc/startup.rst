IDAC6 start-up
==============

The IDAC6 bias is an rppd resistor from VBP to the IREF pin, so VBC is the IREF pin itself and
the user's sink sets the reference current. While the sink draws its current the bias has no
state of zero current, but VBP and VBC carry the gates of the 64 active units, about 1 pF, and
only the 1 uA reference moves them. The start-up bench shows that OUTP reaches its code's
current within microseconds whichever of VDD and the reference rises first, and also from VBC
at VDD, and that no pin leaves -0.3 V to VDD + 0.3 V on the way (design review R12).

Bench
-----

benches/startup.sp holds the macro at code 63, every D pin following VDD, with OUTP and OUTN
each into 5 kOhm and 1 pF to VSS. The user's sink is a kit NMOS mirror (sg13_lv_nmos, diode and
output device each 4/8 um) fed by an ideal 1 uA, so the IREF pin can never be pulled below VSS.
The output stays above its saturation voltage where the IREF pin sits lowest (34.9 mV over it
with the pin at 228 mV at slow, in the runs below). The deck runs three transients in turn, each
from every node at 0 V.

.. list-table:: Cases
   :header-rows: 1

   * - Case
     - Order
     - What it exercises
   * - vdd_first (1)
     - VDD ramps at 0, the sink 1 us after VDD is up
     - the IREF pin floating with VDD up, then pulled down by the sink
   * - sink_first (2)
     - the sink ramps at 0, VDD 1 us later
     - a live sink on an unpowered macro, then the bias charging up with VDD
   * - vbc_high (3)
     - as vdd_first, with the IREF pin tied to VDD by a bench switch until the sink starts
     - VBP and VBC starting from VDD with every unit off

We start the held case from VBC at VDD so that it tests the start-up path and not the bench. A
pin forced at VDD while the sink pulls would measure only the bench's switch, and an initial
condition at time zero would be lost as VDD rises from 0 V. The switch therefore holds the pin
while VDD rises and settles, and lets go as the sink begins to ramp. VBP follows through the
resistor, so both nodes start above where the pin floats in the vdd_first case, and nothing but
the sink's current brings them down to their bias.

Both ramps take 100 ns, short against the bias node's own slew (about 1 pF at 1 uA, so about
1 V/us), so the figure is the macro's start-up rather than the ramp's. A slower ramp should only
let the bias follow it, but it is not simulated. The later ramp ends at 1.2 us and the record
runs to 8.2 us, which measures a start-up of up to 6 us ahead of the 1 us hold described below.

Post
----

benches/startup_post.py (santile/measure/startup.py) reads the three waveform tables and prints these
figures for each case, with the case's name appended, and then the worst over the cases.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - startup_ns
     - time from the end of the later ramp (where it reaches 99.9 % of its final value) after
       which OUTP's current stays within 1 LSB (1 uA) of its final current; 0 if it is already
       there
   * - final_ua
     - OUTP's current at the end of the record
   * - sink_ua
     - the sink's current at the end of the record
   * - code_ua
     - final_ua for 1 uA sunk
   * - iref_mv
     - the IREF pin's final voltage
   * - pin_margin_mv
     - least distance of VDD, IREF, D0 to D5, OUTP and OUTN inside -0.3 V to VDD(t) + 0.3 V,
       negative outside
   * - startup_case
     - the case with the largest startup_ns, numbered as in the table of cases (ties go to the
       earlier case)

The deck also prints sink_margin_mv for each case, the sink's drain-source voltage over its
saturation voltage at the end of the record.

The post fails the run, and prints nothing, if any of these holds for a case:

- the sink ends outside 0.8 to 1.2 uA, so the IREF pin does not carry the reference;
- OUTP moves by more than 0.1 LSB over the last 1 us of the record, so it has not settled;
- code_ua lies outside 59.85 to 66.15 uA, the full-scale row's 60.8 to 67.2 uA scaled to
  code 63. A bias stuck at zero fails here.

The check scales by the sink's current because the kit device's current rises with its drain
voltage by about 10 % from 0.22 to 0.6 V. A sweep of mirror sizes at the pin voltages of these
corners (L from 4 to 32 um, not committed) found none that kept the sink within the 5 % of the
full-scale range at every corner; the best spread from -3.5 to +6.2 %. The sink as drawn drew
0.958 to 1.101 uA over the corners below, so the unscaled current would have ended at 69.33 uA at
fast and failed the check for the sink's sake.

Rows and limit
--------------

The proposed rows are startup_time, startup_ns of at most 5000 ns, and startup_pins,
pin_margin_mv of at least 0 mV, both at every corner.

By hand, the bias node of about 1 pF slews at about 1 V/us on the 1 uA reference, so taking VBP
from VDD to where the units conduct, about 0.5 V lower, takes about 0.5 us. From half its final
current OUTP then needs ln 31.5, about 3.5, time constants of the node's capacitance over the
reference unit's transconductance to come within 1 LSB. At tt the held case's OUTP reaches half
its final current 0.63 us after the ramp and takes another 0.87 us to come within 1 LSB (so
about 0.25 us a time constant), 1.49 us in all. The limit of 5 us is about three times the worst
corner, is what a user of an analog IP block expects (microseconds, far under a millisecond),
and catches a start-up path that waits on leakage, since nanoamperes on 1 pF take milliseconds.

Results
-------

From ``python3 tests/cases/startup_run.py tt slow fast ss_cold ff_hot ss_rc_fast ff_rc_slow sf
fs`` at commit c13557a, before the macro had a layout, so the runs use a stand-in netlist: the
extracted idac6_array, idac6_bias, idac6_switches and idac6_drivers (``signoff extract
signoff/idac6.toml`` on the layouts of that commit) under the idac6 top of the schematic
netlist, with the model sections of each corner of signoff/idac6.toml. The stand-in has no
wiring between the cells. The helper is a test case, not part of the sign-off, and writes
build/run-startup/.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd_first (ns)
     - sink_first (ns)
     - vbc_high (ns)
     - code (uA)
     - sink (uA)
     - IREF (mV)
     - pins (mV)
     - sink margin (mV)
   * - tt
     - 1325
     - 1234
     - 1494
     - 62.97
     - 1.035
     - 394
     - 287.5
     - 247.3
   * - slow
     - 1532
     - 1423
     - 1697
     - 63.01
     - 0.986
     - 228
     - 284.7
     - 34.9
   * - fast
     - 1156
     - 1058
     - 1331
     - 62.99
     - 1.101
     - 574
     - 289.5
     - 457.2
   * - ss_cold
     - 1267
     - 1165
     - 1399
     - 62.95
     - 0.958
     - 237
     - 288.6
     - 119.2
   * - ff_hot
     - 1495
     - 1394
     - 1676
     - 63.00
     - 1.046
     - 356
     - 286.9
     - 164.0
   * - ss_rc_fast
     - 1532
     - 1423
     - 1697
     - 63.01
     - 0.995
     - 256
     - 285.1
     - 62.2
   * - ff_rc_slow
     - 1163
     - 1062
     - 1338
     - 62.98
     - 1.091
     - 544
     - 289.2
     - 427.0
   * - sf
     - 1318
     - 1208
     - 1490
     - 62.97
     - 1.038
     - 422
     - 287.4
     - 274.9
   * - fs
     - 1331
     - 1238
     - 1495
     - 62.97
     - 1.033
     - 368
     - 287.7
     - 221.8

On the extracted macro, with its top wiring, the sign-off's own runs (``bash .ci/run`` on a
clean clone of 6023882) gave 1335 ns (fast) to 1702 ns (slow and ss_rc_fast), the held case the
slowest at every corner, and a least pin margin of 284.7 mV; doc/idac6.rst gives them by corner.

Code, sink and IREF are the vdd_first case's (the three cases end within 0.02 uA of each other).
The worst start-up is 1697 ns, the held case at slow, and the held case is the slowest at every
corner. The least pin margin, 284.7 mV at slow, is the IREF pin 15 mV above VDD at 0 V in the
sink_first case, while the sink's input ramps and the output device's gate-drain capacitance
lifts the unpowered pin. The ngspice run took 20 to 28 s a corner, two corners at a time on a
shared machine.

The same deck under ``signoff sim`` (a configuration in build/, not committed, that adds the
bench and lists idac6 among the cells, ``--schematic --corner tt``, commit c13557a) gives 1250.5
ns on the schematic netlist, which has no extracted capacitance.

Hand comparison
---------------

tests/test_startup.py runs the deck on a stand-in macro whose OUTP current is 63 times the
sink's current times 1 - exp(-t/500 ns) from 1.2 us, where the later ramp of every case ends. It
enters the 1 uA band 500 ns times ln(63 I / 1 uA) later. With the sink at 1.030 uA that is
2086.3 ns, and the post read 2086.2 ns in every case (that test's deck and stand-in, run at
commit c13557a; the test allows 5 ns). The same stand-in
with its output stuck at 1 nA fails on the code check.

Limitations
-----------

- The figure includes the sink's own delay. The sink's current comes within 5 % of its final
  value 25 to 55 ns after its input's ramp ends in the vdd_first and vbc_high cases.
- Only 100 ns ramps are run. A slower supply or sink should only shorten the figure, but it is
  not simulated.
- The runs are on the stand-in netlist, without the macro's wiring and without mismatch.
