v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PMOS 1:4 mirror: input MA diode-connected, outputs MB1 to MB4 on OUT, dummies MD1 and MD2 on VDD, VSS on the guard ring only} -160 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MA
l=6u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -160 0 0 {name=MB1
l=6u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -160 0 0 {name=MB2
l=6u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -160 0 0 {name=MB3
l=6u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -160 0 0 {name=MB4
l=6u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=MD1
l=6u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -160 0 0 {name=MD2
l=6u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -190 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -160 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -160 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -130 0 1 {name=l4 sig_type=std_logic lab=IN}
C {lab_pin.sym} 140 -190 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -160 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 140 -160 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -130 0 1 {name=l8 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 260 -190 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -160 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 260 -160 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -130 0 1 {name=l12 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 -190 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -160 0 0 {name=l14 sig_type=std_logic lab=IN}
C {lab_pin.sym} 380 -160 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -130 0 1 {name=l16 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 500 -190 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -160 0 0 {name=l18 sig_type=std_logic lab=IN}
C {lab_pin.sym} 500 -160 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -130 0 1 {name=l20 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 -190 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -160 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -160 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -130 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -190 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -160 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -160 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -130 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {iopin.sym} -140 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -140 -210 0 0 {name=p2 lab=VSS}
C {iopin.sym} -140 -180 0 0 {name=p3 lab=IN}
C {iopin.sym} -140 -150 0 0 {name=p4 lab=OUT}
