Delay line pair: power-up with the input held low

.include analog/ddlp.sp
.include analog/blend_driver.sp
.include benches/pair_load.inc

* SUPPLIES
* The pair and its load sit on the gated rail, which ramps from 0 V in 1 ns.
* The driver stays on the always-on rail and holds the input low.
vrail rail 0 pwl(0 0 1n 0 2n {vdd})
vdrv drv 0 {vdd}

* INPUT HELD LOW
vin src 0 0
rsrc src drive 200
xdrv drive 0 0 drv drv in sky130_fd_sc_hd__buf_4

* PAIR
xdut in sd ld rail 0 ddlp

* LOAD: THE COARSE DRIVERS
xload sd ld rail 0 pair_load

.control
save sd ld
tran 2p 12n
meas tran powerup_max_sd_v max v(sd) from=0 to=12n
meas tran powerup_max_ld_v max v(ld) from=0 to=12n
.endc
