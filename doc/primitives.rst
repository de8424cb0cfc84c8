Matching primitives
===================

The matching primitives are drawn by santile/layout/primitives.py from equal unit devices of the
kit's SG13_dev PCells. The placer (santile/layout/place.py) decides which unit sits on which site,
and the router (santile/layout/route.py) joins them. Each primitive is a function of its unit sizes
that returns a cell with labelled pins, and each has an xschem schematic and symbol drawn apart
from the layout code. The signed-off instances are cells of the idac6 sign-off library.

Cells
-----

===================  ========================  ================================================  ===========
Cell                 Pins (schematic order)    Devices                                           Unit (um)
===================  ========================  ================================================  ===========
current_mirror_1x4   VDD VSS IN OUT            A (input, diode) and B1 to B4 (output), 2 dummies  pmos 0.8/6
cascoded_mirror_1x4  VDD VSS VBC IN OUT        the same, each unit over its own cascode on VBC,  pmos 0.8/6,
                                               4 dummies                                         pmos 2.1/0.3
matched_pair_n       VSS S GA GB DA DB         A1, A2 on GA and DA, B1, B2 on GB and DB,         nmos 5.2/0.5
                                               sources on S, 4 dummies
===================  ========================  ================================================  ===========

The unit sizes are the least gate area whose hand sigma keeps the 40-sample sigma row under
its limit (1 % of the mirror ratio, 3 mV of pair offset) by two standard errors of the
estimate, from doc/primitive_sizing.rst. In the cascoded mirror, VBC must sit 120 mV under IN,
which keeps every device at least 54 mV above saturation at every corner with the output at
0.4 V (same page). With the output at 0.6 V no VBC offset keeps the output stack
saturated at 1.08 V and 125 C, so the output must stay at about 0.45 V or lower at low supply.

How the cells are drawn
-----------------------

- Units are single-finger devices standing upright, gate along y, in rows. The gates face one
  side of a row and the sources and drains the other, so no Metal1 crosses inside a row.
- Between and around the rows, Metal2 channels hold one track a net. A channel between two
  rows has an upper group of tracks for the row above and a lower group for the row below,
  which never interleave, so a net used by both rows gets a track in each group.
- Each terminal reaches its track by a Metal1 stub and a Via1. A net on more than one track is
  joined by a Metal3 strap at the right edge. The supply tracks run out to the inner guard ring
  and drop onto it.
- The mirrors use the interdigitated row D B B A B B D. In the cascoded mirror each cascode
  stands mirrored under its source device, so the source device's drain and the cascode's
  source meet in one straight Metal1 line. The pair is the cross-coupled quad D A B D over
  D B A D.
- The PMOS cells sit in an ntap ring on VDD inside a ptap ring on VSS, the NMOS pair in a ptap
  ring on VSS. Dummies have every terminal on the ring's supply.
- Widths and spaces are read from the kit. Every stub, track and strap is 0.29 um wide (a
  0.19 um cut with its 0.05 um endcap on every side), under the 0.3 um and 0.39 um widths at
  which the kit's wide-line spacing rules begin.

Figures
-------

From ``signoff run signoff/idac6.toml`` as ``bash .ci/run`` ran it on a clean clone of commit
8f299d5. Every cell passed drc, lvs and pex there. The sigma rows are 40 mismatch samples at tt
on the extracted cells. The nominal ratio and output resistance rows ran at all nine corners
of signoff/idac6.toml, and the pair's nominal offset at tt.

===================  ===========  =============  ==========  ================================  ==========================
Cell                 Size (um)    Area (um2)     Wiring fF   Figure                            Value
===================  ===========  =============  ==========  ================================  ==========================
current_mirror_1x4   54.87x10.00  548.70         43.4        ratio error, nominal              -0.98 % (slow) to +0.07 %
                                                             ratio sigma                       0.719 % (limit 1 %)
cascoded_mirror_1x4  54.87x13.95  765.44         51.5        ratio error, nominal              -0.041 % to +0.027 %
                                                             ratio sigma                       0.725 % (limit 1 %)
                                                             output resistance                 86.0 MOhm (slow) to 185.4
matched_pair_n       10.68x20.93  223.53         29.6        offset, nominal                   0 mV
                                                             offset sigma                      2.112 mV (limit 3 mV)
===================  ===========  =============  ==========  ================================  ==========================

The plain mirror's nominal ratio error reaches -0.98 % at slow (1.08 V, 125 C), close to its
1 % row. It comes from channel-length modulation: at 1.08 V the output, held at 0.6 V, has
only 0.48 V of drain voltage, well under the diode input's. The cascoded mirror removes it.

Output resistance of the cascoded mirror by corner (MOhm), same run:

=====  =====  =====  =======  ======  ==========  ==========  =====  =====
tt     slow   fast   ss_cold  ff_hot  ss_rc_fast  ff_rc_slow  sf     fs
=====  =====  =====  =======  ======  ==========  ==========  =====  =====
165.9  86.0   185.4  128.7    89.9    86.0        185.4       163.6  167.0
=====  =====  =====  =======  ======  ==========  ==========  =====  =====

