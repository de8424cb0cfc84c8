* IDAC6 static: DNL, INL, full scale and supply current over one DC sweep of the code
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=1.2
.param dip=0.3

* SUPPLIES AND REFERENCE
* Between whole codes the supply dips to {dip} and back in steps of an eighth of a code, and only
* whole codes are read. A driver's latch flips at full supply only through a fresh operating
* point, which costs ngspice about 300 iterations; at the bottom of the dip it flips without
* hysteresis, so every point follows from the one before. At -40 C a dip to 0.1 V found no
* operating point at all, and one to 0.2 V still needed fresh ones.
Bsupply supply 0 V = pwl(v(code) - floor(v(code)), 0,{vdd}, 0.5,{dip}, 1,{vdd})
Vdd vdd supply 0
Vss vss 0 0
Iref iref vss 1u

* CODE, DECODED TO D0 TO D5
* The code source steps 0 to 63; each bit is the rounded code's binary digit at the supply level,
* so the code changes at the bottom of each dip.
Vcode code 0 0
Bd0 d0 0 V = {vdd}*(floor(v(code) + 0.5) - 2*floor((floor(v(code) + 0.5))/2))
Bd1 d1 0 V = {vdd}*(floor((floor(v(code) + 0.5))/2) - 2*floor((floor(v(code) + 0.5))/4))
Bd2 d2 0 V = {vdd}*(floor((floor(v(code) + 0.5))/4) - 2*floor((floor(v(code) + 0.5))/8))
Bd3 d3 0 V = {vdd}*(floor((floor(v(code) + 0.5))/8) - 2*floor((floor(v(code) + 0.5))/16))
Bd4 d4 0 V = {vdd}*(floor((floor(v(code) + 0.5))/16) - 2*floor((floor(v(code) + 0.5))/32))
Bd5 d5 0 V = {vdd}*(floor((floor(v(code) + 0.5))/32) - 2*floor((floor(v(code) + 0.5))/64))

* MACRO AND LOADS
xdac vdd vss iref d0 d1 d2 d3 d4 d5 outp outn idac6
Vmp outp outp_load 0
Vmn outn outn_load 0
Rp outp_load vss 5k
Cp outp_load vss 1p
Rn outn_load vss 5k
Cn outn_load vss 1p

* Each code is reached from a point about 0.23 V below the supply. At a reltol of 1e-4 its
* currents landed up to 0.07 nA from those of a sweep without dips at 27 C, and at 1e-5
* within 0.02 nA.
.options reltol=1e-5

.control
set num_threads=1
dc Vcode 0 63 0.125
let ioutp = i(vmp)
let ioutn = i(vmn)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata static.txt v(code) ioutp ioutn idd
.endc
.end
