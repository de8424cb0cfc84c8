IDAC6 datasheet
===============

IDAC6 is a 6-bit binary-weighted current-steering DAC on IHP SG13G2 with 1.2 V sg13_lv devices.
Each bit k is 2^k PMOS unit current sources of 1 uA, source M1 (0.7/3.0 um, gate on VBP) under
cascode M2 (2.1/0.3 um, gate on VBC), and a PMOS switch pair that steers the bit's current to
OUTP when D<k> is high and to OUTN when it is low. The bias is a kit rppd resistor from VBP to
the IREF pin, so the user's 1 uA reference sets VBP through a reference unit in the array and
VBC is the IREF pin itself. Six drivers turn D0 to D5 into the switch gates, which cross near
VSS so that a pair makes before it breaks. Both outputs carry the full 63 uA between them at
every code.

The figures on this page come from the sign-off's benches on the extracted macro, run by
``bash .ci/run`` or by ``signoff sim`` at the commit named beside each table.
``python3 doc/idac6_plots.py`` draws the plots in doc/idac6/ from the run folders of a sign-off
run. The specification's limits are in signoff/idac6.limits.toml, and rows not met yet stand
in signoff/pending.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge and layer
     - Use
   * - VDD
     - lower, Metal3
     - supply, 1.08 to 1.32 V
   * - VSS
     - lower, Metal3
     - ground and substrate
   * - D0 to D5
     - lower, Metal3, D5 leftmost
     - code, D5 the MSB, CMOS levels
   * - IREF
     - right, Metal4
     - reference input: sink 1 uA from this pin to VSS. The pin is VBC and sits at 228 mV (slow)
       to 574 mV (fast), so the sink must stay in saturation there (start-up bench, below).
   * - OUTP
     - right, Metal4
     - current output, code times 1 uA, sourced into a load to VSS
   * - OUTN
     - right, Metal4
     - complementary output, 63 less the code, times 1 uA

The outputs are specified into 5 kOhm and 1 pF to VSS each, which puts OUTP at 315 mV at code 63.

Layout
------

The array lies on its long side across the top of the macro, with its bit lanes ending at its
lower edge. The switch pairs sit under it, turned half round so that their X lanes face the
array and bit 0 lies nearest the array's centre, where its unit is. The drivers sit under the
switch pairs, mirrored so that each driver lies under its own bit, and the bias sits right of the
switch pairs with its VBP pad under the array's last VBP lane. Every cell keeps its own rings.
VSS joins the ptap rings through Metal1 bridges, VDD joins the ntap rings of the array, the
switch pairs and the drivers through Metal2 bridges, and the inputs and supplies leave on the
drivers' own Metal3 lines. The wires between cells are Metal3 lines with Metal4 jogs, and
santile/idac6/macro.py places the switch pairs and the drivers where those jogs are shortest.

.. list-table:: Cells (areas from ``bash .ci/run`` on a clean clone of f58f134)
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - idac6 (the macro)
     - 186.35 by 75.74
     - 14114
   * - idac6_array
     - 186.35 by 32.98
     - 6145.8
   * - idac6_switches
     - 136.70 by 14.20
     - 1941.1
   * - idac6_drivers
     - 81.44 by 26.56
     - 2163.2
   * - idac6_bias
     - 13.72 by 22.78
     - 312.54

The macro meets the area row of 20,000 um2 with 29 % to spare. It misses the plan's own target
of half that row: its four cells alone take 10,563 um2, and the stack of array, switch pairs and
drivers is as wide as the array, so 3,551 um2 of the outline lies outside the four cells, most
of it on either side of the drivers. The 64 units (63 and the reference) have 174.7 um2 of gate area (64 times 0.7 by 3.0 um
plus 2.1 by 0.3 um), so the macro is 80.8 times their gate area.

Node X of each bit runs from the array lane nearest the bit's switch pair to that pair. The
lengths below are of the macro's own Metal3 and Metal4 between the two (from the layout code at
ea31668), and the capacitances are each net's total in the extracted macro
(``signoff run signoff/idac6.toml --only drc,lvs,pex`` at ea31668).

.. list-table::
   :header-rows: 1

   * - Net
     - Top wire (um)
     - Capacitance in the macro (fF)
   * - X0
     - 40.2
     - 14.4
   * - X1
     - 18.6
     - 42.0
   * - X2
     - 9.1
     - 80.7
   * - X3
     - 9.1
     - 154.1
   * - X4
     - 9.1
     - 275.1
   * - X5
     - 9.1
     - 302.3
   * - OUTP
     -
     - 160.7
   * - OUTN
     -
     - 136.6

The gate wires from the drivers to the switch pairs are 9.2 to 14.3 um for bits 0 to 4 and 21.3
(GN5) and 22.8 um (GP5) for bit 5. The project's own latch-up measurement
(santile/rules/latchup.py, which ``make rules`` runs, on the layout of ea31668) gives LU.a
14.16 um and LU.b 7.07 um on the macro, both against 20 um. The LU.b figure is a driver NMOS,
whose own ring is still its nearest substrate tie.

