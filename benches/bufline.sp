Plain buffer line: delay shift across 1.62 to 1.98 V

* SOURCE
vin src 0 pulse(0 1.8 1n 100p 100p 4n 10n)
rsrc src in 200
vsup sup 0 1.8

* DRIVER AND LINE
xdrv in 0 0 sup sup n0 sky130_fd_sc_hd__buf_4
x1 n0 0 0 sup sup n1 sky130_fd_sc_hd__buf_4
x2 n1 0 0 sup sup n2 sky130_fd_sc_hd__buf_4
x3 n2 0 0 sup sup n3 sky130_fd_sc_hd__buf_4
x4 n3 0 0 sup sup n4 sky130_fd_sc_hd__buf_4
x5 n4 0 0 sup sup n5 sky130_fd_sc_hd__buf_4
x6 n5 0 0 sup sup n6 sky130_fd_sc_hd__buf_4
x7 n6 0 0 sup sup n7 sky130_fd_sc_hd__buf_4
x8 n7 0 0 sup sup n8 sky130_fd_sc_hd__buf_4
xload n8 0 0 sup sup n9 sky130_fd_sc_hd__buf_4

.control
save n0 n8
let supplies = vector(3)
let supplies[0] = 1.62
let supplies[1] = 1.80
let supplies[2] = 1.98
let delays = vector(3)
let k = 0
while k < 3
  alter vsup dc = supplies[k]
  tran 2p 6n
  let half = supplies[k] / 2
  meas tran line_delay trig v(n0) val=half rise=1 targ v(n8) val=half rise=1
  let delays[k] = line_delay
  reset
  let k = k + 1
end
let spread = vecmax(delays) - vecmin(delays)
let shift_pct = 100 * spread / delays[1]
let d162_ps = delays[0] * 1e12
let d180_ps = delays[1] * 1e12
let d198_ps = delays[2] * 1e12
print d162_ps d180_ps d198_ps
print shift_pct
.endc
