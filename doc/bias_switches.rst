IDAC6 bias and switch pairs
===========================

The bias sets VBC, the gate of every cascode M2, at IREF times R under VBP. The reference
unit in the array is diode-connected through its cascode (its drain on VBP), and IREF flows
from it through an rppd resistor to the IREF pin, which is VBC. The bias study
(doc/bias.rst) chose this resistor over the high-resistance poly and over a replica branch by
the least margins of M1 and M2. The six switch pairs steer each bit to OUTP or OUTN. Bit k is
2^k unit switches (4/0.13 um) a side, with their sources on the bit's strap X<k> and their
NWell on VDD.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Content
     - Size (um)
     - Area (um2)
   * - idac6_bias
     - rppd serpentine, 0.5 um wide, 16 legs of 18.2 um, in a ptap ring
     -
     - 312.54
   * - idac6_switches
     - 126 unit switches and 2 dummies in one row, ntap ring inside a ptap ring
     - 136.70 by 14.20
     - 1941.1

The areas are those of ``signoff run signoff/idac6.toml`` as ``bash .ci/run`` ran it on a clean
clone of commit bbf74da, where both cells passed drc, lvs and pex.

.. list-table:: Pins
   :header-rows: 1

   * - Cell
     - Pin
     - Use
   * - idac6_bias
     - VBP
     - the reference unit's drain and every M1 gate
   * - idac6_bias
     - VBC
     - the IREF pin and every M2 gate; the user's sink takes 1 uA here
   * - idac6_bias
     - VSS
     - substrate tie of the resistor (ptap ring)
   * - idac6_switches
     - X0 to X5
     - the bit straps of the array (Metal2, inside the rings)
   * - idac6_switches
     - GP0 to GP5, GN0 to GN5
     - switch gates; at VSS the switch is on (Metal2, inside the rings)
   * - idac6_switches
     - OUTP, OUTN
     - outputs
   * - idac6_switches
     - VDD, VSS
     - the ntap ring (and the NWell) and the ptap ring

Placement of the switches
-------------------------

The row holds a dummy, bit 0 as P N, bit 1 as P N N P, bits 2 to 5 as 2, 4, 8 and 16 repeats of
P N N P, and a dummy (P on OUTP, N on OUTN). The two sides of bits 1 to 5 share their centroid;
bit 0's sides lie one site (1.02 um) apart, because each side is one unit in one row. Each
bit's X track runs only over its own bit, so the wire on X stays short. The VDD track lies
between the X tracks and the outputs, so X couples to OUTP and OUTN alike.

Figures with the macro's own bias
---------------------------------

benches/bias.sp runs the extracted idac6_array, idac6_bias and idac6_switches at code 63 (every
bit to OUTP), OUTP and OUTN each into 5 kOhm and 1 pF, with 1 uA sunk from IREF. The margins
are read on a replica unit of kit devices whose gates follow the macro's VBP and VBC and whose
drain sits at the highest bit's X. From ``signoff run signoff/idac6.toml`` as ``bash .ci/run``
ran it on a clean clone of commit bbf74da:

==========  ==============  ==============  =================  ===================
Corner      M1 margin (mV)  M2 margin (mV)  Bias current (uA)  Bit 0 Rout (MOhm)
==========  ==============  ==============  =================  ===================
tt          75.2            256.1           0.00004            636.4
slow        87.7            61.3            0.075              417.0
fast        60.7            447.5           0.00004            586.0
ss_cold     89.0            89.9            0.0000006          340.7
ff_hot      59.7            197.6           0.094              511.5
ss_rc_fast  61.5            87.3            0.075              356.9
ff_rc_slow  86.7            421.8           0.00004            794.8
sf          73.9            286.2           0.00005            669.1
fs          75.7            224.0           0.00004            591.6
==========  ==============  ==============  =================  ===================

Over 40 mismatch samples at tt the least M1 margin is 71.5 mV and the least M2 margin 246.8 mV
(same run). The rows ask for 50 mV of margin, 4 uA of bias current at most and 50 MOhm. The
bias draws no current of its own, so its figure is the macro's leakage beyond the 63 unit
currents and IREF, largest hot. VBC sits 153.6 mV under VBP at tt in the bias study, against
155.4 mV from IREF times R by hand (doc/bias.rst).

Known weaknesses
----------------

- The resistor does not track the devices. The margins rest on the kit's rppd spread of about
  10 % and its low drift, and the least margins (59.7 mV for M1 at ff_hot, 61.3 mV for M2 at
  slow) are 10 to 11 mV over the rows.
- The IREF pin sits at VBC, 223 mV at slow (the bias bench's vbc_v in the same run), so the
  user's sink must work with that much room.
- The OUTP wiring is 143.6 fF and the OUTN wiring 120.4 fF, because OUTP runs beside the VDD
  track (from ``signoff extract``, an exploratory run of the cell).
- The X, GP and GN pins are on Metal2 inside the rings, so the macro reaches them from Metal3.
