.. Written by doc/buffer_attempts.py; change the script and run it again, not this page.

Buffer attempt bare_folding: Miller capacitor 9.5 um, resistor 60 um, no wiring capacitance on FL and FR
========================================================================================================

From ``python3 doc/buffer_attempts.py --workers 4`` at commit 753ac45, on the extracted buffer of the sign-off run's decks, with the Miller capacitor at 9.5 um square, the nulling resistor 60 um long and the wiring capacitance on FL and FR scaled by 0. The note is doc/buffer.rst.

==========  ===============  ================  ===============  =======================  =============  ==================  ===========
Corner      PM 0 / 63 (deg)  UGF 0 / 63 (MHz)  BW 0 / 63 (MHz)  Slew rise / fall (V/us)  Overshoot (%)  OUT - IN at 0 (mV)  Supply (uA)
==========  ===============  ================  ===============  =======================  =============  ==================  ===========
tt          73.2 / 70.8      13.10 / 47.02     18.70 / 93.47    11.56 / 11.89            0.0            +0.56               10.53
slow        79.7 / 82.3      8.09 / 30.08      10.32 / 31.14    9.15 / 9.47              0.0            +1.05               10.47
fast        65.3 / 59.0      19.31 / 63.32     30.62 / 119.09   13.91 / 13.95            1.5            +0.41               10.64
ss_cold     74.6 / 57.4      17.30 / 69.64     24.13 / 125.87   11.34 / 11.41            0.0            +0.43               10.24
ff_hot      76.7 / 71.9      9.19 / 31.41      13.67 / 45.83    11.49 / 11.23            0.0            +1.69               10.66
ss_rc_fast  73.9 / 71.8      9.41 / 30.63      13.66 / 44.41    11.29 / 11.16            0.0            +1.05               10.47
ff_rc_slow  75.0 / 55.4      17.31 / 74.82     23.96 / 133.87   11.73 / 12.29            0.0            +0.41               10.64
sf          73.3 / 70.6      12.93 / 46.77     18.48 / 92.64    11.65 / 11.61            0.0            +0.64               10.52
fs          73.2 / 71.0      13.24 / 47.37     18.87 / 94.50    11.50 / 12.14            0.0            +0.52               10.55
==========  ===============  ================  ===============  =======================  =============  ==================  ===========


