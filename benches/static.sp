* IDAC6 static: DNL, INL, full scale and supply current over one DC sweep of the code
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=1.2

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref iref vss 1u

* IREF CLAMPS
* Bench diodes hold the IREF pin between VSS and VDD, as a pad's protection diodes would. Without
* them the ideal sink can lead the DC solver below VSS and on to a solution in which the rppd
* model has left its range (IREF at 1.8e13 V and 0.23 A into VDD from code 25 on, in mismatch
* sample 25 at tt). They leak under 1e-13 A over the pin's range of 0.2 to 0.6 V.
Dlow vss iref clamp
Dhigh iref vdd clamp
.model clamp d is=1e-18

* CODE, DECODED TO D0 TO D5
* The code source steps 0 to 63; each bit is the code's binary digit at the supply level.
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

* Most codes flip a driver's latch, which Newton cannot follow from the code before, so ngspice
* finds those points afresh by gmin stepping. These options skip the Newton attempt that fails
* there and take gmin down in larger steps: the tt sweep and mismatch sample 25 took 40 and 37 s
* instead of about 60 s, with figures within 2e-6 LSB and 2e-6 uA of the default options'.
.options noopiter gminfactor=3

.control
set num_threads=1
dc Vcode 0 63 1
let ioutp = i(vmp)
let ioutn = i(vmn)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata static.txt v(code) ioutp ioutn idd
.endc
.end
