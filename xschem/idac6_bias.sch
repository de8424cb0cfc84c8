v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {IDAC6 bias: rppd 0.5 um wide, 16 legs of 18.2 um, from VBP to the IREF pin (VBC), substrate on VSS} -160 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=0.5e-6
l=18.2e-6
model=rppd
body=VSS
spiceprefix=X
b=15
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VBC}
C {iopin.sym} -140 -120 0 0 {name=p1 lab=VSS}
C {iopin.sym} -140 -90 0 0 {name=p2 lab=VBP}
C {iopin.sym} -140 -60 0 0 {name=p3 lab=VBC}
