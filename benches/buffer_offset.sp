* R2R6 buffer: OUT less the input at mid-scale (180 mV) and at code 0 (20 mV), the buffer in
* unity gain on 5 kOhm and 1 pF with 1 uA sunk from IREF. Operating points only, so that a
* mismatch sample whose loop the ac reading of the buffer bench cannot judge still gives its
* offset.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2

Vdd vdd 0 {vdd}
Iref iref 0 1u
Vin inp 0 0.18
xdut vdd 0 iref inp out out r2r6_buffer
Rload out 0 5k
Cload out 0 1p

.control
set num_threads=1
op
let offset_mv = 1000*(v(out) - v(inp))
print offset_mv
alter vin dc = 0.02
op
let zero_mv = 1000*(v(out) - v(inp))
print zero_mv
.endc
.end
