* R2R6 buffer: open-loop gain and phase margin, closed-loop errors, bandwidth, steps and supply at the loads of codes 0 and 63
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2

* INPUTS
* Code 0 is 20 mV and code 63 is 335 mV; mid-scale (code 32) is 180 mV.
.param low=0.02 high=0.335 mid=0.18

* OPEN LOOP
* The inductor closes the loop at DC, so the operating point is the follower's, and the
* capacitor drives INN alone at every frequency of the sweep.
Vdd1 vdd1 0 {vdd}
Iref1 iref1 0 1u
Vin1 inp1 0 {low}
xopen vdd1 0 iref1 inp1 inn1 out1 r2r6_buffer
Lbreak out1 inn1 1e9
Cbreak inn1 drive 1
Vdrive drive 0 dc 0 ac 1
Vload1 out1 load1 0
Rload1 load1 0 5k
Cload1 out1 0 1p

* CLOSED LOOP
* A 5 mV step at mid-scale at 100 ns, back to code 0 at 600 ns, then code 0 to 340 mV and back
* for the slew rate, every edge 1 ns.
Vdd2 vdd2 0 {vdd}
Iref2 iref2 0 1u
Vin2 inp2 0 dc {low} ac 1 pwl(0 {mid} 100n {mid} 101n {mid+0.005} 600n {mid+0.005} 601n {low}
+ 1100n {low} 1101n 0.34 1600n 0.34 1601n {low} 2100n {low})
xclosed vdd2 0 iref2 inp2 out2 out2 r2r6_buffer
Vload2 out2 load2 0
Rload2 load2 0 5k
Cload2 out2 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CODE 0, THEN CODE 63
* The control section reads no .param, so the inputs are typed out again.
alter vin1 dc = 0.02
alter vin2 dc = 0.02
op
let input = v(inp2)
let output = v(out2)
let supply = -i(vdd2)
let load = i(vload2)
wrdata op_low.txt input output supply load
ac dec 40 1k 1g
let loop_db = db(-v(out1)/v(inn1))
let loop_deg = 180/pi*cph(-v(out1)/v(inn1))
let closed_db = db(v(out2))
wrdata ac_low.txt loop_db loop_deg closed_db

alter vin1 dc = 0.335
alter vin2 dc = 0.335
op
let input = v(inp2)
let output = v(out2)
let supply = -i(vdd2)
let load = i(vload2)
wrdata op_high.txt input output supply load
ac dec 40 1k 1g
let loop_db = db(-v(out1)/v(inn1))
let loop_deg = 180/pi*cph(-v(out1)/v(inn1))
let closed_db = db(v(out2))
wrdata ac_high.txt loop_db loop_deg closed_db

* STEPS
* The transient starts from the operating point at mid-scale, where its input starts.
alter vin2 dc = 0.18
* The open-loop instance's loop is closed first (1 nH, 1 pF), so it sits as a steady follower:
* held open, it would drift through the record and set the time step, and switched off (VDD at
* 0 V) with its break elements in place, the extracted cell stalled at a time step under 1 ps
* at tt, fast, ff_rc_slow and in one mismatch sample.
alter lbreak = 1e-9
alter cbreak = 1e-12
tran 0.5n 2100n
wrdata steps.txt v(inp2) v(out2)
.endc
.end
