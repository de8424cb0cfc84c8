* IDAC6 drivers: gate crossing, X, pair current, skew and spread on both edges of every bit
* Typed out by benches/drivers_deck.py.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=1.2

* SUPPLIES, REFERENCE AND OUTPUTS
* The outputs are held at the mid-scale voltage (32 LSB into 5 kOhm), where the carry
* happens.
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vbc vss 1u
Vout out 0 0.16

* MACRO CELLS
* The array, fed by the bias, is each bit's current source, so X carries its strap as in
* the macro.
xbias vss vbp vbc idac6_bias
xarray vdd vss vbp vbc x0 x1 x2 x3 x4 x5 vbp idac6_array
xswitches vdd vss x0 x1 x2 x3 x4 x5 gp0 gp1 gp2 gp3 gp4 gp5 gn0 gn1 gn2 gn3 gn4 gn5 out out idac6_switches
xdrivers vdd vss d0 d1 d2 d3 d4 d5 gp0 gp1 gp2 gp3 gp4 gp5 gn0 gn1 gn2 gn3 gn4 gn5 idac6_drivers

* D EDGES
* 100 ps edges, bit k rising at 1 + 2k ns and falling at 14 + 2k ns
Vd0 d0 0 pwl(0 0 1n 0 1.1n {vdd} 14n {vdd} 14.1n 0)
Vd1 d1 0 pwl(0 0 3n 0 3.1n {vdd} 16n {vdd} 16.1n 0)
Vd2 d2 0 pwl(0 0 5n 0 5.1n {vdd} 18n {vdd} 18.1n 0)
Vd3 d3 0 pwl(0 0 7n 0 7.1n {vdd} 20n {vdd} 20.1n 0)
Vd4 d4 0 pwl(0 0 9n 0 9.1n {vdd} 22n {vdd} 22.1n 0)
Vd5 d5 0 pwl(0 0 11n 0 11.1n {vdd} 24n {vdd} 24.1n 0)

* REPLICA SWITCHES
* One unit switch a side at the bit's gate and X voltages gives the pair's channel
* current and the switch's threshold, which the extracted cell's renumbered devices
* cannot.
Ex0 rx0 0 x0 0 1
Egp0 rgp0 0 gp0 0 1
Egn0 rgn0 0 gn0 0 1
XRP0 out rgp0 rx0 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XRN0 out rgn0 rx0 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Ex1 rx1 0 x1 0 1
Egp1 rgp1 0 gp1 0 1
Egn1 rgn1 0 gn1 0 1
XRP1 out rgp1 rx1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XRN1 out rgn1 rx1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Ex2 rx2 0 x2 0 1
Egp2 rgp2 0 gp2 0 1
Egn2 rgn2 0 gn2 0 1
XRP2 out rgp2 rx2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XRN2 out rgn2 rx2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Ex3 rx3 0 x3 0 1
Egp3 rgp3 0 gp3 0 1
Egn3 rgn3 0 gn3 0 1
XRP3 out rgp3 rx3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XRN3 out rgn3 rx3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Ex4 rx4 0 x4 0 1
Egp4 rgp4 0 gp4 0 1
Egn4 rgn4 0 gn4 0 1
XRP4 out rgp4 rx4 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XRN4 out rgn4 rx4 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Ex5 rx5 0 x5 0 1
Egp5 rgp5 0 gp5 0 1
Egn5 rgn5 0 gn5 0 1
XRP5 out rgp5 rx5 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XRN5 out rgn5 rx5 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

.control
set num_threads=1
save v(vdd)
save v(d0) v(gp0) v(gn0) v(x0) @n.xrp0.nsg13_lv_pmos[ids] @n.xrp0.nsg13_lv_pmos[vth] @n.xrn0.nsg13_lv_pmos[ids] @n.xrn0.nsg13_lv_pmos[vth]
save v(d1) v(gp1) v(gn1) v(x1) @n.xrp1.nsg13_lv_pmos[ids] @n.xrp1.nsg13_lv_pmos[vth] @n.xrn1.nsg13_lv_pmos[ids] @n.xrn1.nsg13_lv_pmos[vth]
save v(d2) v(gp2) v(gn2) v(x2) @n.xrp2.nsg13_lv_pmos[ids] @n.xrp2.nsg13_lv_pmos[vth] @n.xrn2.nsg13_lv_pmos[ids] @n.xrn2.nsg13_lv_pmos[vth]
save v(d3) v(gp3) v(gn3) v(x3) @n.xrp3.nsg13_lv_pmos[ids] @n.xrp3.nsg13_lv_pmos[vth] @n.xrn3.nsg13_lv_pmos[ids] @n.xrn3.nsg13_lv_pmos[vth]
save v(d4) v(gp4) v(gn4) v(x4) @n.xrp4.nsg13_lv_pmos[ids] @n.xrp4.nsg13_lv_pmos[vth] @n.xrn4.nsg13_lv_pmos[ids] @n.xrn4.nsg13_lv_pmos[vth]
save v(d5) v(gp5) v(gn5) v(x5) @n.xrp5.nsg13_lv_pmos[ids] @n.xrp5.nsg13_lv_pmos[vth] @n.xrn5.nsg13_lv_pmos[ids] @n.xrn5.nsg13_lv_pmos[vth]
tran 5p 26n

