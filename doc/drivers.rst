IDAC6 drivers
=============

Each of the six drivers turns D<k> into the gates of its bit's switch pair: GP<k> for the OUTP
switch and GN<k> for the OUTN switch. A switch is on with its gate at VSS, so D high steers the
bit to OUTP. The pair must make before it breaks: the gate that turns a switch on falls first,
and the other gate rises only after it has fallen, so node X never floats.

Circuit
-------

The output stage is a pair of cross-coupled NORs, GP = NOR(DT, GN) and GN = NOR(DB, GP). A
gate can rise only while the other gate is low, so the rising (breaking) gate waits for the
falling (making) one, and the two gates cross near VSS. The NOR's two series PMOS make the
rise slower than the fall, which widens the overlap further.

DT and DB are the true and complement of D. An input inverter buffers D onto DN; DT comes
from DN through a second inverter and DB through an always-on transmission gate (NMOS gate on
VDD, PMOS gate on VSS), so the true and complement paths have one inverting stage each and
nearly equal delay.

.. list-table:: Unit stage (bit k is scale(k) unit stages wide)
   :header-rows: 1

   * - Devices
     - Stage
     - NMOS w (um)
     - PMOS w (um)
   * - A0N, A0P
     - input inverter, D to DN
     - 0.15
     - 0.3
   * - I0N, I0P
     - true path, DN to DT
     - 0.15
     - 0.3
   * - T0N, T0P
     - complement path, DN to DB
     - 0.15
     - 0.3
   * - AN1, AN2, AP1, AP2
     - GP = NOR(DT, GN)
     - 0.3 each
     - 0.3 each (in series)
   * - BN1, BN2, BP1, BP2
     - GN = NOR(DB, GP)
     - 0.3 each
     - 0.3 each (in series)

Every device is 0.13 um long. Bit k's stages are scale(k) = 2^k + w unit stages wide, where w
is the stage's own wiring in unit loads: 2 for the output NORs, whose load is mostly the bit's
switch gates, and 8 for the input stages, whose load is mostly wiring. The extracted layout
showed why the offsets are needed. With plain 2^k scaling (the layout of commit dfad74b,
``signoff sim signoff/idac6.toml drivers --corner tt``), bit 0's internal nodes carried about
7 fF of wiring against 1 to 2 fF of gates, and its GP took about 1.5 ns to fall. With an offset
of 2 on every stage (the same command on an uncommitted sizing), bit 0 still made 124 ps after
bit 5. With the offsets as drawn the spread is 16 ps at tt (CI run below). Nothing is padded with dummy loads, so the switching
charge of each bit stays in proportion to its own switches (design review R13). Fingers are at
most 2.4 um wide, and the drivers hold 330 um of gate width in all.

Layout
------

idac6_drivers holds one NMOS row and one PMOS row, each bit's devices side by side in their
own span, bit 0 on the left. The PMOS row sits in an NWell whose only tie is an ntap ring on
VDD; one ptap ring on VSS surrounds both rows and is the cell's only substrate tie. Each row
has a Metal2 gate channel on its outer side and a source and drain channel on its inner side,
and every channel lane carries the same net of all six bits, trimmed to each bit's span.
Metal3 lines, two pitches apart, join each net's pieces in the four channels and carry the
pins D0 to D5, GP0 to GP5 and GN0 to GN5. The cell is 2163.2 um2 (``signoff run
signoff/idac6.toml`` as ``bash .ci/run`` ran it on a clean clone of commit 224975c, where the
cell passed drc, lvs and pex).

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Use
   * - D0 to D5
     - data inputs (Metal3)
   * - GP0 to GP5
     - gates of the OUTP switches (Metal3)
   * - GN0 to GN5
     - gates of the OUTN switches (Metal3)
   * - VDD
     - the ntap ring and the PMOS sources
   * - VSS
     - the ptap ring and the NMOS sources

Driver bench
------------