Area
----

The guard rings and their clearances take most of the mirrors' area. The box that holds the
rows and channels (measured on the drawn cells at 8f299d5) is 48.73 by 3.86 um in the mirror
(34 % of its area), 48.73 by 7.81 um in the cascoded mirror (50 %) and 8.06 by 18.31 um in the
pair (66 %). Each PMOS cell pays for two rings, the ntap ring with its 0.74 um clearance and
NWell overlap, and the ptap ring outside it. In the pair, the channels are 6.63 um of the
18.31 um height, because the channel between the rows holds the source, both drains and VSS
twice, once for each row. The mirrors are long because the 6 um unit length sets a site pitch
of 6.89 um along the row, and in the cascoded mirror the short cascodes leave most of their
row empty.

The active gate area is 24.0 um2 in the mirror, 27.15 um2 in the cascoded mirror and 10.4 um2
in the pair, against 548.70, 765.44 and 223.53 um2 of cell.

Own rule checks
---------------

santile/rules/latchup.py and santile/rules/wide_space.py measure two groups of the kit's rules
on every built cell, in ``make rules``, which CI runs before the sign-off. The latch-up figure
is the farthest point of each P+ Activ shape in NWell from a tie in the same NWell (LU.a) and
of each N+ Activ shape outside NWell from a substrate tie (LU.b). The kit's deck flags a shape
only when no part of it lies within 20 um, so the own figure is the stricter one. The spacing
figure is the least space, less the rule's value, between a line and a facing line wider than
the rule's width over a run above its limit. These are M1.e and M1.f, M2.e to M5.f and TM2.bR,
the last with its values taken from the kit's rule deck, because the technology parameters do
not hold it.

From ``make rules`` as ``bash .ci/run`` ran it on a clean clone of commit 1c6acca:

===================  ====================  ====================  ==================  ========================
Cell                 LU.a worst (um)       LU.b worst (um)       M1.e least margin   Other spacing rules
===================  ====================  ====================  ==================  ========================
idac6_unit           2.610                 nothing to judge      0.520 um            nothing to judge
idac6_array          14.160                nothing to judge      0.520 um            nothing to judge
current_mirror_1x4   2.670                 nothing to judge      0.520 um            nothing to judge
cascoded_mirror_1x4  4.010                 nothing to judge      0.520 um            nothing to judge
matched_pair_n       nothing to judge      4.460                 0.285 um            nothing to judge
guard_ring_ptap      nothing to judge      nothing to judge      over 2 um           nothing to judge
guard_ring_ntap      nothing to judge      nothing to judge      over 2 um           nothing to judge
===================  ====================  ====================  ==================  ========================

The bias and the switch pairs, from ``make rules`` as ``bash .ci/run`` ran it on a clean clone of
commit bbf74da:

===================  ====================  ====================  ==================  ========================
Cell                 LU.a worst (um)       LU.b worst (um)       M1.e least margin   Other spacing rules
===================  ====================  ====================  ==================  ========================
idac6_bias           nothing to judge      nothing to judge      over 2 um           nothing to judge
idac6_switches       4.770                 nothing to judge      0.520 um            nothing to judge
===================  ====================  ====================  ==================  ========================

The limit is 20 um for both latch-up rules. Each LU figure has nothing to judge where a cell
holds no shape of that kind (no N+ Activ outside NWell in the PMOS cells, no P+ Activ in NWell
in the pair and the rings). Each spacing rule other than M1.e has nothing to judge because the
router draws every line 0.29 um wide, under the 0.39 um of Mn.e, and no cell uses Metal4 or
above. The M1.e pairs are the Metal1 of the two guard rings, 0.74 um apart in the PMOS cells.
In the pair they are the ring and a 0.72 um wide Metal1 piece at the end of the rows inside it, 0.505 um apart. The
array's LU.a figure is half the 28.32 um inside of its ntap ring, which is the figure that
unit_array's own size check works from.

The kit's deck builds the wide part of a layer as the layer opened by half the width, then
checks the separation between the layer and that part. A line's outline lies on its own wide
part's outline, and KLayout takes those edges as a shield, so the deck does not see two wide
lines that face each other, or a notch. The kit's deck (its metal1, metaln and topmetal2
tables, KLayout 0.30.8) was run once on the drawn cases of tests/cases/wide_space_cases.py,
outside CI and from a script that was not kept. It passed a Metal1 notch at 0.20 um, two wide
Metal1 lines 0.20 um apart and a Metal2 notch at 0.23 um, and agreed with the own check on the
other 79 cases. tests/test_wide_space.py holds the own check failing those three. On the cells
above the two agree, and the kit's deck finds no violation in signoff's drc.

Placement figures
-----------------

doc/placement.rst gives each primitive's centroid offsets and its errors under a linear and a
quadratic gradient, and the check of the mirror's linear-gradient figure against ngspice.
Every pattern here cancels a linear gradient. A quadratic gradient of 1e-5 /um2 leaves the
mirror ratio 0.119 % off, because the single input unit sits at the centre and the outputs
around it.
