.. Written by doc/buffer_attempts.py; change the script and run it again, not this page.

Buffer attempt as_built: as built
=================================

From ``python3 doc/buffer_attempts.py --workers 4`` at commit 753ac45, on the extracted buffer of the sign-off run's decks, with the Miller capacitor at 11.25 um square, the nulling resistor 50 um long and the wiring capacitance on FL and FR scaled by 1. The note is doc/buffer.rst.

==========  ===============  ================  ===============  =======================  =============  ==================  ===========
Corner      PM 0 / 63 (deg)  UGF 0 / 63 (MHz)  BW 0 / 63 (MHz)  Slew rise / fall (V/us)  Overshoot (%)  OUT - IN at 0 (mV)  Supply (uA)
==========  ===============  ================  ===============  =======================  =============  ==================  ===========
tt          71.9 / 71.2      9.58 / 27.82      14.45 / 48.13    8.55 / 9.90              0.0            +0.56               10.53
slow        78.0 / 77.9      5.88 / 18.18      7.90 / 23.76     6.87 / 7.86              0.0            +1.05               10.47
fast        64.9 / 62.2      14.31 / 38.84     24.06 / 74.07    10.20 / 11.42            3.2            +0.41               10.64
ss_cold     73.3 / 70.2      12.44 / 37.33     18.24 / 74.81    8.27 / 9.04              0.0            +0.43               10.24
ff_hot      75.6 / 67.3      6.80 / 20.39      10.63 / 32.86    8.59 / 9.22              0.6            +1.69               10.66
ss_rc_fast  72.5 / 67.2      6.94 / 19.76      10.60 / 31.70    8.44 / 9.12              0.9            +1.05               10.47
ff_rc_slow  74.1 / 69.2      12.53 / 41.68     18.09 / 86.09    8.55 / 10.22             0.0            +0.41               10.64
sf          72.1 / 70.9      9.46 / 27.77      14.27 / 47.92    8.61 / 9.78              0.0            +0.64               10.52
fs          71.9 / 71.5      9.68 / 27.94      14.58 / 48.42    8.51 / 9.99              0.0            +0.52               10.55
==========  ===============  ================  ===============  =======================  =============  ==================  ===========


