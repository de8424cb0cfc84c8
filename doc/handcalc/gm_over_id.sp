* Source device gm/ID and unit sigma over width and length at 1 uA
.lib cornerMOSlv.lib mos_tt
.param wp=1.2u lp=2.5u
Vdd vdd 0 1.2
Vd d 0 0.6
XM1 d g vdd vdd sg13_lv_pmos w={wp} l={lp} ng=1 m=1
Vg g 0 0.5

.control
set num_threads=1
foreach w 0.7 0.8 1.0 1.2 1.5 2.0
  foreach l 1.5 2.0 2.5 3.0 4.0
    alterparam wp = {$w*1e-6}
    alterparam lp = {$l*1e-6}
    reset
    dc vg 0.9 0 -0.002
    let id = i(vd)
    let gm_id = abs(deriv(id))/id
    meas dc gm_over_id find gm_id when id=1e-6
    let area = $w*$l
    let sigma_pct = sqrt((0.22*gm_over_id)^2/area + 0.33^2/area + (0.4/$w)^2 + (0.2/$l)^2)
    echo "w_um $w l_um $l area_um2 $&area gm_over_id $&gm_over_id sigma_pct $&sigma_pct"
  end
end
.endc
.end
