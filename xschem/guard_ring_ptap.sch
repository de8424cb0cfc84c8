v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ptap guard ring: the ring is the VSS tie, and holds no device} -160 -120 0 0 0.3 0.3 {}
C {iopin.sym} -140 -60 0 0 {name=p1 lab=VSS}