* the whole bit's channel current, 2^k unit switches a side
let ip0 = 1*abs(@n.xrp0.nsg13_lv_pmos[ids])
let vthp0 = @n.xrp0.nsg13_lv_pmos[vth]
let in0 = 1*abs(@n.xrn0.nsg13_lv_pmos[ids])
let vthn0 = @n.xrn0.nsg13_lv_pmos[vth]
let ip1 = 2*abs(@n.xrp1.nsg13_lv_pmos[ids])
let vthp1 = @n.xrp1.nsg13_lv_pmos[vth]
let in1 = 2*abs(@n.xrn1.nsg13_lv_pmos[ids])
let vthn1 = @n.xrn1.nsg13_lv_pmos[vth]
let ip2 = 4*abs(@n.xrp2.nsg13_lv_pmos[ids])
let vthp2 = @n.xrp2.nsg13_lv_pmos[vth]
let in2 = 4*abs(@n.xrn2.nsg13_lv_pmos[ids])
let vthn2 = @n.xrn2.nsg13_lv_pmos[vth]
let ip3 = 8*abs(@n.xrp3.nsg13_lv_pmos[ids])
let vthp3 = @n.xrp3.nsg13_lv_pmos[vth]
let in3 = 8*abs(@n.xrn3.nsg13_lv_pmos[ids])
let vthn3 = @n.xrn3.nsg13_lv_pmos[vth]
let ip4 = 16*abs(@n.xrp4.nsg13_lv_pmos[ids])
let vthp4 = @n.xrp4.nsg13_lv_pmos[vth]
let in4 = 16*abs(@n.xrn4.nsg13_lv_pmos[ids])
let vthn4 = @n.xrn4.nsg13_lv_pmos[vth]
let ip5 = 32*abs(@n.xrp5.nsg13_lv_pmos[ids])
let vthp5 = @n.xrp5.nsg13_lv_pmos[vth]
let in5 = 32*abs(@n.xrn5.nsg13_lv_pmos[ids])
let vthn5 = @n.xrn5.nsg13_lv_pmos[vth]
set wr_singlescale
set wr_vecnames
wrdata drivers.txt v(vdd) v(d0) v(gp0) v(gn0) v(x0) ip0 in0 vthp0 vthn0 v(d1) v(gp1) v(gn1) v(x1) ip1 in1 vthp1 vthn1 v(d2) v(gp2) v(gn2) v(x2) ip2 in2 vthp2 vthn2 v(d3) v(gp3) v(gn3) v(x3) ip3 in3 vthp3 vthn3 v(d4) v(gp4) v(gn4) v(x4) ip4 in4 vthp4 vthn4 v(d5) v(gp5) v(gn5) v(x5) ip5 in5 vthp5 vthn5

* the MSB's edges read by ngspice's measures, beside the post's figures
let half = v(vdd)[0]/2
meas tran t_cross_rise when v(gp5)=v(gn5) from=11.05n to=12.5n
meas tran v_cross_rise find v(gp5) at=t_cross_rise
meas tran t_make_rise trig v(d5) val=$&half rise=1 targ v(gp5) val=$&half fall=1
let check_cross_mv_b5_rise = 1000*v_cross_rise
let check_make_ps_b5_rise = 1e12*t_make_rise
meas tran x_before_rise find v(x5) at=11.05n
meas tran x_least_rise min v(x5) from=11.05n to=12550p
let check_dip_mv_b5_rise = 1000*(x_before_rise - x_least_rise)
print check_cross_mv_b5_rise check_make_ps_b5_rise check_dip_mv_b5_rise
meas tran t_cross_fall when v(gp5)=v(gn5) from=24.05n to=25.5n
meas tran v_cross_fall find v(gp5) at=t_cross_fall
meas tran t_make_fall trig v(d5) val=$&half fall=1 targ v(gn5) val=$&half fall=1
let check_cross_mv_b5_fall = 1000*v_cross_fall
let check_make_ps_b5_fall = 1e12*t_make_fall
meas tran x_before_fall find v(x5) at=24.05n
meas tran x_least_fall min v(x5) from=24.05n to=25550p
let check_dip_mv_b5_fall = 1000*(x_before_fall - x_least_fall)
print check_cross_mv_b5_fall check_make_ps_b5_fall check_dip_mv_b5_fall
.endc
.end
