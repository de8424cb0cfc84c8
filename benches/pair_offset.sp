* NMOS matched pair input-referred offset at a 10 uA tail, drains held at 0.6 V
.lib cornerMOSlv.lib mos_tt

* BIAS
Vss vss 0 0
Itail s vss 10u
Vga ga vss 0.6
Vgb gb ga dc 0 ac 1

* PAIR, DRAINS HELD
xdut vss s ga gb da db matched_pair_n
Vda da vss 0.6
Vdb db vss 0.6

.control
set num_threads=1

* NEWTON STEPS ON GB - GA
* The slope comes from an ac run at each point. Vectors live in the plot of their own analysis,
* so the current difference is read back from the op plot by its name.
repeat 3
  op
  let current_gap = i(vda) - i(vdb)
  set balance = $curplot
  ac lin 1 1 1
  let slope = real(i(vda) - i(vdb))
  alter vgb dc = @vgb[dc] - {$balance}.current_gap/slope
end

op
let offset_mv = 1000*@vgb[dc]
print offset_mv
.endc
.end
