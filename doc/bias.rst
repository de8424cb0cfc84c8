IDAC6 bias study
================

.. Written by doc/bias_study.py; change the script and run it again, not this page.

Every figure on this page comes from one run of ``python3 doc/bias_study.py --workers 6`` at commit 0d383c0, which took 20 s, unless another run is named beside it. Operating points are ngspice runs of the kit's models, one thread each. Each candidate is simulated with the reference unit (M1 on VBP, M2 on VBC, drain on VBP, 1 uA sunk) and one unit whose switch carries its current into a drain held at the full-scale 0.315 V, so node X is simulated. The margin of M1 or M2 is its source-drain voltage less its saturation voltage (vds - vdss of the operating point), and each must be 50 mV or more at every corner and crossing of signoff/idac6.toml and in each of 40 mismatch samples.

Candidates
----------

- A kit poly resistor from the reference cascode's drain (VBP) to the IREF pin, so VBC is the IREF pin, IREF times R under VBP. It draws nothing beyond IREF. Both the high-resistance poly (rhigh) and the low-resistance poly (rppd) are judged, 0.5 um wide, at every length of the search.
- A replica branch: a copy of M1 on VBP into an NMOS diode (2/1 um), whose mirror sinks one or two copies through a diode-connected PMOS, whose gate is VBC. The copy has no cascode, so a VBC stuck at VDD turns off the reference cascode, the IREF sink pulls VBP low and the copy then pulls VBC down without leakage. It draws the copy and the mirrored current beyond IREF.

The search takes rhigh at 40 to 80 um, rppd at 250 to 350 um, and 160 replica sizes (diode widths 0.15 to 2 um, lengths 0.3 to 4 um, one or two mirrored copies). The best of each family has the widest least margin over all corners.

Results
-------

Least margins (mV) over the corners, and the least of 40 mismatch samples at tt (seed 13, every kit device and resistor with the kit's mismatch), the largest bias current beyond IREF over the corners, and the area of the devices' bodies:

=============  ========================================  ============  ============  ==================  =================  =================
Candidate      Size                                      M1 margin     M2 margin     40 samples M1 / M2  Bias current (uA)  Device area (um2)
=============  ========================================  ============  ============  ==================  =================  =================
rhigh          rhigh 0.5 by 52.0 um                      26 (ff_hot)   24 (ss_cold)  84 / 233            0.00               26.0
rppd           rppd 0.5 by 302.0 um                      60 (ff_hot)   61 (slow)     71 / 245            0.00               151.0
replica        replica, diode 0.2/1 um at 2 uA           51 (ss_cold)  49 (slow)     62 / 220            3.64               8.3
rppd as drawn  rppd 0.5 by 302.1 um, 16 legs of 18.2 um  60 (ff_hot)   61 (slow)     70 / 250            0.00               151.1
=============  ========================================  ============  ============  ==================  =================  =================

Margins and VBP - VBC (mV) at every corner, for the best of each family:

==========  ========  ========  ============  =======  =======  ===========  ==========  ==========  ==============
Corners     rhigh M1  rhigh M2  rhigh offset  rppd M1  rppd M2  rppd offset  replica M1  replica M2  replica offset
==========  ========  ========  ============  =======  =======  ===========  ==========  ==========  ==============
tt          88        243       169           75       256      153          92          240         173
slow        84        65        168           88       61       172          100         49          187
fast        70        439       147           61       447      137          83          425         164
ss_cold     155       24        245           89       90       167          51          127         123
ff_hot      26        231       101           60       198      141          110         147         201
ss_rc_fast  28        121       101           61       87       141          100         49          187
ff_rc_slow  154       355       245           87       422      167          83          425         164
sf          87        273       169           74       286      153          85          275         166
fs          89        211       169           76       224      153          96          204         177
==========  ========  ========  ============  =======  =======  ===========  ==========  ==========  ==============

Choice
------

The bias is the rppd resistor, drawn as the kit's serpentine PCell of 16 legs of 18.2 um, 0.5 um wide (rppd 0.5 by 302.1 um, 16 legs of 18.2 um). It has the widest least margin of the three families and draws nothing beyond IREF, so it fits the 4 uA budget with all of it to spare. Its spread (234 to 286 Ohm/sq over the kit's resistor corners) and its drift of +170 ppm/K move IREF times R from 137 to 172 mV over the corners, which the margins absorb. The replica tracks the devices, but its offset grows with temperature, so M1 runs short cold and M2 short hot, and it draws up to 3.64 uA. The rhigh resistor spreads and drifts too much, as design review R9 found. The drawn cell, with its ptap ring, is 312.54 um2 (``signoff run signoff/idac6.toml --only drc,lvs,pex`` at c53ef9d).

Design review R9 on this kit
----------------------------

rhigh of 0.5 by 49 um gives about 160 mV at tt. VBP - VBC and the margins (mV):

==========  =========  =========  =========
Corners     VBP - VBC  M1 margin  M2 margin
==========  =========  =========  =========
tt          159        80         251
slow        158        76         73
fast        139        62         446
ss_cold     231        143        36
ff_hot      95         21         235
ss_rc_fast  95         23         125
ff_rc_slow  231        141        367
sf          159        79         281
fs          159        80         219
==========  =========  =========  =========

Hand calculation of VBC
-----------------------

IREF times R, with R from the kit's sheet resistance of 260 Ohm/sq at tt over the model's effective length and width, and its end resistance of 35 Ohm um at each end, gives 155.4 mV. The simulated VBP - VBC at tt is 153.6 mV (-1.2 %).

Margin against the knee of the output current
----------------------------------------------

A second unit on the same VBP has its own VBC swept upward from the bias in steps of 0.5 mV. The knee is where its output current has fallen 2 % under its value at the bias, and the room to the knee is how far M1's source-drain voltage has then fallen. The margin says M1 reaches its saturation voltage after a fall of the margin. At tt the two agree within 10 mV (tests/test_bias_study.py holds this). At some other corners they differ by more than 10 mV, which the table shows. Figures in mV, for the chosen resistor:

==========  =========  ================  ==========
Corners     M1 margin  Room to the knee  Difference
==========  =========  ================  ==========
tt          75.2       77.1              +1.9
slow        87.7       94.4              +6.7
fast        60.7       60.4              -0.3
ss_cold     89.0       81.9              -7.2
ff_hot      59.7       72.9              +13.2
ss_rc_fast  61.5       75.2              +13.7
ff_rc_slow  86.7       79.2              -7.5
sf          73.9       76.0              +2.0
fs          75.7       77.7              +2.0
==========  =========  ================  ==========
