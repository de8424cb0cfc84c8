IDAC6 unit cell: sizes from a hand calculation
==============================================

The unit cell is a PMOS source device M1 (gate on VBP) under a PMOS cascode M2 (gate on
VBC), both with their bulk on VDD, carrying one LSB of 1 uA. The sizes below come from a
hand calculation backed by single operating points of the kit's models. The sizing study
in code, which searches the sizes at every corner and crossing, is not built yet and will
replace this note.

.. list-table:: Chosen sizes
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Reason
   * - M1
     - 1.2
     - 2.5
     - unit sigma 1.17 % at 3.0 um2, with M1 and M2 each 50 mV or more above saturation
   * - M2
     - 2.4
     - 2.0
     - at least 250 MOhm at every corner and crossing, W2 at least W1, and a lower
       saturation voltage than W2 = W1 would give

Unit sigma
----------

The relative mismatch of a unit current is taken as

    sigma(I)/I = sqrt( (gm/ID x sigma_VT)^2 + sigma_beta^2 + (sigma_W/W)^2 + (sigma_L/L)^2 )

with the kit's mismatch parameters for sg13_lv_pmos: sigma_VT = 2.2 mV um / sqrt(WL),
sigma_beta = 0.33 % um / sqrt(WL), and absolute width and length deviations of 4 nm and
2 nm. The gm/ID of M1 at 1 uA comes from an ngspice DC sweep at tt with the drain at 0.6 V
(doc/handcalc/gm_over_id.sp). For M1 at 1.2 by 2.5 um:

.. list-table::
   :header-rows: 1

   * - Term
     - Value
   * - gm/ID
     - 8.68 /V
   * - gm/ID x sigma_VT
     - 8.68 x 2.2 mV / sqrt(3.0) = 1.10 %
   * - sigma_beta
     - 0.33 % / sqrt(3.0) = 0.19 %
   * - sigma_W / W
     - 4 nm / 1.2 um = 0.33 %
   * - sigma_L / L
     - 2 nm / 2.5 um = 0.08 %
   * - sigma(I)/I
     - 1.17 %

The same sweep gives, for sizes at or under 1.2 %, 1.15 % at 0.7 by 3.0 um (2.1 um2),
1.11 % at 0.8 by 3.0 um (2.4 um2) and 1.04 % at 1.0 by 3.0 um (3.0 um2). These smaller or
equal areas are long devices in strong inversion (gm/ID of 6.4 to 7.4 /V). Their saturation
voltage reaches 0.28 V at the slow corner, and with a 1.0 by 3.0 um M1 and a 2.0 by 1.5 um
M2 the cascode kept only 12 mV above saturation at slow and 1 mV at ss, 1.08 V, -40 C.
That came from an exploratory run of the set-up below with VBC 0.30 V under VBP, whose
script was not kept. Of the five M1 sizes tried that way, 1.2 by 2.5 um is the least
area that kept both margins.

A second simulation checks the hand figure: 400 Monte Carlo samples of M1 alone at
1 uA, tt, drain at 0.6 V, with the kit's mismatch models and seed 11
(doc/handcalc/unit_sigma.sp), give a sigma of 1.11 % against 1.17 % by hand.

Cascode length and width
------------------------

L2 is set by the rule that the cell gives at least 250 MOhm, five times the output
resistance row, at every corner and crossing. W2 is twice W1, which lowers the cascode's
saturation voltage where the headroom is least (ss, 1.08 V, -40 C).

The check runs the cell in circuit: a diode-connected reference unit carrying 1 uA sets
VBP, VBC sits 0.28 V below VBP, and a 2 by 0.13 um unit switch with its gate at VSS, its
NWell on VDD and its drain at the full-scale 315 mV sets node X.
``bash doc/handcalc/run.sh`` runs doc/handcalc/unit_op.sp at each point, each in its own
folder under build/handcalc. The hand Rout is ro1 + ro2 + (gm2 + gmb2) ro2 ro1 from the
operating point, the resistance looking into the drain of M2 with R_S = ro1. The last
column is the rout bench on the extracted cell (``signoff run signoff/idac6.toml``, spec
values of this commit).

.. list-table:: Seven-point check
   :header-rows: 1

   * - Point
     - X (mV)
     - M1 margin (mV)
     - M2 margin (mV)
     - gm/ID of M1 (/V)
     - Hand Rout (MOhm)
     - Bench Rout (MOhm)
   * - tt, 1.2 V, 27 C
     - 503
     - 101
     - 226
     - 8.60
     - 1603
     - 1598
   * - ss, 1.08 V, 125 C (slow)
     - 483
     - 67
     - 75
     - 7.08
     - 629
     - 552
   * - ff, 1.32 V, -40 C (fast)
     - 504
     - 124
     - 382
     - 9.99
     - 2166
     - 2149
   * - ss, 1.08 V, -40 C
     - 591
     - 123
     - 51
     - 9.89
     - 486
     - 486
   * - ff, 1.08 V, 125 C
     - 373
     - 69
     - 193
     - 7.29
     - 1370
     - 1003
   * - sf, 1.2 V, 27 C
     - 475
     - 101
     - 256
     - 8.65
     - 1760
     - 1750
   * - fs, 1.2 V, 27 C
     - 534
     - 101
     - 194
     - 8.56
     - 1429
     - 1427

The least figure is 486 MOhm at ss, 1.08 V, -40 C, so the rule holds with twice its
margin. At the two hot points the hand figure lies 14 % (slow) and 37 % (ff, 1.08 V,
125 C) above the bench. The expression holds only the channel, and at 125 C the drain
junctions add a conductance at X that the .ac includes. This has not been checked further,
and the sizing study must account for it before it compares the expressions with .ac.

The least margin is the cascode's 51 mV at ss, 1.08 V, -40 C, where X is highest, and
M1's 67 mV at slow. The VBC offset of 0.28 V splits the headroom between the two, and the
bias branch that replaces this testbench source must hold a similar split.

Minimum-length cascode
----------------------

With M2 at L = 0.13 um (the planted fault tests/faults/cascode_min_l.patch) the same bench
gives 319 MOhm at tt, 264 at slow, 288 at fast, 184 at ss, 1.08 V, -40 C, 365 at ff,
1.08 V, 125 C, 335 at sf and 297 at fs (``signoff run signoff/idac6.toml``, the fault's
own run under build/signoff/idac6/faults/cascode_min_l, and ``signoff sim`` of the rout
bench on a patched copy for the corner list). Every figure is above the 50 MOhm row, so
the fault escapes, as the design review of the plan foresaw in R1. It stays on the
pending list with these figures.
