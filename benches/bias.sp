* IDAC6 bias: M1 and M2 margins, bias current and bit 0 output resistance with the macro's own bias
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=1.2

* SUPPLIES AND REFERENCE
* The gates and the replica have supplies of their own. The bit currents are read at the array's
* straps, so what the macro's supply carries beyond them and IREF is what the bias draws, with
* the array's leakage.
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vbc vss 1u

* MACRO CELLS AT CODE 63, EVERY BIT TO OUTP
xbias vss vbp vbc idac6_bias
xarray vdd vss vbp vbc b0 b1 b2 b3 b4 b5 vbp idac6_array
Vb0 b0 x0 dc 0 ac 0
Vb1 b1 x1 0
Vb2 b2 x2 0
Vb3 b3 x3 0
Vb4 b4 x4 0
Vb5 b5 x5 0
xswitches vdd vss x0 x1 x2 x3 x4 x5 gp gp gp gp gp gp gn gn gn gn gn gn outp outn idac6_switches
Vgp gp 0 0
Vgn gn 0 {vdd}
Rp outp vss 5k
Cp outp vss 1p
Rn outn vss 5k
Cn outn vss 1p

* REPLICA UNIT AT THE MACRO'S VBP AND VBC, DRAIN AT THE WORST BIT'S X
Vrep vrep 0 {vdd}
Ebp rbp 0 vbp 0 1
Ebc rbc 0 vbc 0 1
XRM1 rs rbp vrep vrep sg13_lv_pmos w=0.7u l=3u ng=1 m=1
XRM2 rx rbc rs vrep sg13_lv_pmos w=2.1u l=0.3u ng=1 m=1
Vrx rx 0 0.5

.control
set num_threads=1
op

* the highest X leaves M2 the least room
let x_worst = v(x0)
if v(x1) > x_worst
  let x_worst = v(x1)
end
if v(x2) > x_worst
  let x_worst = v(x2)
end
if v(x3) > x_worst
  let x_worst = v(x3)
end
if v(x4) > x_worst
  let x_worst = v(x4)
end
if v(x5) > x_worst
  let x_worst = v(x5)
end
alter vrx dc = x_worst
op

let margin_m1_mv = 1000*(abs(@n.xrm1.nsg13_lv_pmos[vds]) - abs(@n.xrm1.nsg13_lv_pmos[vdss]))
let margin_m2_mv = 1000*(abs(@n.xrm2.nsg13_lv_pmos[vds]) - abs(@n.xrm2.nsg13_lv_pmos[vdss]))
let bits = i(vb0) + i(vb1) + i(vb2) + i(vb3) + i(vb4) + i(vb5)
let bias_current_ua = 1e6*(-i(vdd) - @iref[dc] - bits)
let vbp_v = v(vbp)
let vbc_v = v(vbc)
let x_worst_v = v(rx)
print margin_m1_mv margin_m2_mv bias_current_ua vbp_v vbc_v x_worst_v

alter vb0 acmag = 1
ac lin 1 1 1
let rout_mohm = 1e-6*mag(v(b0))/mag(i(vb0))
print rout_mohm
.endc
.end
