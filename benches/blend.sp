Phase blender k sweep on the delay line pair's edges
.include analog/dcdl.sp
.include benches/codes.inc

* SUPPLY AND INPUT
vsup vdd 0 {vdd}
vin src 0 pulse(0 {vdd} 0.5n 100p 100p 9n 30n)
rsrc src inb 200
xdrv inb 0 0 vdd vdd in sky130_fd_sc_hd__buf_4

* WEIGHTS
vke ke 0 dc 0
vko ko 0 dc 4
vkf kf 0 dc 4
xte0 ke te0 vdd 0 therm_bit index=0
xte1 ke te1 vdd 0 therm_bit index=1
xte2 ke te2 vdd 0 therm_bit index=2
xte3 ke te3 vdd 0 therm_bit index=3
xte4 ke te4 vdd 0 therm_bit index=4
xte5 ke te5 vdd 0 therm_bit index=5
xte6 ke te6 vdd 0 therm_bit index=6
xte7 ke te7 vdd 0 therm_bit index=7
xto0 ko to0 vdd 0 therm_bit index=0
xto1 ko to1 vdd 0 therm_bit index=1
xto2 ko to2 vdd 0 therm_bit index=2
xto3 ko to3 vdd 0 therm_bit index=3
xto4 ko to4 vdd 0 therm_bit index=4
xto5 ko to5 vdd 0 therm_bit index=5
xto6 ko to6 vdd 0 therm_bit index=6
xto7 ko to7 vdd 0 therm_bit index=7
xtf0 kf tf0 vdd 0 therm_bit index=0
xtf1 kf tf1 vdd 0 therm_bit index=1
xtf2 kf tf2 vdd 0 therm_bit index=2
xtf3 kf tf3 vdd 0 therm_bit index=3
xtf4 kf tf4 vdd 0 therm_bit index=4
xtf5 kf tf5 vdd 0 therm_bit index=5
xtf6 kf tf6 vdd 0 therm_bit index=6
xtf7 kf tf7 vdd 0 therm_bit index=7

* DELAY LINE
* The product's delay line itself, its stages probed inside it, so the bench
* sees the same sizes, wire estimates and output buffer as every other bench.
xline in te0 te1 te2 te3 te4 te5 te6 te7 to0 to1 to2 to3 to4 to5 to6 to7
+ tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 out vdd 0 dcdl
cout out 0 20f ; detector gate and wire estimate, as in the output buffer's sizing

.control
save in xline.sd xline.ld xline.ye xline.yo xline.yf vdd xline.xeven.sum
let rise_coarse = vector(9)
let rise_fine = vector(9)
let edges = vector(6)

* COARSE STAGE
let k = 0
while k < 9
  alter vke dc = k
  if k = 4
    tran 10p 22n
  else
    tran 10p 10n
  end
  meas tran supply find v(vdd) at=0.4n
  let half = supply / 2
  let low = supply / 10
  let high = supply - low
  meas tran rise_delay trig v(in) val=half rise=1 targ v(xline.ye) val=half rise=1
  let rise_coarse[k] = rise_delay
  meas tran short_time when v(xline.sd)=half rise=1
  meas tran long_time when v(xline.ld)=half rise=1
  let short_ps = short_time * 1e12
  let long_ps = long_time * 1e12
  echo "coarse $&k sd $&short_ps ld $&long_ps"
  if k = 4
    meas tran pair_delay trig v(xline.sd) val=half rise=1 targ v(xline.ld) val=half rise=1
    meas tran sd_rise trig v(xline.sd) val=low rise=1 targ v(xline.sd) val=high rise=1
    meas tran sum_fall trig v(xline.xeven.sum) val=high fall=1 targ v(xline.xeven.sum) val=low fall=1
    meas tran ye_rise trig v(xline.ye) val=low rise=1 targ v(xline.ye) val=high rise=1
    let edges[0] = pair_delay
    let edges[1] = sd_rise
    let edges[2] = sum_fall
    let edges[3] = ye_rise
    meas tran ld_rise trig v(xline.ld) val=low rise=1 targ v(xline.ld) val=high rise=1
    let edges[4] = ld_rise
    meas tran sum_rise trig v(xline.xeven.sum) val=low rise=1 targ v(xline.xeven.sum) val=high rise=1
    let edges[5] = sum_rise
  end
  let k = k + 1
end

* FINE STAGE
* The coarse blenders sit at adjacent phases 3 and 4, as for code 24.
alter vke dc = 3
alter vko dc = 4
let k = 0
while k < 9
  alter vkf dc = k
  tran 10p 10n
  meas tran supply find v(vdd) at=0.4n
  let half = supply / 2
  meas tran rise_delay trig v(in) val=half rise=1 targ v(xline.yf) val=half rise=1
  let rise_fine[k] = rise_delay
  meas tran even_time when v(xline.ye)=half rise=1
  meas tran odd_time when v(xline.yo)=half rise=1
  let spacing_ps = (odd_time - even_time) * 1e12
  let even_ps = even_time * 1e12
  echo "fine $&k even $&even_ps spacing $&spacing_ps"
  let k = k + 1
end

* LINEARITY
* Rising output edges only, since the detector decides on those. Errors are
* against the line through k = 0 and k = 8, in steps of that line.
let index = vector(9)
let step_rc = (rise_coarse[8] - rise_coarse[0]) / 8
let step_rf = (rise_fine[8] - rise_fine[0]) / 8
let error_rc = (rise_coarse - rise_coarse[0] - index * step_rc) / step_rc
let error_rf = (rise_fine - rise_fine[0] - index * step_rf) / step_rf
let k = 0
while k < 9
  let coarse_ps = rise_coarse[k] * 1e12
  let coarse_err = error_rc[k]
  let fine_ps = rise_fine[k] * 1e12
  let fine_err = error_rf[k]
  echo "k $&k coarse $&coarse_ps ps $&coarse_err step fine $&fine_ps ps $&fine_err step"
  let k = k + 1
end
let phase_err_step = vecmax(abs(error_rc))
let phase_err2_step = vecmax(abs(error_rf))
let td_ps = edges[0] * 1e12
let sd_rise_ps = edges[1] * 1e12
let sum_fall_ps = edges[2] * 1e12
let ye_rise_ps = edges[3] * 1e12
let ld_rise_ps = edges[4] * 1e12
let sum_rise_ps = edges[5] * 1e12
let step_coarse_ps = step_rc * 1e12
let step_fine_ps = step_rf * 1e12
print td_ps sd_rise_ps ld_rise_ps sum_fall_ps sum_rise_ps ye_rise_ps step_coarse_ps step_fine_ps
print phase_err_step phase_err2_step
.endc
.end
