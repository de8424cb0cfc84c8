IDAC6 switch-pair handover
==========================

Each bit of IDAC6 steers its current through a pair of PMOS switches whose common source X is
the drain of the bit's cascode M2. The unit switch (4/0.13 um) carries its 1 uA in weak
inversion with its gate at VSS, so X sits only 28 to 82 mV under the switch's threshold, and
the pair passes about

    I_pair / I_bit = exp(dX / nUt) * (exp(-V_GP / nUt) + exp(-V_GN / nUt))

where dX is the move of X from its steady value and nUt is about 33 mV at 27 C and 22 mV at
-40 C. Two things take the pair's current away during an edge:

- The making gate's fall turns its switch on. The charge that forms its channel, and the
  charge through its overlap, is drawn from X, and X dips (the kick, ``x_dip_mv`` of the driver
  post). As built the MSB's X dips 99 to 128 mV and bit 0's 81 to 105 mV. The 50 % row of
  driver_pair_current needs the dip under about nUt ln 2, 23 mV at 27 C and 15 mV at -40 C.
- At the crossing both gates sit at the crossing voltage, so even with no dip the pair passes
  2 exp(-V_cross / nUt). The cross-coupled NORs cross at 22 to 74 mV, which alone leaves
  about 7 % at fast (74 mV at -40 C).

The kick is not set by the gate swing. With the gates' high level at 0.75 V in place of VDD
the MSB's dip at tt falls only from 116 to 103 mV, where charge through the overlap alone
would have scaled with the swing to about 73 mV. Most of the charge therefore moves in the
last part of the fall, where the channel forms.

driver_crossing compares the crossing with X less the on switch's threshold, which is negative
at every corner (-28 to -82 mV, design review R10). No driver can cross below VSS, so the row is
out of reach while the switch works in weak inversion. Moving the switch into strong inversion
would lift X by about 150 mV, and M2 keeps only 52.6 mV at slow over 40 mismatch samples.

Margins at the corner extremes
------------------------------

Every candidate that moves X moves M2's margin with it, and the margin rows used to sample
mismatch only at tt, where M2 keeps 247 mV. Two rows were therefore added to the bias bench
before any candidate was judged: bias_margin_m1_mc_ff_hot and bias_margin_m2_mc_slow, 40
samples each at the corner where that margin is least. Both pass on the design as built:

.. list-table::
   :header-rows: 1

   * - Row
     - Least of 40 samples
     - Limit
   * - bias_margin_m1_mc_ff_hot
     - 55.70 mV (sample 14)
     - at least 50 mV
   * - bias_margin_m2_mc_slow
     - 52.61 mV (sample 18)
     - at least 50 mV

These are from ``signoff run signoff/idac6.toml`` at commit 89cbdcb (a clean clone, eight
cores). The study below runs the same bench with the kit's mismatch models and the same seeds,
and its as-built line reads the same figures (55.7 and 52.6 mV, samples 14 and 18).

The study
---------

``python3 doc/handover.py --workers N`` runs every candidate after a sign-off run has left the
extracted cells in build/signoff/idac6/netlists (for the tables below, the sign-off run at
89cbdcb, whose layouts and schematics no later commit changes). It takes the extracted array, bias, switch
pairs and drivers, and applies each candidate as an edit of those netlists or as kit devices
added at schematic level (no wiring of their own). For each candidate it runs, at every corner
of signoff/idac6.toml:

- the driver bench (benches/drivers.sp), from which it reads the dip of X, the least pair
  current and the crossing margin of the MSB and of bit 0, and the rise of X, the skew and the
  spread over all bits;
- the settle bench on a macro wired as its schematic from the four cells, from which it reads
  OUTP's largest excursion, the glitch charge of each edge of the mid-scale carry and the
  settling time;

and, at tt, the sine bench for HD2 and SFDR, and at ff_hot and slow the bias bench over 40
mismatch samples for M1's and M2's least margins. It writes the tables at the end of this page
and one record a candidate in doc/handover/, which holds the candidate against the driver,
settling, margin and SFDR rows of signoff/idac6.toml with its worst figure for each; the two
out_of_reach rows cite three of these records each. The added devices carry no DC current, so the
bias bench sees only a candidate's edits of the switch pairs. The macro of the study has no
top-level wiring; its as-built line reads within 0.2 ns, 0.3 mV and 0.2 fC of the sign-off's
settle figures on the extracted macro (tt: 7.35 against 7.48 ns, -54.3 against -54.5 mV,
-4.75 against -4.92 fC), and its HD2 is -51.8 dBc against the sign-off's -52.5 dBc.

.. list-table:: Candidates
   :header-rows: 1

   * - Key
     - Change
   * - cancel
     - A half-width dummy switch (2/0.13 um, source and drain on X) for every unit switch and
       side, its gate driven by an inverter from that switch's gate, so it returns the charge
       that the making gate takes. The inverters are scaled with the bit.
   * - rail
     - The NOR pull-ups of the drivers take their supply from a 0.75 V rail, about 0.27 V above
       the highest X, so the gates swing 0 to 0.75 V. The rail is an ideal source here, which
       gives the candidate its best case.
   * - rail_half
     - The rail, and a unit switch half as wide (2/0.13 um).
   * - half
     - The half-width unit switch alone.
   * - wells
     - The switch NWell of each bit tied to its own X, which removes the body effect.
   * - vbc_cap
     - An NMOS capacitor of 20/5 um, gate on VBC, drain, source and bulk on VSS.
   * - x_caps
     - A PMOS capacitor of 8/1.1 um on X for every unit, gate on X, the rest on VDD, which
       divides the kick by about 7.
   * - x_caps_pullups
     - The capacitors on X, and the NOR pull-ups gated by the other switch gate half as wide,
       which lowers the crossing.

