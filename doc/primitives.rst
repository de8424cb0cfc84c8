Matching primitives
===================

The matching primitives are drawn by santile/primitives.py from equal unit devices of the
kit's SG13_dev PCells. The placer (santile/place.py) decides which unit sits on which site,
and the router (santile/route.py) joins them. Each primitive is a function of its unit sizes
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
31dc743. Every cell passed drc, lvs and pex there. The sigma rows are 40 mismatch samples at tt
on the extracted cells. The nominal ratio and output resistance rows ran at all nine corners
of signoff/idac6.toml, and the pair's nominal offset at tt.

===================  ===========  =============  ==========  ================================  ==========================
Cell                 Size (um)    Area (um2)     Wiring fF   Figure                            Value
===================  ===========  =============  ==========  ================================  ==========================
current_mirror_1x4   47.87x10.40  497.85         45.8        ratio error, nominal              -0.94 % (slow) to +0.10 %
                                                             ratio sigma                       0.860 % (target 1 %)
cascoded_mirror_1x4  47.87x14.85  710.87         62.4        ratio error, nominal              -0.030 % to +0.038 %
                                                             ratio sigma                       0.999 % (target 1 %)
                                                             output resistance                 88.6 MOhm (slow) to 172.6
matched_pair_n       11.68x16.13  188.40         31.6        offset, nominal                   0 mV
                                                             offset sigma                      3.148 mV (target 3 mV)
===================  ===========  =============  ==========  ================================  ==========================

The pair's offset sigma of 3.148 mV misses its 3 mV target by 5 %. The hand figure is
2.981 mV and 200 Monte Carlo samples give 2.876 mV (doc/primitive_sizing.rst), so the gap lies
within the spread of a 40-sample estimate, whose relative standard error is about 11 %. The
row is a stretch row and stays printed as missed.

Output resistance of the cascoded mirror by corner (MOhm), same run:

=====  =====  =====  =======  ======  ==========  ==========  =====  =====
tt     slow   fast   ss_cold  ff_hot  ss_rc_fast  ff_rc_slow  sf     fs
=====  =====  =====  =======  ======  ==========  ==========  =====  =====
158.7  88.6   172.6  122.5    91.2    88.6        172.6       155.9  160.0
=====  =====  =====  =======  ======  ==========  ==========  =====  =====

Area
----

The guard rings and their clearances take most of the mirrors' area. The box that holds the rows and
channels (measured on the drawn cells at 31dc743) is 41.73 by 4.26 um in the mirror (36 % of
its area), 41.73 by 8.71 um in the cascoded mirror (51 %) and 9.06 by 13.51 um in the pair
(65 %). Each PMOS cell pays for two rings, the ntap ring with its 0.74 um clearance and NWell
overlap, and the ptap ring outside it. In the pair, the channels are 7.63 um of the 13.51 um
height, because the channel between the rows holds the source, both drains and VSS twice, once
for each row. The mirrors are long because the 5 um unit length sets a site pitch of 5.89 um
along the row, and in the cascoded mirror the short cascodes leave most of their row empty.

The active gate area is 17.5 um2 in the mirror, 20.65 um2 in the cascoded mirror and 6.9 um2
in the pair, against 497.85, 710.87 and 188.40 um2 of cell.

Placement figures
-----------------

doc/placement.rst gives each primitive's centroid offsets and its errors under a linear and a
quadratic gradient, and the check of the mirror's linear-gradient figure against ngspice.
Every pattern here cancels a linear gradient. A quadratic gradient of 1e-5 /um2 leaves the
mirror ratio 0.087 % off, because the single input unit sits at the centre and the outputs
around it.
