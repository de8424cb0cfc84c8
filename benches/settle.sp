* IDAC6 settle: OUTP settling, MSB gate crossing and glitch on the mid-scale carry, 31 to 32 and back
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=1.2

* EDGE TIMING
* Every D pin switches in 100 ps at once, 31 to 32 at 2 ns and back at 73 ns, and the record ends
* 71 ns after the second edge. Each edge has 70 ns of record, so an output that leaves the 0.5 LSB
* band at the 50 ns limit on a tail of up to about 7 ns still passes the post's 10 ns hold at the
* end. The operating point at code 31 is the settled state before the first edge.
.param first=2n second=73n ramp=100p

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref iref vss 1u

* IREF CLAMPS
* Bench diodes hold the IREF pin between VSS and VDD, as in the static bench, so the operating
* point cannot leave for a solution outside the resistor model's range.
Dlow vss iref clamp
Dhigh iref vdd clamp
.model clamp d is=1e-18

* CODE 31 TO 32 AND BACK
* D0 to D4 fall and D5 rises on the first edge, and the reverse on the second.
Vd0 d0 0 pwl(0 {vdd} {first} {vdd} {first+ramp} 0 {second} 0 {second+ramp} {vdd})
Vd1 d1 0 pwl(0 {vdd} {first} {vdd} {first+ramp} 0 {second} 0 {second+ramp} {vdd})
Vd2 d2 0 pwl(0 {vdd} {first} {vdd} {first+ramp} 0 {second} 0 {second+ramp} {vdd})
Vd3 d3 0 pwl(0 {vdd} {first} {vdd} {first+ramp} 0 {second} 0 {second+ramp} {vdd})
Vd4 d4 0 pwl(0 {vdd} {first} {vdd} {first+ramp} 0 {second} 0 {second+ramp} {vdd})
Vd5 d5 0 pwl(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)

* TIME STEP
* At the default trtol of 7 ngspice crosses the gate edges in steps that move the MSB's gate
* crossing by up to 8 mV. At 1 every figure lies within 0.05 ns and 2 mV of runs in 10 ps and 2 ps
* steps, for about a tenth more run time.
.option trtol=1

* MACRO AND LOADS
xdac vdd vss iref d0 d1 d2 d3 d4 d5 outp outn idac6
Rp outp vss 5k
Cp outp vss 1p
Rn outn vss 5k
Cn outn vss 1p

.control
set num_threads=1
save v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(outp) v(outn) v(xdac.gp5) v(xdac.gn5)
tran 10p 144n 0 500p
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(outp) v(outn) v(xdac.gp5) v(xdac.gn5)
.endc
.end