benches/drivers.sp (typed out by benches/drivers_deck.py) loads the extracted drivers with the
extracted switches. X<k> is fed by the extracted array under the extracted bias with 1 uA
into IREF, so each bit's current source and strap are those of the macro. OUTP and OUTN are
held at 0.16 V, the mid-scale output where the carry happens. Each D<k> rises and falls once
with 100 ps edges, one bit at a time, 2 ns apart. A replica of one unit switch a side, driven
by E-sources at the bit's gate and X voltages, gives the pair's channel current (scaled by
2^k) and the switch's threshold, which the renumbered devices of the extracted cell cannot.
benches/drivers_post.py (santile/measure/edges.py) reads the waveforms and prints, for every
bit and edge, the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - cross_mv
     - voltage at which GP and GN cross during the edge (the highest, if more than one)
   * - headroom_mv
     - X before the edge less the threshold of the switch that is on
   * - cross_margin_mv
     - headroom_mv less cross_mv
   * - x_rise_mv
     - highest X during the edge less X before it
   * - x_dip_mv
     - X before the edge less the lowest X during it (the kick of the making gate)
   * - pair_pct
     - least channel current of the pair during the edge, in % of its value before
   * - make_ps, break_ps
     - D's 50 % point to the 50 % point of the falling gate, and of the rising gate
   * - skew_make_ps, skew_break_ps
     - true less complement path: make on D rising less make on D falling, and GP's
       break less GN's
   * - spread_make_ps, spread_break_ps
     - greatest less least delay across the six bits, on each edge

Targets
-------

- **Crossing.** Both switches conduct at the crossing only if it lies under X less the
  switch's threshold (design review R10). The row is cross_margin_mv of at least 0 mV on both
  edges of every bit.
- **Rise of X.** X is the drain of the cascode M2. As long as X rises less than M2's margin,
  M2 stays saturated through the edge and the bit's current does not change. The bias rows
  hold that margin at 50 mV or more at every corner and in every sample, so the rise of X may
  be at most 50 mV.
- **Pair current.** Current that does not pass the pair during an edge is missing from the
  output and comes back later, so it is glitch charge. Design review R5 counts the 3.2 fC of a
  break-before-make MSB as a glitch to remove. The pair must carry at least half the bit's
  current at every instant, so that the MSB's loss over the 0.1 ns of a gate edge stays
  under 16 uA times 0.1 ns, 1.6 fC, half of that case.
- **Skew and spread.** At the mid-scale carry the MSB makes through its true path while bits 0
  to 4 make through their complement paths. If the two groups are Δt apart, OUTP carries
  31 uA too much or too little for Δt, a glitch of 31 uA·Δt on the 1 pF load. Kept inside the
  0.5 LSB band of the settling row (2.5 mV, 2.5 fC), Δt may be at most 80 ps. Skew and spread
  add, so the budget is split: skew at most 30 ps and spread at most 45 ps. The delays
  themselves (at most 0.5 ns) are small against the 50 ns settling row.

Figures
-------

From ``signoff run signoff/idac6.toml`` as ``bash .ci/run`` ran it on a clean clone of commit
224975c (extracted cells, every corner of signoff/idac6.toml); the make and break delays and
the MSB's second reading are from ``signoff sim signoff/idac6.toml drivers`` at commit 8128717,
whose row figures are the same. Each entry is the worst over the six bits and both edges.

.. list-table::
   :header-rows: 1

   * - Corner
     - cross (mV)
     - headroom (mV)
     - x rise (mV)
     - pair (%)
     - skew (ps)
     - spread (ps)
     - make (ps)
     - break (ps)
   * - tt
     - 50.5
     - -49.2
     - 12.2
     - 2.43
     - 13.0
     - 16.2
     - 132 to 153
     - 295 to 315
   * - slow
     - 41.2
     - -67.3
     - 13.4
     - 8.82
     - 17.8
     - 29.5
     - 197 to 231
     - 454 to 487
   * - fast
     - 74.3
     - -39.7
     - 10.5
     - 0.41
     - 3.5
     - 10.4
     - 96 to 105
     - 200 to 210
   * - ss_cold
     - 22.1
     - -27.6
     - 13.4
     - 1.49
     - 28.0
     - 30.6
     - 196 to 240
     - 456 to 502
   * - ff_hot
     - 72.5
     - -81.8
     - 11.4
     - 6.00
     - 6.6
     - 15.6
     - 132 to 150
     - 286 to 303
   * - ss_rc_fast
     - 41.2
     - -67.3
     - 13.4
     - 8.82
     - 17.8
     - 29.5
     - 197 to 231
     - 454 to 487
   * - ff_rc_slow
     - 74.3
     - -39.7
     - 10.5
     - 0.41
     - 3.5
     - 10.4
     - 96 to 105
     - 200 to 210
   * - sf
     - 62.4
     - -52.5
     - 11.8
     - 2.12
     - 6.4
     - 17.0
     - 134 to 153
     - 281 to 297
   * - fs
     - 41.4
     - -45.6
     - 12.6
     - 2.51
     - 22.3
     - 17.5
     - 129 to 159
     - 308 to 337