Findings
--------

No candidate meets either driver row at every corner, and every candidate that moves the pair
current breaks a row that the design meets today:

- **cancel** raises the least pair current from 0.4 to 16.2 % (ss_cold) and lowers OUTP's peak
  excursion from 57.7 to 46.1 mV, but the inverter's delay lets the dummy's charge arrive after
  the making gate's, and on the breaking edge before it, so X now rises by up to 68.9 mV and
  driver_x_rise (50 mV) fails. The spread reaches 44.3 ps against the 45 ps row.
- **rail** leaves the dip at 88 to 108 mV for the reason above. The body-effected pull-ups from
  a 0.75 V rail are so slow that the skew reaches 87 ps and the spread 168 ps (rows 30 and
  45 ps), and at four corners the breaking gate does not reach VDD/2 within 1.5 ns.
- **half** and **rail_half** raise X by about 30 mV, and M2 keeps 22.3 mV at slow over 40
  samples, so bias_margin_m2_mc_slow fails, as design review R15 foresaw.
- **wells** makes the dip larger (148 against 128 mV on the MSB), because the gate couples to
  the well in weak inversion, and the pair current falls to 0.2 %. HD2 worsens to -49.1 dBc.
  It lowers X, so M2's margin at slow grows to 132 mV.
- **x_caps** brings the dip down to 12 to 20 mV, but the charge that the gate takes now leaves
  X slowly, as a tail of the output current. The carry's glitch charge grows from -4.9 to
  -10.3 fC, settling from 8.2 to 13.0 ns, and the sine's SFDR falls to 43.2 dBc, under the
  45 dBc stretch row. With the crossing still high the pair current only reaches 11.9 %.
- **x_caps_pullups** reaches 34.9 % (ff_rc_slow) to 64 %, the best pair current of the study,
  but the weaker pull-ups push the skew to 36.8 ps at ss_cold (row 30 ps), and the SFDR is
  43.2 dBc.
- **vbc_cap** changes no driver figure. It holds VBC still against the code and lowers HD2
  from -51.8 to -57.5 dBc at tt; HD3 rises from -62.4 to -56.7 dBc, so the largest harmonic
  falls by 4.9 dB. SFDR stays at 49.2 dBc, which the quantization spur at 2.11 MHz sets.

Choice
------

Every candidate meets as many driver rows as the design does now, none, and each one that
moves the pair current breaks a row that the design meets today. vbc_cap keeps every row in the
study and lowers HD2, so it was drawn: an NMOS of 20/5 um in two fingers beside the resistor,
inside the bias cell's ptap ring, the cell growing from 13.72 by 22.78 to 19.70 by 23.65 um and
the macro keeping its size (``make all`` at commit fb3c9ab of a side clone, not merged). A whole
``signoff run signoff/idac6.toml`` of that commit passed drc, lvs and pex, and its sine bench
on the extracted macro read HD2 -57.95 dBc and HD3 -56.73 dBc, against -52.65 and -62.15 dBc
for the same extracted deck with the capacitor's two devices deleted.

It was not adopted, because bias_margin_m2_mc_slow then read 49.84 mV (slow, sample 28) against
its 50 mV limit (``signoff sim signoff/idac6.toml bias --corner slow --samples 40`` on that
drawing at fb3c9ab). The capacitor itself moves M2's margin at slow by 0.004 mV (61.309 mV in
that run against 61.313 mV in the sign-off at 89cbdcb, without mismatch). The two new devices
come early in the bias netlist, so every device after them draws different mismatch values,
and with the capacitor's devices moved to the end of the netlist sample 28 reads 64.00 mV again
(one run of the bias deck of the same side clone at slow, sample 28). The row is therefore a fair draw of a
margin that sits close to its limit: over the 40 samples of the as-built design M2 keeps
59.3 mV on average with a sigma of 3.28 mV (the sign-off at 89cbdcb), 2.8 sigma above 50 mV. If the margin is normal with
that mean and sigma, a set of 40 samples holds a value under 50 mV about one time in twelve.
A change to the IDAC6 netlist that keeps
every row needs more room for M2 at slow first, a few millivolts taken from M1 at ff_hot by the
bias resistor or a lower X.

The switch pairs, drivers and bias stay as built. The study's best attempts become the
out_of_reach records of the two driver rows in signoff/idac6.toml:

- driver_pair_current: cancel (16.2 % at ss_cold, driver_x_rise broken), x_caps (11.9 %,
  SFDR broken) and x_caps_pullups (34.9 %, skew and SFDR broken).
- driver_crossing: rail_half (-55.1 mV at ff_hot, bias margin broken), rail (-88.3 mV, skew
  and spread broken, four corners without an edge) and x_caps_pullups (-121.3 mV).

A cure would need the dip and the crossing below nUt at -40 C together, without a slow tail
on X. Within this pair that means a cancelling charge that arrives with the making gate's,
not an inverter later, and a crossing held under about 15 mV at every corner.

Nothing adopted changes OUTP's excursion, so no row is added on the settle bench's peak.

Tables
------

.. include:: handover_tables.rst
