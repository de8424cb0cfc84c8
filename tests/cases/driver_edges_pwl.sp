* driver edges: six bits of piecewise-linear gates with known crossings and delays
* D rises from t0 and falls from t0 + 2 ns, each over 100 ps, so its VDD/2 points are t0 + 50 ps
* and t0 + 2.05 ns. Rise: GP at VDD/2 150 ps and GN 300 ps after D, crossing at 150 mV.
* Fall: GN at VDD/2 170 ps and GP 330 ps after D, crossing at 120 mV.

.subckt driver_edge d gp gn x ip in vthp vthn t0=1n
.param t1={t0+2e-9}
Vd d 0 pwl(0 0 {t0} 0 {t0+100e-12} 1.2 {t1} 1.2 {t1+100e-12} 0)
Vgp gp 0 pwl(0 1.2 {t0+100e-12} 1.2 {t0+300e-12} 0 {t1+280e-12} 0 {t1+480e-12} 1.2)
Vgn gn 0 pwl(0 0 {t0+250e-12} 0 {t0+450e-12} 1.2 {t1+120e-12} 1.2 {t1+320e-12} 0)
Vx x 0 pwl(0 0.8 {t0+100e-12} 0.8 {t0+275e-12} 0.85 {t0+450e-12} 0.8
+ {t1+100e-12} 0.8 {t1+300e-12} 0.84 {t1+500e-12} 0.8)
Vip ip 0 pwl(0 0 {t0+240e-12} 0 {t0+340e-12} 10e-6 {t1+220e-12} 10e-6 {t1+320e-12} 0)
Vin in 0 pwl(0 10e-6 {t0+200e-12} 10e-6 {t0+300e-12} 0 {t1+250e-12} 0 {t1+350e-12} 10e-6)
Vvthp vthp 0 0.47
Vvthn vthn 0 0.45
.ends

Vdd vdd 0 1.2
X0 d0 gp0 gn0 x0 ip0 in0 vthp0 vthn0 driver_edge t0=0.5n
X1 d1 gp1 gn1 x1 ip1 in1 vthp1 vthn1 driver_edge t0=0.9n
X2 d2 gp2 gn2 x2 ip2 in2 vthp2 vthn2 driver_edge t0=1.3n
X3 d3 gp3 gn3 x3 ip3 in3 vthp3 vthn3 driver_edge t0=1.7n
X4 d4 gp4 gn4 x4 ip4 in4 vthp4 vthn4 driver_edge t0=2.1n
X5 d5 gp5 gn5 x5 ip5 in5 vthp5 vthn5 driver_edge t0=2.5n

.control
set num_threads=1
tran 2p 6.5n
set wr_singlescale
set wr_vecnames
wrdata drivers.txt v(vdd)
+ v(d0) v(gp0) v(gn0) v(x0) ip0 in0 vthp0 vthn0
+ v(d1) v(gp1) v(gn1) v(x1) ip1 in1 vthp1 vthn1
+ v(d2) v(gp2) v(gn2) v(x2) ip2 in2 vthp2 vthn2
+ v(d3) v(gp3) v(gn3) v(x3) ip3 in3 vthp3 vthn3
+ v(d4) v(gp4) v(gn4) v(x4) ip4 in4 vthp4 vthn4
+ v(d5) v(gp5) v(gn5) v(x5) ip5 in5 vthp5 vthn5

* bit 2 by ngspice's own measures
meas tran cross_rise find v(gp2) when v(gp2)=v(gn2) cross=1
meas tran cross_fall find v(gp2) when v(gp2)=v(gn2) cross=2
meas tran make_rise trig v(d2) val=0.6 rise=1 targ v(gp2) val=0.6 fall=1
meas tran make_fall trig v(d2) val=0.6 fall=1 targ v(gn2) val=0.6 fall=1
print cross_rise cross_fall make_rise make_fall
.endc
.end
