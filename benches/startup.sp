* IDAC6 start-up: OUTP current and pin voltages at code 63 as VDD and the reference sink ramp up
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=1.2

* CASE TIMING
* Both ramps take 100 ns, short against the bias, so the figure is the macro's start-up and not the
* bench's: VBP and VBC carry the gates of the 64 active units, about 1 pF, which the 1 uA reference
* moves at about 1 V/us. The second ramp starts 1 us after the first ends, and the record runs 7 us
* past it, so a start-up of up to 6 us is measured ahead of the post's 1 us hold.
.param ramp=100n
.param vdd_start=0 sink_start=1.1u held=0

* SUPPLIES
Vdd vdd 0 pulse(0 {vdd} {vdd_start} {ramp} {ramp} 1 2)
Vss vss 0 0

* REFERENCE SINK
* The user's sink is a kit NMOS mirror fed by an ideal 1 uA, so the IREF pin can never be pulled
* below VSS. At 4/8 um the output stays over its saturation voltage with 0.22 V across it at ss
* and 125 C, where the IREF pin sits lowest; each case prints that margin. The kit device's current
* still rises with its drain voltage, about 10 % from 0.22 to 0.6 V, so the post scales OUTP's
* current to 1 uA sunk before it checks it against the code's.
Iin 0 sin pulse(0 1u {sink_start} {ramp} {ramp} 1 2)
Vsin sin sd 0
XMsd sd sd vss vss sg13_lv_nmos w=4u l=8u ng=1 m=1
XMso sk sd vss vss sg13_lv_nmos w=4u l=8u ng=1 m=1
Vsk iref sk 0

* VBC HELD AT VDD
* In the held case the IREF pin, which is VBC, is tied to VDD while VDD rises and settles, and is
* let go as the sink starts to ramp. VBP and VBC then start from VDD with every unit off, above
* where the pin floats while the sink is late, and only the sink's current pulls them to their
* bias. In the other cases the switch stays open and passes about 1 pA.
Vhold hold 0 pulse({held} 0 {sink_start} 1n 1n 1 2)
Shold vdd iref hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=100 roff=1e12

* MACRO AT CODE 63 AND LOADS
Ed0 d0 0 vdd 0 1
Ed1 d1 0 vdd 0 1
Ed2 d2 0 vdd 0 1
Ed3 d3 0 vdd 0 1
Ed4 d4 0 vdd 0 1
Ed5 d5 0 vdd 0 1
xdac vdd vss iref d0 d1 d2 d3 d4 d5 outp outn idac6
Vmp outp outp_load 0
Vmn outn outn_load 0
Rp outp_load vss 5k
Cp outp_load vss 1p
Rn outn_load vss 5k
Cn outn_load vss 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* VDD first, then the sink 1 us later
alterparam vdd_start=0
alterparam sink_start=1.1u
alterparam held=0
reset
tran 1n 8.2u 0 10n
let ioutp = i(vmp)
let isink = i(vsk)
let iin = i(vsin)
wrdata startup_vdd_first.txt v(vdd) v(iref) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(outp) v(outn) ioutp isink iin
let sink_margin_mv_vdd_first = 1000*(@n.xmso.nsg13_lv_nmos[vds] - @n.xmso.nsg13_lv_nmos[vdss])
print sink_margin_mv_vdd_first

* the sink first, then VDD 1 us later
alterparam vdd_start=1.1u
alterparam sink_start=0
alterparam held=0
reset
tran 1n 8.2u 0 10n
let ioutp = i(vmp)
let isink = i(vsk)
let iin = i(vsin)
wrdata startup_sink_first.txt v(vdd) v(iref) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(outp) v(outn) ioutp isink iin
let sink_margin_mv_sink_first = 1000*(@n.xmso.nsg13_lv_nmos[vds] - @n.xmso.nsg13_lv_nmos[vdss])
print sink_margin_mv_sink_first

* VDD first with VBC held at VDD, let go as the sink ramps 1 us later
alterparam vdd_start=0
alterparam sink_start=1.1u
alterparam held=1
reset
tran 1n 8.2u 0 10n
let ioutp = i(vmp)
let isink = i(vsk)
let iin = i(vsin)
wrdata startup_vbc_high.txt v(vdd) v(iref) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(outp) v(outn) ioutp isink iin
let sink_margin_mv_vbc_high = 1000*(@n.xmso.nsg13_lv_nmos[vds] - @n.xmso.nsg13_lv_nmos[vdss])
print sink_margin_mv_vbc_high
.endc
.end
