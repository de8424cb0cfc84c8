v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {IDAC6 unit cell: source M1 on VBP, cascode M2 on VBC, both bulks on VDD} -160 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M1
l=3.0u
w=0.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=M2
l=0.3u
w=2.1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -130 20 -70 {lab=S2}
C {lab_pin.sym} 20 -190 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -160 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -160 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -40 0 0 {name=l4 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 20 -40 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -10 0 1 {name=l6 sig_type=std_logic lab=X}
C {iopin.sym} -140 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -140 -210 0 0 {name=p2 lab=VSS}
C {iopin.sym} -140 -180 0 0 {name=p3 lab=VBP}
C {iopin.sym} -140 -150 0 0 {name=p4 lab=VBC}
C {iopin.sym} -140 -120 0 0 {name=p5 lab=X}