Static performance
------------------

benches/static.sp sweeps the code from 0 to 63 in one DC sweep, decoded to D0 to D5 in the
testbench, with OUTP and OUTN each into 5 kOhm and 1 pF and an ideal 1 uA sunk from IREF. Two
bench diodes hold IREF between VSS and VDD, as a pad's protection diodes would, so that the DC
solver cannot wander into a solution outside the resistor model's range (doc/static_speed.rst).
benches/static_post.py reads OUTP's current at every code. DNL and INL use the endpoint LSB, the
code 0 to 63 step over 63, full scale is 64 times that LSB, idd is the VDD source's current at
the worst code with the reference included, and the departure is OUTP plus OUTN against 63 LSB
at the worst code.

.. list-table:: Static figures (``bash .ci/run`` on a clean clone of f58f134)
   :header-rows: 1

   * - Corner
     - abs(DNL) (LSB)
     - abs(INL) (LSB)
     - Full scale (uA)
     - Supply (uA)
     - Departure (LSB)
   * - tt
     - 0.0000
     - 0.0004
     - 63.982
     - 63.991
     - 0.0011
   * - slow
     - 0.0001
     - 0.0009
     - 64.001
     - 64.091
     - 0.0536
   * - fast
     - 0.0000
     - 0.0004
     - 64.004
     - 64.020
     - 0.0016
   * - ss_cold
     - 0.0000
     - 0.0007
     - 63.966
     - 63.968
     - 0.0014
   * - ff_hot
     - 0.0005
     - 0.0034
     - 63.983
     - 64.964
     - 0.0681
   * - ss_rc_fast
     - 0.0001
     - 0.0010
     - 63.999
     - 64.089
     - 0.0538
   * - ff_rc_slow
     - 0.0000
     - 0.0003
     - 63.995
     - 64.011
     - 0.0014
   * - sf
     - 0.0000
     - 0.0004
     - 63.978
     - 63.989
     - 0.0014
   * - fs
     - 0.0002
     - 0.0004
     - 63.984
     - 63.995
     - 0.0010

The limits are 0.5 LSB for DNL and INL, 60.8 to 67.2 uA for full scale and 80 uA for the
supply. Without mismatch the extracted macro has no gradient, so DNL and INL stay under
0.004 LSB at every corner. The departure and the supply grow at 125 C, where junction leakage
from the X nodes and the outputs reaches about 1 uA.

