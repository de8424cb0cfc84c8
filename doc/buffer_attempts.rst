.. Written by doc/buffer_attempts.py; change the script and run it again, not this page.

R2R6 buffer: compensation attempts after extraction
===================================================

From ``python3 doc/buffer_attempts.py --workers 4`` at commit 753ac45, in 1.3 minutes. Each entry is the worst of every corner of signoff/r2r6.toml, with its corner; the records in doc/buffer/ give every corner. The note is doc/buffer.rst.

============  ==========================  ===================  ===================  =============  ==============
Attempt       phase_margin (deg)          bandwidth (MHz)      slew (V/us)          zero (mV)      supply (uA)
============  ==========================  ===================  ===================  =============  ==============
as_built      62.21 (fast)                7.90 (slow), misses  6.87 (slow), misses  1.69 (ff_hot)  10.66 (ff_hot)
miller_9      41.89 (fast), misses        13.66 (slow)         10.38 (slow)         1.69 (ff_hot)  10.66 (ff_hot)
miller_10     51.13 (fast), misses        10.17 (slow)         8.47 (slow), misses  1.69 (ff_hot)  10.66 (ff_hot)
bare_folding  55.36 (ff_rc_slow), misses  10.32 (slow)         9.15 (slow), misses  1.69 (ff_hot)  10.66 (ff_hot)
============  ==========================  ===================  ===================  =============  ==============


