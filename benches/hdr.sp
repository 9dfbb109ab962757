Power-down header: wake time, droop during an edge pair, off-current

.include analog/hdr.sp

* LINE LOAD
* Stands in for one delay line with three chains of six kit inverters, each stage loading a MIM.
.subckt line_load in vdd vss
xc1s1 in vss vss vdd vdd c1n1 sky130_fd_sc_hd__inv_4
xc1m1 c1n1 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc1s2 c1n1 vss vss vdd vdd c1n2 sky130_fd_sc_hd__inv_4
xc1m2 c1n2 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc1s3 c1n2 vss vss vdd vdd c1n3 sky130_fd_sc_hd__inv_4
xc1m3 c1n3 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc1s4 c1n3 vss vss vdd vdd c1n4 sky130_fd_sc_hd__inv_4
xc1m4 c1n4 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc1s5 c1n4 vss vss vdd vdd c1n5 sky130_fd_sc_hd__inv_4
xc1m5 c1n5 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc1s6 c1n5 vss vss vdd vdd c1n6 sky130_fd_sc_hd__inv_4
xc1m6 c1n6 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2s1 in vss vss vdd vdd c2n1 sky130_fd_sc_hd__inv_4
xc2m1 c2n1 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2s2 c2n1 vss vss vdd vdd c2n2 sky130_fd_sc_hd__inv_4
xc2m2 c2n2 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2s3 c2n2 vss vss vdd vdd c2n3 sky130_fd_sc_hd__inv_4
xc2m3 c2n3 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2s4 c2n3 vss vss vdd vdd c2n4 sky130_fd_sc_hd__inv_4
xc2m4 c2n4 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2s5 c2n4 vss vss vdd vdd c2n5 sky130_fd_sc_hd__inv_4
xc2m5 c2n5 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2s6 c2n5 vss vss vdd vdd c2n6 sky130_fd_sc_hd__inv_4
xc2m6 c2n6 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc3s1 in vss vss vdd vdd c3n1 sky130_fd_sc_hd__inv_4
xc3m1 c3n1 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc3s2 c3n1 vss vss vdd vdd c3n2 sky130_fd_sc_hd__inv_4
xc3m2 c3n2 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc3s3 c3n2 vss vss vdd vdd c3n3 sky130_fd_sc_hd__inv_4
xc3m3 c3n3 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc3s4 c3n3 vss vss vdd vdd c3n4 sky130_fd_sc_hd__inv_4
xc3m4 c3n4 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc3s5 c3n4 vss vss vdd vdd c3n5 sky130_fd_sc_hd__inv_4
xc3m5 c3n5 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc3s6 c3n5 vss vss vdd vdd c3n6 sky130_fd_sc_hd__inv_4
xc3m6 c3n6 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends line_load

* SUPPLY
vsup vdd 0 {vdd}
vheader vdd vdd_header 0
.csparam v98 = {0.98*vdd}
.csparam half = {vdd/2}

* POWER-DOWN
* pd falls at pd_fall and rises again at pd_rise. The off-current runs move both past the end of the run.
.param pd_fall = 5n pd_rise = 100n
vpd src_pd 0 pwl(0 {vdd} {pd_fall} {vdd} {pd_fall+100p} 0 {pd_rise} 0 {pd_rise+100p} {vdd})
rpd src_pd pd_in 200
xpdbuf pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_4

* EDGE PAIR
* Rising edges at 30 ns and falling edges at 40 ns, with b 20 ps behind a.
va src_a 0 pwl(0 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0)
vb src_b 0 pwl(0 0 30.02n 0 30.07n {vdd} 40.02n {vdd} 40.07n 0)
ra src_a in_a 200
rb src_b in_b 200
xbufa in_a 0 0 vdd vdd line_a sky130_fd_sc_hd__buf_4
xbufb in_b 0 0 vdd vdd line_b sky130_fd_sc_hd__buf_4

* HEADER AND LOAD
.param vddv_start = 0
.ic v(vddv) = {vddv_start}
xdut vdd_header pd vddv 0 hdr
vload vddv vddv_load 0
xloada line_a vddv_load 0 line_load
xloadb line_b vddv_load 0 line_load

.control
save pd vddv vheader#branch vload#branch

* WAKE AND DROOP
tran 10p 50n
meas tran pd_release when v(pd)=half fall=1
meas tran rail_up when v(vddv)=v98 rise=1
let rail_ns = (rail_up - pd_release) * 1e9
meas tran before_rise find v(vddv) at=29.9n
meas tran low_rise min v(vddv) from=30n to=36n
meas tran before_fall find v(vddv) at=39.9n
meas tran low_fall min v(vddv) from=40n to=46n
let droop_pct = max((before_rise - low_rise) / before_rise, (before_fall - low_fall) / before_fall) * 100
meas tran load_peak max vload#branch from=30n to=36n
meas tran load_charge integ vload#branch from=30n to=36n
let load_peak_ma = load_peak * 1e3
let load_charge_pc = load_charge * 1e12
meas tran inrush max vheader#branch from=5n to=25n

* rail capacitance from the charge delivered on release
meas tran wake_charge integ vheader#branch from=5n to=25n
meas tran rail_settled find v(vddv) at=25n
let rail_pf = wake_charge / rail_settled * 1e12
let inrush_ma = inrush * 1e3
print rail_ns droop_pct load_peak_ma load_charge_pc inrush_ma rail_pf
let rail_farads = rail_pf * 1e-12
set rail_farads = $&rail_farads

* DISCHARGE AFTER POWER-DOWN
alterparam pd_rise = 25n
reset
tran 1n 3u
meas tran pd_set when v(pd)=half rise=1
meas tran rail_empty when v(vddv)=0.1 fall=1
let discharge_ns = (rail_empty - pd_set) * 1e9
print discharge_ns

* OFF-CURRENT
* pd stays high and the rail starts at 0 V, where the discharge device holds it. settle_pct is C dV/dt
* over the last 100 ns as a share of the reading, and must stay under 2% where the reading is judged (ff_hot).
alterparam pd_fall = 1
alterparam pd_rise = 2
reset
tran 1n 600n
meas tran leak_avg avg vheader#branch from=500n to=600n
meas tran vddv_v find v(vddv) at=600n
meas tran vddv_early find v(vddv) at=500n
let leak_ua = leak_avg * 1e6
let settle_pct = abs($rail_farads * (vddv_v - vddv_early) / 100e-9) / leak_avg * 100
print leak_ua vddv_v settle_pct

* Cross-check from a full rail
alterparam vddv_start = $&v98
reset
tran 1n 3u
meas tran leak_full_avg avg vheader#branch from=2.9u to=3u
let leak_from_full_ua = leak_full_avg * 1e6
print leak_from_full_ua
.endc
.end
