* IDAC6 unit-cell output resistance at its in-circuit full-scale drain voltage
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vbp vss 1u
xref vdd vss vbp vbc vbp idac6_unit
Vbc vbc vbp -0.16

* UNIT WITH ITS SWITCH, ON, DRAIN AT FULL SCALE
xdut vdd vss vbp vbc xs idac6_unit
XMSW out vss xs vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Vout out vss 0.315

* UNIT WITH X HELD AT THE SAME VOLTAGE
xhold vdd vss vbp vbc xh idac6_unit
Vhold xh vss dc 0.5 ac 1

.control
set num_threads=1
op
let x_switched = v(xs)
alter vhold dc = x_switched
op
let x_mv = v(xh)*1000
print x_mv
ac lin 1 1 1
let rout_mohm = 1e-6/mag(i(vhold))
print rout_mohm
.endc
.end
