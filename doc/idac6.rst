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

The figures on this page are those of the sign-off (``signoff run signoff/idac6.toml``) on the
extracted macro, as ``bash .ci/run`` ran it on a clean clone of the commit named beside each
table. The specification's limits are in signoff/idac6.limits.toml, and rows not met yet stand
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

.. list-table::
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
