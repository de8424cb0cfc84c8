* PMOS 1:4 mirror ratio error at 1 uA in, output held at 0.6 V
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Iin in vss 1u

* MIRROR, OUTPUT HELD
xdut vdd vss in out current_mirror_1x4
Vout out vss 0.6

.control
set num_threads=1
op
let ratio_error_pct = 100*(i(vout)/(4*@iin[dc]) - 1)
print ratio_error_pct
.endc
.end
