Systematic DNL and INL of the IDAC6 array
=========================================

.. Written by doc/array_gradient.py; change the script and run it again, not this page.

The IDAC6 array holds the six binary-weighted bits B0 to B5 (1 to 32 unit cells) and the reference unit REF on 4 by 16 active sites, inside a ring of dummy sites. Every unit is M1 (sg13_lv_pmos 0.7/3 um, gate on VBP, source on VDD) over its cascode M2 (2.1/0.3 um, gate on VBC), whose drain is on the bit's bus. The placer fills the sites in common centroid (``place.common_centroid(idac6.WEIGHTS, 16, 4, dummies="ring")``). This page gives the DNL and INL that a threshold gradient across the array leaves, from the placer's first-order figure and from ngspice.

Pattern
-------

The drawn arrangement, top row first, with D for a dummy site. The site pitch is 3.89 um along x and 10 um along y, gate centre to gate centre of M1 in the drawn cell. tests/test_array_gradient.py draws the array under KLayout and compares both the pattern and the pitch with these.

::

    D D D D D D
    D B5 B5 B3 B4 D
    D B4 B5 B2 B5 D
    D B5 B3 B5 B4 D
    D B4 B1 B5 B5 D
    D B5 B5 B3 B4 D
    D B4 B2 B5 B5 D
    D B5 B3 B5 B4 D
    D B4 B0 B5 B5 D
    D B5 B5 REF B4 D
    D B4 B5 B3 B5 D
    D B5 B5 B2 B4 D
    D B4 B3 B5 B5 D
    D B5 B5 B1 B4 D
    D B4 B5 B3 B5 D
    D B5 B2 B5 B4 D
    D B4 B3 B5 B5 D
    D D D D D D

===  =====  ===============  ===============
Bit  Units  Centroid x (um)  Centroid y (um)
===  =====  ===============  ===============
B0   1      -1.945           +5.000
B1   2      +0.000           +0.000
B2   4      +0.000           +0.000
B3   8      +0.000           +0.000
B4   16     +0.000           +0.000
B5   32     +0.000           +0.000
REF  1      +1.945           -5.000
===  =====  ===============  ===============

B1 to B5 have even counts and fill point-symmetric pairs of sites, so their centroids lie on the array centre and a linear gradient leaves them no first-order error. B0 and REF hold one unit each. The 4 by 16 sites have no centre site, so the two single units share the pair next to the centre, half a pitch off along each axis (-1.945 um, +5.000 um for B0). Under a linear gradient B0 is therefore the only bit with an error, and its error sets the DNL and INL.

Transfer and linearity
----------------------

Bit b of n_b units with relative current error e_b gives the transfer I(code) = sum of n_b (1 + e_b) over the set bits, for codes 0 to 63. DNL and INL use the endpoint LSB, (I(63) - I(0)) / 63:

- DNL(code) = (I(code) - I(code - 1)) / LSB - 1, for codes 1 to 63.
- INL(code) = (I(code) - I(0)) / LSB - code.
- The worst DNL and INL are those of the largest magnitude. Values within 1e-12 LSB are taken as equal and the lower code is given. Because I(63 - c) = I(63) - I(c), INL(63 - c) = -INL(c), so the worst INL always has a twin of opposite sign at the complement code.

REF sets the bias of every unit, so its error scales every code alike. That is a gain error, which the endpoint line takes out, and REF does not enter DNL or INL. Its error is still listed below.

The placer's figure of a bit's error is first order: a unit's current falls by gm/ID times the rise of its threshold magnitude, so e_b = -gm/ID times the mean threshold rise over the bit's sites (santile/idac6/array_gradient.py).

Gradients
---------

Each gradient is a rise of |Vth| in V, with x and y in um from the array centre. The linear slope s is 0.1 mV/um. The bowl size k is set so that the rise at the farthest active site is about 2 mV.

