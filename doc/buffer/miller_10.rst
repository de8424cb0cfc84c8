.. Written by doc/buffer_attempts.py; change the script and run it again, not this page.

Buffer attempt miller_10: Miller capacitor 10 um, resistor 60 um
================================================================

From ``python3 doc/buffer_attempts.py --workers 4`` at commit 753ac45, on the extracted buffer of the sign-off run's decks, with the Miller capacitor at 10 um square, the nulling resistor 60 um long and the wiring capacitance on FL and FR scaled by 1. The note is doc/buffer.rst.

==========  ===============  ================  ===============  =======================  =============  ==================  ===========
Corner      PM 0 / 63 (deg)  UGF 0 / 63 (MHz)  BW 0 / 63 (MHz)  Slew rise / fall (V/us)  Overshoot (%)  OUT - IN at 0 (mV)  Supply (uA)
==========  ===============  ================  ===============  =======================  =============  ==================  ===========
tt          68.4 / 61.9      11.60 / 34.83     18.77 / 68.48    10.46 / 11.78            2.9            +0.56               10.53
slow        75.6 / 71.3      7.16 / 22.84      10.17 / 39.39    8.47 / 9.62              0.0            +1.05               10.47
fast        60.1 / 51.1      17.17 / 47.72     30.04 / 88.70    12.36 / 13.28            12.5           +0.41               10.64
ss_cold     69.3 / 56.7      15.22 / 46.62     24.74 / 87.52    10.12 / 10.88            5.4            +0.43               10.24
ff_hot      72.5 / 60.6      8.18 / 24.80      13.54 / 44.35    10.51 / 11.00            5.1            +1.69               10.66
ss_rc_fast  69.4 / 60.6      8.30 / 23.95      13.53 / 42.37    10.30 / 10.84            5.3            +1.05               10.47
ff_rc_slow  70.1 / 53.5      15.38 / 53.11     24.73 / 98.16    10.51 / 12.23            5.9            +0.41               10.64
sf          68.6 / 61.6      11.46 / 34.71     18.52 / 67.95    10.53 / 11.66            3.0            +0.64               10.52
fs          68.4 / 62.2      11.73 / 35.04     18.95 / 69.15    10.41 / 11.87            2.7            +0.52               10.55
==========  ===============  ================  ===============  =======================  =============  ==================  ===========


