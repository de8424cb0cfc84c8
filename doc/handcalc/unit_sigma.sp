* Source device current mismatch at 1 uA, Monte Carlo over the kit's mismatch parameters
.lib cornerMOSlv.lib mos_tt_mismatch
.param vg=0.6489
Vdd vdd 0 1.2
Vd d 0 0.6
Vg g 0 {vg}
XM1 d g vdd vdd sg13_lv_pmos w=1.2u l=2.5u ng=1 m=1

.control
set num_threads=1
setseed 11
let samples = 400
let current = vector(samples)
let index = 0
while index < samples
  reset
  op
  let current[index] = i(vd)
  let index = index + 1
end
let mean_ua = mean(current)*1e6
let sigma_pct = sqrt(mean((current - mean(current))^2))/mean(current)*100
print mean_ua sigma_pct
print current[0] current[1] current[2]
.endc
.end
