* IDAC6 array unit current: bit 0 against a reference free of mismatch, every drain at VBP
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2

* SUPPLIES AND BIAS
* The reference is the unit's M1 and M2 as kit devices with mm_ok=0, so a sample's spread is
* bit 0's own. Its cascode drain is its gate, so the array's drains held at VBP copy its
* operating point.
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vbp vss 1u
XMR1 sr vbp vdd vdd sg13_lv_pmos w=0.7u l=3u ng=1 m=1 mm_ok=0
XMR2 vbp vbc sr vdd sg13_lv_pmos w=2.1u l=0.3u ng=1 m=1 mm_ok=0
Vbc vbc vbp -0.16

* ARRAY, EVERY DRAIN AT VBP
Edrain drain vss vbp vss 1
Vb0 drain b0 0
xdut vdd vss vbp vbc b0 others others others others others others idac6_array
Vothers drain others 0

.control
set num_threads=1
op
* the array sources its current into b0, against the sense of vb0
let unit_error_pct = 100*(-i(vb0)/@iref[dc] - 1)
let others_ua = -i(vothers)*1e6
print unit_error_pct others_ua
.endc
.end
