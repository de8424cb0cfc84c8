Placement of the matched primitives
===================================

.. Written by doc/placement.py; change the script and run it again, not this page.

The matched primitives are built from equal unit devices, and the placer (santile/layout/place.py) decides which unit goes on which site of a regular grid. Two arrangements are used:

- An interdigitated row is a palindrome, so the centroid of every device lies on the row centre. Within each half the units are spread evenly, and the half is itself mirrored where its counts allow (ABBAABBA). A dummy closes each end of the row.
- A common-centroid array fills point-symmetric pairs of sites, so a device with an even count has its centroid exactly on the array centre. Each device's pairs are spread over the distances from the centre in proportion to its count. Dummies are placed at the row ends or as a ring around the array.

A linear gradient across a mirrored arrangement cancels exactly. A quadratic gradient does not, and the placer reports what is left.

Patterns
--------

===================  ====================================================================  =================
Primitive            Placer call                                                           Rows (top first)
===================  ====================================================================  =================
current_mirror_1x4   interdigitate({"A": 1, "B": 4})                                       D B B A B B D
cascoded_mirror_1x4  the same, once for the source row and once for the cascode row        D B B A B B D
matched_pair_n       common_centroid({"A": 2, "B": 2}, rows=2, columns=2, dummies="ends")  D A B D / D B A D
===================  ====================================================================  =================

In both mirrors A is the diode-connected input unit and B the four output units. The matched pair is a cross-coupled quad with a dummy at each end of both rows.

Gradient figures
----------------

Each table below is the placer's report for a linear gradient of 0.001 /um (along x and along y) and a quadratic gradient of 1e-05 /um2 about the array centre. An error is the mean of the gradient over a device's sites, in the gradient's own unit, so it is the relative error of that device's total. The pitches are those of the drawn cells, gate centre to gate centre: 6.89 um along the mirror rows, and 1.39 by 9.77 um in the pair, whose rows lie far apart because the channel between them holds both rows' source and drain tracks.

1:4 mirror, and each row of the cascoded mirror:

::

    linear gradient 0.001 /um, quadratic 1e-05 /um2, pitch 6.89 x 1 um
    device  sites  dx (um)  dy (um)  linear x  linear y   quadratic
         B      4   +0.000   +0.000         0         0  +1.187e-03
         A      1   +0.000   +0.000         0         0           0

NMOS matched pair:

::

    linear gradient 0.001 /um, quadratic 1e-05 /um2, pitch 1.39 x 9.77 um
    device  sites  dx (um)  dy (um)  linear x  linear y   quadratic
         A      2   +0.000   +0.000         0         0  +2.435e-04
         B      2   +0.000   +0.000         0         0  +2.435e-04

Both linear gradients leave no error in any of the three. Under the quadratic gradient the mirror's ratio is off by 0.1187 % (the error of B less that of A), because the single input unit sits at the centre and the outputs around it. B B A B B is the only palindrome of one A and four B. The four units of the pair lie at the same distance from the centre, so the quadratic gradient shifts A and B alike.

Gradient check
--------------

We computed the mirror's ratio error under a linear threshold gradient a second way, with ngspice, to catch a wrong sign or factor in the placer's figure:

- Every unit is its own sg13_lv_pmos of 0.8/6 um (m=1). A takes 1 uA, the outputs are held at 0.6 V, and the run is at VDD 1.2 V, mos_tt and 27 C.
- Each unit's gate has its own offset source of slope times x, with x the unit's position from the array centre. A raised PMOS gate lowers VSG, so a positive offset acts as a rise of that unit's threshold magnitude.
- The ngspice figure is Iout/(4 Iin) of the copy with offsets over that of a copy without, less one, from one op. The copy without offsets is off by -0.2330 % of its own, because A runs at VDS = VGS.
- The placer's figure is the error of B less that of A under a linear gradient of -gm/ID times the slope, with gm/ID = 4.813 /V of A from the operating point of the same circuit.

The slope of 0.14 mV/um gives about 1 % on the pattern with the input at an end (D A B B B B D), which does not cancel the gradient. The reversed slope must flip the sign in both calculations.

===============  =============  =============  ==========  ===========  =======================
Pattern          Rows           Slope (mV/um)  Placer (%)  ngspice (%)  Placer over ngspice (%)
===============  =============  =============  ==========  ===========  =======================
interdigitated   D B B A B B D  +0.14          +0.0000     +0.0013
interdigitated   D B B A B B D  -0.14          +0.0000     +0.0013
input at an end  D A B B B B D  +0.14          -1.1606     -1.1535      +0.62
input at an end  D A B B B B D  -0.14          +1.1606     +1.1612      -0.05
===============  =============  =============  ==========  ===========  =======================

The interdigitated pattern cancels the gradient to first order. What ngspice leaves (+0.0013 %) keeps its sign when the slope is reversed, so it is of second order in the offsets, which the placer's linear figure does not hold. tests/test_gradient.py runs the same comparison and holds the placer within 10 % of ngspice on the pattern with the input at an end, and the interdigitated figures under a tenth of that case.

Every figure on this page comes from one run of ``python3 doc/placement.py`` on commit 41249d2.
