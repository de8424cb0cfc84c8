* two bits of NOR pull-ups as the extraction writes them, one of them drain first
.subckt idac6_drivers VDD VSS D0 D1 GP0 GP1 GN0 GN1
X0 am0 GN0 VDD VDD sg13_lv_pmos w=0.9u l=0.13u
X1 GP0 dt0 am0 VDD sg13_lv_pmos w=0.9u l=0.13u
X2 bm0 GP0 VDD VDD sg13_lv_pmos w=0.9u l=0.13u
X3 GN0 db0 bm0 VDD sg13_lv_pmos w=0.9u l=0.13u
X4 VDD GN1 am1 VDD sg13_lv_pmos w=1.2u l=0.13u
X5 GP1 dt1 am1 VDD sg13_lv_pmos w=1.2u l=0.13u
X6 bm1 GP1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X7 GN1 db1 bm1 VDD sg13_lv_pmos w=1.2u l=0.13u
X8 dt0 dn0 VDD VDD sg13_lv_pmos w=2.7u l=0.13u
X9 GP0 GN0 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
.ends idac6_drivers
