* IDAC6 unit cell operating point for the hand calculation
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2

Vdd vdd 0 {vdd}
Iref vbp 0 1u
XR1 nr vbp vdd vdd sg13_lv_pmos w=1.2u l=2.5u ng=1 m=1
XR2 vbp vbc nr vdd sg13_lv_pmos w=2.4u l=2.0u ng=1 m=1
Vbc vbc vbp -0.28

XM1 s vbp vdd vdd sg13_lv_pmos w=1.2u l=2.5u ng=1 m=1
XM2 x vbc s vdd sg13_lv_pmos w=2.4u l=2.0u ng=1 m=1
XSW out 0 x vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Vout out 0 0.315

.control
set num_threads=1
op
let m1_margin_mv = (@n.xm1.nsg13_lv_pmos[vds] - @n.xm1.nsg13_lv_pmos[vdss])*1000
let m2_margin_mv = (@n.xm2.nsg13_lv_pmos[vds] - @n.xm2.nsg13_lv_pmos[vdss])*1000
let x_mv = v(x)*1000
let m1_gm_over_id = @n.xm1.nsg13_lv_pmos[gm]/@n.xm1.nsg13_lv_pmos[ids]
let ro1_mohm = 1e-6/@n.xm1.nsg13_lv_pmos[gds]
let ro2_mohm = 1e-6/@n.xm2.nsg13_lv_pmos[gds]
let gain2 = (@n.xm2.nsg13_lv_pmos[gm] + @n.xm2.nsg13_lv_pmos[gmb]) / @n.xm2.nsg13_lv_pmos[gds]
let rout_hand_mohm = ro1_mohm + ro2_mohm + gain2*ro1_mohm
print x_mv m1_margin_mv m2_margin_mv m1_gm_over_id ro1_mohm ro2_mohm gain2 rout_hand_mohm
.endc
.end
