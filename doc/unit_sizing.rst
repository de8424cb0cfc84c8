IDAC6 unit cell: sizes
======================

The unit cell is a PMOS source device M1 (gate on VBP) under a PMOS cascode M2 (gate on
VBC), both with their bulk on VDD, carrying one LSB of 1 uA. Each unit feeds a PMOS switch
of the bit's switch pair, whose NWell is on VDD. The sizes come from the sizing study,
``python3 doc/sizing_study.py``, which searches a grid of sizes with every unit in circuit
at the three corners and four device crossings of signoff/idac6.toml and writes
doc/sizing_study.rst. That page holds every table; this note gives the choice and the
reasons.

.. list-table:: Chosen sizes
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Set by
   * - M1, source
     - 0.7
     - 3.0
     - least area for a unit sigma of 1.2 % at tt that leaves a feasible cell
   * - M2, cascode
     - 2.1
     - 0.3
     - L2 the shortest on the grid that gives 250 MOhm (five times the rout row) at every
       point; W2 three times W1, for the widest least margin
   * - unit switch
     - 4.0
     - 0.13
     - the widest least margin; it keeps X at 571 mV at ss, 1.08 V, -40 C
   * - VBC
     - 160 mV under VBP
     -
     - splits the headroom between M1 and M2 for the widest least margin

The sizes (santile/idac6/__init__.py), the schematic (xschem/idac6_unit.sch) and the rout
bench (benches/rout.sp) carry these values, and tests/test_sizing.py holds all three to the
study page.

How the study chooses
---------------------

Each M1 size on the grid is first screened at tt for its unit sigma. The unit sigma is

    sigma(I)/I = sqrt( (gm/ID x A_VT)^2 / WL + A_beta^2 / WL + (dW/W)^2 + (dL/L)^2 )

with the kit's mismatch parameters for sg13_lv_pmos, read from its mismatch library
(A_VT 2.2 mV um, A_beta 0.33 % um, dW 4 nm, dL 2 nm), and gm/ID of M1 from its operating
point in circuit. The least-area M1 that passes at each length, and every smaller one that
passes, is then judged with every completion of the grid (W2, L2, switch width and VBC
offset) at every point. A completion must keep M1 and M2 each 50 mV above their saturation
voltage, give at least 250 MOhm, keep W2 at least W1, and hold VBC above the saturation
voltage of the bias-branch sink at slow. That sink is assumed to be an sg13_lv_nmos of 2 by
1 um at 1 uA until the bias cell is drawn.

The three smallest M1 sizes that pass the sigma screen (0.5 by 3.5, 0.5 by 4 and 0.4 by
5 um) have no feasible completion. Their saturation voltage at slow leaves M2 under its
margin, or forces L2 so short that Rout falls under 250 MOhm at slow and at ss, 1.08 V,
-40 C. The next, 0.7 by 3.0 um (2.1 um2), has 33 feasible completions of 1792.

Output resistance is the resistance looking into the drain of M2 with R_S the output
resistance of M1, R_G = 0 and R_F open, from the table "Expressions for MOS Transistors"
in "Generalized Gain and Impedance Expressions for Single-Transistor Amplifiers"
(santile/analysis/expressions.py). The drain and source junctions to the well are added as
conductances at S and X. On the first cell (M1 1.2 by 2.5 um, M2 2.4 by 2.0 um) at ff,
1.08 V, 125 C, the drain junction of M2 carried a quarter of the output conductance, and the
expression of the channel alone read 1370 MOhm against 997 MOhm from .ac, and 1010 MOhm
with the junctions (an exploratory run of that cell, whose deck was not kept). That explains
the 37 % gap at the hot points that the first hand check left open.

Figures of the chosen cell
--------------------------

From doc/sizing_study.rst (the study's run at the commit named on that page):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Where
   * - unit sigma by hand, gm/ID of M1 6.30 /V
     - 1.139 %
     - tt
   * - least M1 margin
     - 76 mV
     - ff, 1.08 V, 125 C
   * - least M2 margin
     - 72 mV
     - slow
   * - VBC above the sink's saturation voltage
     - 79 mV
     - slow
   * - least Rout (expression and .ac)
     - 328 and 327 MOhm
     - ss, 1.08 V, -40 C

The expressions for Rout, the gain from VBC to the output and the gain from VBP to the
output agree with a direct ngspice .ac of the same circuit within 0.7 % at every point, and
tests/test_sizing.py holds them within 5 % in every CI run. The rout bench on the extracted
cell gives the same least figure, 327 MOhm at ss_cold, in ``signoff run
signoff/idac6.toml`` as ``bash .ci/run`` ran it on a clean clone of 203e3c9.

The unit sigma is compared once with a second simulation: 400 Monte Carlo samples of M1
alone at 1 uA and tt, with the kit's mismatch models and seed 11, give 1.07 % against
1.14 % by hand in the study's run named on doc/sizing_study.rst
(santile.analysis.sizing.monte_carlo_sigma, run by the study and by
tests/test_sizing.py, which holds the two within 15 %).

Minimum-length cascode
----------------------

With M2 at L = 0.13 um (the planted fault tests/faults/cascode_min_l.patch) the chosen cell
keeps 103 MOhm at ss, 1.08 V, -40 C and more elsewhere (.ac in the study's run, and the
fault's own run on the extracted cell in the CI run at 203e3c9), so the fault escapes the rout row,
as design review R1 foresaw. The study records two further attempts that meet every rule
(widest swing and most Rout), and the fault escapes both, with least figures of 79 and
165 MOhm. The fault stays on signoff/pending with these figures, and the cell is not
weakened to catch it.

What remains open
-----------------

- VBC is a testbench source 160 mV under VBP. The bias branch that replaces it must hold
  that offset at every corner within the margins above, and its sink must be no worse than
  the one assumed here.
- The margins are for the drain of the unit at the full-scale 315 mV. The static bench must
  show that INL holds where the switch leaves saturation.
- The study treats the crossings ss_rc_fast and ff_rc_slow as slow and fast, since they
  differ only in resistor and capacitor corners, which no device of the unit circuit uses.
