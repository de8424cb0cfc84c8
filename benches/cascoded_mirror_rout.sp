* PMOS 1:4 cascoded mirror output resistance and ratio error at 1 uA in, output held at 0.4 V
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Iin in vss 1u
Vbc vbc in -0.12

* MIRROR, OUTPUT HELD
xdut vdd vss vbc in out cascoded_mirror_1x4
Vout out vss dc 0.4 ac 1

.control
set num_threads=1
op
let ratio_error_pct = 100*(i(vout)/(4*@iin[dc]) - 1)
print ratio_error_pct
ac lin 1 1 1
let rout_mohm = 1e-6/mag(i(vout))
print rout_mohm
.endc
.end