Over 40 mismatch samples at tt (the kit's mismatch models, seeds 1 to 40, in the same run) the worst DNL is
0.287 LSB (sample 10) and the worst INL 0.145 LSB (sample 10), against 0.5 LSB, and full scale spreads over 63.26 to 65.21 uA.

Start-up
--------

benches/startup.sp ramps VDD and the reference sink from zero in both orders, and a third case
starts with VBC held at VDD, all at code 63. The user's sink is modelled as a kit NMOS mirror
fed by an ideal 1 uA, so the IREF pin is never pulled below VSS. doc/startup.rst gives the bench
and its post. The figure is the time, after the later ramp, from which OUTP's current stays
within 1 LSB of its final value, the worst of the three cases.

The limit is 5 us (row startup_time, every corner). By hand, the bias node of about 1 pF (the
gates of the 64 units) slews at about 1 V/us on the 1 uA reference, so it needs about 0.5 us to
come down from VDD to where the units conduct, and then a few time constants to settle. A user
of an analog IP block expects start-up in microseconds, and 5 us is about three times the worst
corner. A start-up that waits on leakage (nA on 1 pF, milliseconds) fails it. A second row,
startup_pins, requires every pin to stay within -0.3 V to VDD + 0.3 V throughout.

.. list-table:: Start-up figures (``bash .ci/run`` on a clean clone of f58f134)
   :header-rows: 1

   * - Corner
     - Start-up (ns)
     - Worst case
     - Least pin margin (mV)
     - IREF pin (mV)
   * - tt
     - 1498
     - vbc_high
     - 287.6
     - 394
   * - slow
     - 1702
     - vbc_high
     - 284.7
     - 228
   * - fast
     - 1335
     - vbc_high
     - 289.5
     - 574
   * - ss_cold
     - 1403
     - vbc_high
     - 288.6
     - 237
   * - ff_hot
     - 1681
     - vbc_high
     - 287.0
     - 356
   * - ss_rc_fast
     - 1702
     - vbc_high
     - 285.2
     - 256
   * - ff_rc_slow
     - 1342
     - vbc_high
     - 289.2
     - 544
   * - sf
     - 1494
     - vbc_high
     - 287.5
     - 422
   * - fs
     - 1500
     - vbc_high
     - 287.7
     - 368

.. image:: idac6/static_tt.png

.. image:: idac6/static_samples.png

Settling
--------

benches/settle.sp steps the code from 31 to 32 and back at the D pins, all six at once with
100 ps edges, so the drivers, their skew and the MSB's gate crossing are in the figure.
doc/settle.rst gives the bench and its post. Settling is the last time after the edge that OUTP
leaves a band of 0.5 LSB (2.5 mV on the load) round its final value, and the row takes the worse
of the two edges against 50 ns.

.. list-table:: Settling (``bash .ci/run`` on a clean clone of f58f134)
   :header-rows: 1

   * - Corner
     - 31 to 32 (ns)
     - 32 to 31 (ns)
     - MSB gate crossing, up and down (mV)
     - Glitch charge, up and down (fC)
   * - tt
     - 5.28
     - 7.48
     - 21.1, 28.2
     - -4.92, 2.70
   * - slow
     - 3.86
     - 8.24
     - 18.1, 24.5
     - -4.93, 2.73
   * - fast
     - 6.21
     - 6.86
     - 37.3, 46.3
     - -5.06, 2.68
   * - ss_cold
     - 4.39
     - 8.25
     - 11.1, 13.8
     - -5.22, 2.83
   * - ff_hot
     - 5.39
     - 7.09
     - 41.7, 50.3
     - -4.76, 2.47
   * - ss_rc_fast
     - 3.85
     - 8.25
     - 18.1, 24.5
     - -4.92, 2.74
   * - ff_rc_slow
     - 6.22
     - 6.85
     - 37.3, 46.3
     - -5.07, 2.67
   * - sf
     - 5.58
     - 7.25
     - 30.9, 37.5
     - -4.94, 2.65
   * - fs
     - 5.02
     - 7.64
     - 16.8, 24.9
     - -4.94, 2.70

The down edge is the slower at every corner, and the worst is 8.247 ns at ss_cold and
ss_rc_fast alike. OUTP dips by 7
to 12 LSB for a fraction of a nanosecond on both edges, as the MSB's pair hands over. The tail
then decays with a time constant of 6.7 to 7.3 ns at tt, against 5.8 ns for the load with the
OUTP net's capacitance; these runs do not show where the difference comes from.

.. image:: idac6/settle_ss_cold.png

Spectrum and supply in use
--------------------------

benches/sine.sp (typed out by benches/sine_deck.py) plays 256 codes of a full-scale sine at
20 MS/s, 13 cycles in the record (1.015625 MHz), with 100 ps D edges. The whole OUTP waveform is
resampled every 10 ps and its spectrum over 0 to 10 MHz gives the SFDR. doc/sine.rst gives the
bench, its post and the synthetic checks.

.. list-table:: Sine at tt (``bash .ci/run`` on a clean clone of f58f134)
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - SFDR
     - 49.17 dBc, largest spur at 2.109 MHz
     - sfdr, at least 45 dBc (stretch)
   * - Second and third harmonics
     - -52.5 and -62.3 dBc
     -
   * - Supply current averaged over the record
     - 69.21 uA
     - sine_supply, at most 80 uA
   * - Supply current of the static sweep, worst code
     - 63.991 uA
     - supply, at most 80 uA

The 6-bit codes alone limit the SFDR to 49.07 dBc at this input (an ideal DAC playing the same
codes, doc/sine.rst). The macro reads 0.1 dB above that floor, its largest spur falling in the
same bin as the ideal codes' and a little lower, so its own errors cost nothing there yet; the
stretch row has about 4 dB in hand. The macro's second harmonic, -52.5 dBc against -72.2 dBc for the ideal codes,
is already in the settled output values, which bow by up to 0.11 LSB while the static INL at tt
is 0.0004 LSB. A run that also saved the bias nodes (doc/sine.rst) shows VBC, the
high-impedance IREF pin, swinging 62 mV peak to peak while the codes play, which points at the
bias. A MOS capacitor of 100 um2 on VBC lowers HD2 to -57.5 dBc and raises HD3 to -56.7 dBc
(doc/handover.rst), but it was not adopted, because its devices reorder the mismatch draws of the
bias rows and M2's 40-sample margin at slow then falls under its limit. Under this sine the
drivers' switching costs about 5.2 uA beyond the static supply current. It grows with the number
of bits that toggle at each update, and a code stream that toggles every bit at every 20 MS/s
update draws more than 80 uA. The supply row holds for the static worst code.

.. image:: idac6/spectrum_tt.png

Every row
---------

The table gives every row of signoff/idac6.toml at every corner, typed out by
``python3 doc/idac6_plots.py SPEC --values SPEC/values.csv RUN`` from the run named in it, whose
run folders also gave the plots on this page.
driver_crossing and driver_pair_current are unmet and stand in signoff/pending with their
reasons (doc/drivers.rst). Both are out_of_reach rows, whose three records each are attempts of
the handover study (doc/handover.rst). bias_margin_m1_mc_ff_hot and bias_margin_m2_mc_slow take
40 mismatch samples at the corner where each margin is least.

.. include:: idac6/rows.rst
