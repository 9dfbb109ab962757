Delay line pair: T_D across 1.62 to 1.98 V

.include analog/ddlp.sp
.include analog/blend_driver.sp
.include benches/pair_load.inc

* At the default reltol the edge times move by about 2% of T_D.
.options reltol=1e-4

* SUPPLIES
* The pair, its driver and its load each have their own source, all set to the
* same voltage, so the pair's charge can be read alone.
vsup sup 0 {vdd}
vdrv drv 0 {vdd}
vload load 0 {vdd}

* SOURCE AND DRIVER
vin src 0 pulse(0 {vdd} 0.5n 100p 100p 4n 14n)
rsrc src drive 200
xdrv drive 0 0 drv drv in sky130_fd_sc_hd__buf_4

* PAIR
xdut in sd ld sup 0 ddlp

* LOAD: THE COARSE DRIVERS
xload sd ld load 0 pair_load

.control
save in sd ld vsup#branch
let supplies = vector(3)
let supplies[0] = 1.62
let supplies[1] = 1.80
let supplies[2] = 1.98
let delays = vector(3)
let k = 0
while k < 3
  alter vsup dc = supplies[k]
  alter vdrv dc = supplies[k]
  alter vload dc = supplies[k]
  tran 1p 9n
  let half = supplies[k] / 2
  let low = supplies[k] * 0.1
  let high = supplies[k] * 0.9
  meas tran t_in when v(in)=half rise=1
  meas tran t_sd when v(sd)=half rise=1
  meas tran t_ld when v(ld)=half rise=1
  meas tran sd_slew trig v(sd) val=low rise=1 targ v(sd) val=high rise=1
  meas tran ld_slew trig v(ld) val=low rise=1 targ v(ld) val=high rise=1
  let delays[k] = t_ld - t_sd
  let td_ps = delays[k] * 1e12
  let sd_slew_ps = sd_slew * 1e12
  let ld_slew_ps = ld_slew * 1e12
  print td_ps sd_slew_ps ld_slew_ps

  * at 1.80 V: input to ld, and the charge of one rise and fall as a capacitance
  if k = 1
    let tld_ns = (t_ld - t_in) * 1e9
    meas tran pair_charge integ vsup#branch from=0.2n to=9n
    let csw_pf = -pair_charge / supplies[k] * 1e12
    print tld_ns csw_pf
  end
  reset
  let k = k + 1
end

let td_shift_pct = 100 * (vecmax(delays) - vecmin(delays)) / delays[1]
print td_shift_pct
.endc
