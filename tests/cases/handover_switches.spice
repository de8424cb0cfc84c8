* one unit switch a side for bit 0 and bit 1, and a dummy on VDD
.subckt idac6_switches VDD VSS X0 X1 GP0 GP1 GN0 GN1 OUTP OUTN
X0 OUTP GP0 X0 VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 OUTN GN0 X0 VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X2 OUTP GP1 X1 VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X3 OUTN GN1 X1 VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X4 VDD VDD VDD VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
.ends idac6_switches
