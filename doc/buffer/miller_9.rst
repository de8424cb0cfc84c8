.. Written by doc/buffer_attempts.py; change the script and run it again, not this page.

Buffer attempt miller_9: Miller capacitor 9 um, resistor 50 um, the schematic study's sizing for the slew rate
==============================================================================================================

From ``python3 doc/buffer_attempts.py --workers 4`` at commit 753ac45, on the extracted buffer of the sign-off run's decks, with the Miller capacitor at 9 um square, the nulling resistor 50 um long and the wiring capacitance on FL and FR scaled by 1. The note is doc/buffer.rst.

==========  ===============  ================  ===============  =======================  =============  ==================  ===========
Corner      PM 0 / 63 (deg)  UGF 0 / 63 (MHz)  BW 0 / 63 (MHz)  Slew rise / fall (V/us)  Overshoot (%)  OUT - IN at 0 (mV)  Supply (uA)
==========  ===============  ================  ===============  =======================  =============  ==================  ===========
tt          60.3 / 51.7      13.37 / 35.46     23.63 / 64.55    12.51 / 13.03            13.6           +0.56               10.53
slow        69.3 / 60.4      8.38 / 24.20      13.66 / 42.90    10.38 / 10.93            5.4            +1.05               10.47
fast        50.7 / 41.9      19.42 / 47.56     34.42 / 83.02    14.57 / 14.51            23.7           +0.41               10.64
ss_cold     59.3 / 52.0      17.12 / 43.47     30.00 / 79.90    11.95 / 12.14            12.9           +0.43               10.24
ff_hot      66.6 / 49.6      9.52 / 27.06      17.23 / 47.59    12.71 / 12.36            16.0           +1.69               10.66
ss_rc_fast  63.3 / 49.8      9.71 / 26.20      17.20 / 45.87    12.43 / 12.19            15.9           +1.05               10.47
ff_rc_slow  60.0 / 50.6      17.32 / 48.32     30.31 / 89.50    12.47 / 13.38            12.8           +0.41               10.64
sf          60.5 / 51.4      13.20 / 35.35     23.33 / 64.13    12.60 / 12.94            13.8           +0.64               10.52
fs          60.2 / 52.0      13.51 / 35.64     23.86 / 65.06    12.45 / 13.12            13.4           +0.52               10.55
==========  ===============  ================  ===============  =======================  =============  ==================  ===========


