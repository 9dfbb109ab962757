Delay cells of the line pair against supply

.include analog/ddlp.sp
.options reltol=1e-4

* SOURCE
vin src 0 pulse(0 {vdd} 0.5n 100p 100p 3n 8n)
rsrc src in 200
vsup sup 0 {vdd}

* SHORT-LINE CELLS
xdrvs in 0 0 sup sup s0 sky130_fd_sc_hd__buf_2
xs1 s0 s1 sup sup 0 ddlp_short_cell
xs2 s1 s2 0 sup 0 ddlp_short_cell
xs3 s2 s3 sup sup 0 ddlp_short_cell
xs4 s3 s4 0 sup 0 ddlp_short_cell
xs5 s4 s5 sup sup 0 ddlp_short_cell

* LONG-LINE CELLS
xdrvl in 0 0 sup sup l0 sky130_fd_sc_hd__buf_2
xl1 l0 l1 sup sup 0 ddlp_long_cell
xl2 l1 l2 0 sup 0 ddlp_long_cell
xl3 l2 l3 sup sup 0 ddlp_long_cell
xl4 l3 l4 0 sup 0 ddlp_long_cell
xl5 l4 l5 sup sup 0 ddlp_long_cell

.control
save s2 s4 l2 l4
let supplies = vector(3)
let supplies[0] = 1.62
let supplies[1] = 1.80
let supplies[2] = 1.98
let short_tau = vector(3)
let long_tau = vector(3)
let k = 0
while k < 3
  alter vsup dc = supplies[k]
  tran 1p 6n
  let half = supplies[k] / 2
  * two cells, one edge each way, halved
  meas tran short_pair trig v(s2) val=half rise=1 targ v(s4) val=half rise=1
  meas tran long_pair trig v(l2) val=half rise=1 targ v(l4) val=half rise=1
  let short_tau[k] = short_pair / 2
  let long_tau[k] = long_pair / 2
  reset
  let k = k + 1
end

let svt_162_ps = short_tau[0] * 1e12
let svt_180_ps = short_tau[1] * 1e12
let svt_198_ps = short_tau[2] * 1e12
let lvt_162_ps = long_tau[0] * 1e12
let lvt_180_ps = long_tau[1] * 1e12
let lvt_198_ps = long_tau[2] * 1e12
print svt_162_ps svt_180_ps svt_198_ps
print lvt_162_ps lvt_180_ps lvt_198_ps

* slopes in ps/V, relative sensitivity in %/V
let svt_slope_ps_per_v = (svt_162_ps - svt_198_ps) / 0.36
let lvt_slope_ps_per_v = (lvt_162_ps - lvt_198_ps) / 0.36
let svt_sens_pct_per_v = 100 * svt_slope_ps_per_v / svt_180_ps
let lvt_sens_pct_per_v = 100 * lvt_slope_ps_per_v / lvt_180_ps
let count_ratio = svt_slope_ps_per_v / lvt_slope_ps_per_v
print svt_slope_ps_per_v lvt_slope_ps_per_v
print svt_sens_pct_per_v lvt_sens_pct_per_v
print count_ratio

* residual of the chosen counts, 6 long and 2 short cells, lines alone
let lines = 6 * long_tau - 2 * short_tau
let lines_td_ps = lines[1] * 1e12
let lines_shift_pct = 100 * (vecmax(lines) - vecmin(lines)) / lines[1]
print lines_td_ps lines_shift_pct
.endc