The rise of X (13.4 mV at worst, ss_cold), the skew (28.0 ps, ss_cold) and the spread
(30.6 ps, ss_cold) meet their rows. The extracted cells carry capacitance only, so the
crossings that differ from a locked corner only in res and cap give the same figures.

The crossing voltage and the make delay are also read by ngspice's own measures on the MSB's
two edges in the same deck. At tt the post reads 25.253 and 34.045 mV and ngspice 25.254 and
34.028 mV; the make delays agree to 0.01 ps (131.914 and 138.369 ps). The MSB's dip of X is
read the same way: on the extracted cells of the sign-off run at 89cbdcb, at tt, the post reads
116.2318 and 108.6403 mV on the rising and falling edges and ngspice's measures 116.2318 and
108.6403 mV (the deck of 6ae7b1a run through santile/idac6/handover.py, one run). The dip
also agrees with the pair current it causes: a weak-inversion switch passes about
exp(-116/33) = 3 % at 116 mV, and the post reads 2.43 %.

Unmet rows
----------

Two rows stand on signoff/pending with their figures, both out_of_reach.

- **driver_crossing, -154.2 mV at ff_hot (-49.7 to -154.2 mV by corner).** The unit switch
  (4/0.13 um) carries 1 uA in weak inversion, and its source X sits 28 to 82 mV under its
  threshold (which includes the body effect of its NWell on VDD). The sizing study chose this
  so that X stays low and M2 keeps its margin. X less the threshold is therefore negative at
  every corner, and no crossing at or above VSS can lie under it, whatever the drivers do. A
  switch in strong inversion would need X near 0.62 V at tt, about 150 mV higher, which would
  take M2 out of saturation at every corner (its least margin is 61.3 mV, at slow). With the
  gates crossing at 22 to 74 mV, each switch of the pair sees almost the whole of X as its
  gate drive, and X rises by at most 13.4 mV.
- **driver_pair_current, 0.41 % at fast (0.41 to 8.82 % by corner).** The pair's channel
  current falls to a few percent for about 50 ps of each edge, and the crossing is not the
  cause. As the making gate falls, its gate-source capacitance pulls X down (by about 115 mV on
  the MSB at tt), and a weak-inversion switch loses about 20 times its current per 115 mV.
  The array current then charges X back in about 0.5 ns, and the breaking gate's rise returns
  the charge. Schematic-level runs of earlier sizings of these drivers on the extracted
  switches, array and bias at tt (not committed) gave 2.5 % as drawn, 0.9 % with the NOR
  pull-downs halved, 0.4 % with the NOR pull-ups tripled and 0.1 % with both, because a later
  crossing only lengthens the dip.

The handover study (doc/handover.rst) then tried the switch pair itself on the extracted cells
at every corner: a gate swing of 0 to 0.75 V, a half-width switch, the switch NWell on X, charge
cancellation by half-width dummies, capacitance on X and weaker NOR pull-ups. The dip turned out
to be set mostly by the charge that forms the switch's channel, so a reduced swing leaves most
of it (103 against 116 mV at tt). The best pair current of the study, 34.9 %, came with
capacitance on X and weaker pull-ups, which break the skew row and the SFDR stretch row;
cancellation reached 16.2 % and breaks driver_x_rise. No attempt met either row without breaking
one met today, so both are out_of_reach rows of signoff/idac6.toml with three of the study's
attempts each. The carry settles in at most 8.25 ns despite the dip (doc/settle.rst).