=============  ==================  =================  =======================================
Gradient       |Vth| rise          Size               Largest rise over the active sites (mV)
=============  ==================  =================  =======================================
linear x       s x                 s = 0.1 mV/um      0.58
linear y       s y                 s = 0.1 mV/um      7.50
linear 45 deg  s (x + y) / sqrt 2  s = 0.1 mV/um      5.72
bowl           k (x² + y²)         k = 3.5e-07 V/um²  1.98
=============  ==================  =================  =======================================

Simulation
----------

ngspice gives the same figures from the array's schematic netlist (the idac6_array subcircuit that xschem writes), in one operating point:

- A reference of kit devices with mm_ok=0, M1 and M2 of the unit's sizes, takes 1 uA into the cascode's drain, which is also M1's gate (VBP). VBC is 160 mV under VBP. The run is at VDD 1.2 V, mos_tt and 27 C.
- The array is copied once without a gradient and once for each gradient and its reverse. In each copy every bit's drain and REF's are held at VBP by their own sources, so each unit copies the reference's operating point, and each bit's current is read in its own sense source.
- Each bit's M1 units are put on that bit's sites of the pattern (in any order, as only the bit's sum counts). Every M1 gate is moved to its own node, on a source of the gradient's threshold rise at its site above VBP. A raised PMOS gate lowers VSG, which is what a rise of |Vth| does.
- The copies take VBP through a buffer, so that their gate leakage does not load the reference.
- A bit's ngspice error is its current in the copy with the gradient over that in the copy without, less one. The half difference of the errors under a gradient and under its reverse is the odd part, the one the placer's first-order figure describes. The half sum is the even part, which that figure leaves out.
- The placer's figure uses gm/ID = 6.298 /V of a unit's M1 from the same operating point. Each unit copies the reference to -6.0 ppm without a gradient.

Results
-------

Worst DNL and INL in mLSB, each with its code:

=============  ===========  ===========  ============  ============
Gradient       DNL placer   DNL ngspice  INL placer    INL ngspice
=============  ===========  ===========  ============  ============
linear x       -1.244 at 2  -1.240 at 2  +1.206 at 1   +1.198 at 1
linear y       +3.199 at 2  +3.574 at 8  -3.099 at 1   -3.279 at 1
linear 45 deg  +1.382 at 2  +1.587 at 8  -1.339 at 1   -1.432 at 1
bowl           -9.417 at 8  -9.333 at 8  -8.452 at 12  -8.384 at 12
=============  ===========  ===========  ============  ============

Bit errors under linear x, in ppm:

===  =======  =======  ================  =================
Bit  Placer   ngspice  ngspice odd part  ngspice even part
===  =======  =======  ================  =================
B0   +1225.0  +1219.2  +1218.8           +0.3
B1   +0.0     +0.3     +0.0              +0.3
B2   +0.0     +0.3     +0.0              +0.3
B3   +0.0     +0.3     +0.0              +0.3
B4   +0.0     +3.1     +0.0              +3.1
B5   +0.0     +1.7     +0.0              +1.7
REF  -1225.0  -1218.5  -1218.8           +0.3
===  =======  =======  ================  =================

Bit errors under linear y, in ppm:

===  =======  =======  ================  =================
Bit  Placer   ngspice  ngspice odd part  ngspice even part
===  =======  =======  ================  =================
B0   -3149.1  -3131.0  -3133.2           +2.3
B1   +0.0     +186.0   +0.0              +186.0
B2   +0.0     +222.7   +0.0              +222.7
B3   +0.0     +231.9   +0.0              +231.9
B4   +0.0     +195.1   +0.0              +195.1
B5   +0.0     +195.1   +0.0              +195.1
REF  +3149.1  +3135.5  +3133.2           +2.3
===  =======  =======  ================  =================

Bit errors under linear 45 deg, in ppm:

===  =======  =======  ================  =================
Bit  Placer   ngspice  ngspice odd part  ngspice even part
===  =======  =======  ================  =================
B0   -1360.6  -1353.3  -1353.7           +0.4
B1   +0.0     +85.1    +0.0              +85.1
B2   +0.0     +115.1   +0.0              +115.1
B3   +0.0     +117.9   +0.0              +117.9
B4   +0.0     +101.8   +0.0              +101.8
B5   +0.0     +96.8    +0.0              +96.8
REF  +1360.6  +1354.1  +1353.7           +0.4
===  =======  =======  ================  =================

Bit errors under bowl, in ppm:

===  =======  =======  ================  =================
Bit  Placer   ngspice  ngspice odd part  ngspice even part
===  =======  =======  ================  =================
B0   -63.4    -63.1    -63.1             +0.0
B1   -4472.3  -4445.0  -4449.7           +4.6
B2   -5354.0  -5316.7  -5327.0           +10.3
B3   -5574.5  -5534.4  -5546.3           +11.9
B4   -4759.4  -4726.1  -4735.4           +9.3
B5   -4726.1  -4693.0  -4702.2           +9.2
REF  -63.4    -63.1    -63.1             +0.0
===  =======  =======  ================  =================

Agreement
---------

The odd part of every bit lies under the placer's figure by 0.51 %. That is the cascode's share: a rise of the unit current lifts M1's drain by I / (gm + gmb + gds) of M2, so the unit's transconductance is gm1 / (1 + gds1 / (gm2 + gmb2 + gds2)), and gds1 / (gm2 + gmb2 + gds2) = 0.0051 at this operating point.

The even part is second order in the gradient. A unit's current is convex in its threshold, so the even part raises every bit whose units spread far from the centre. Under the linear gradient along y, whose rise reaches 7.5 mV at the ends of the array, B1 to B5 gain 186 to 232 ppm. The bits' even parts differ, and that moves the worst DNL:

=============  =================================================  ========
Gradient       ngspice worst DNL over the placer's, less one (%)  Code
=============  =================================================  ========
linear x       -0.4                                               same
linear y       +11.7                                              8, not 2
linear 45 deg  +14.8                                              8, not 2
bowl           -0.9                                               same
=============  =================================================  ========

Under the bowl every bit's error follows the mean squared distance of its units from the centre. B3's units lie farthest out on average, so its current falls most and the worst DNL is at code 8, where B3 turns on.

tests/test_array_gradient.py runs the same comparison and holds it to these limits:

- A bit's ngspice error may differ from the placer's by at most 15 % of the placer's largest bit error.
- The placer's worst DNL over ngspice's, and the same for INL, must lie between 0.8 and 1.25.
- The odd part may differ from the placer's figure by at most 2 % of the placer's largest, bit by bit and at every code of DNL and INL.

The first two limits leave room for the even part. A factor of 2 in the placer's figure gives a ratio of 0.5 or 2 and a swapped sign a negative one, which the ratio limits reject. The odd part is held closely, because only the cascode's share stands between it and the placer's figure. The test also scales the placer's figure by 2, by one half and by -1 and requires every gradient to miss.

The measured figures, each spread in % of the placer's largest:

=============  ==========  =========  =========  ==============  ===============  ======
Gradient       Bit spread  DNL ratio  INL ratio  Odd part, bits  Odd part, codes  Misses
=============  ==========  =========  =========  ==============  ===============  ======
linear x       0.5         1.004      1.006      0.50            0.50             none
linear y       7.4         0.895      0.945      0.50            0.50             none
linear 45 deg  8.7         0.871      0.935      0.50            0.50             none
bowl           0.7         1.009      1.008      0.51            0.51             none
=============  ==========  =========  =========  ==============  ===============  ======

What was not run
----------------

The run is at the typical corner only and without mismatch. It takes the schematic netlist, not one extracted from the layout, and holds the drains at VBP without the unit switches or the output load. The gradients act on the threshold only, not on the current factor.

Every figure on this page comes from one run of ``python3 doc/array_gradient.py`` on commit 525a20f, after ``make netlist``.
