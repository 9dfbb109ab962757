One delay line path, each block's delay at codes 0 and 63

.include analog/dcdl.sp
.include benches/codes.inc
.include benches/drive.inc
.csparam half={vdd/2}

* SUPPLY
vsup vdd 0 {vdd}

* INPUT GATE
* The same gate and wire as in the macro, enabled.
xdrive sig vdd 0 edge_drive at=0.5n
xgate sig vdd 0 in vdd 0 ingate
cwire_in in 0 5f ; wire estimate, gate to line

* CODES
vcode code 0 dc 0
xcodes code te0 te1 te2 te3 te4 te5 te6 te7 to0 to1 to2 to3 to4 to5 to6 to7
+ tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 vdd 0 codes

* PATH
xline in te0 te1 te2 te3 te4 te5 te6 te7 to0 to1 to2 to3 to4 to5 to6 to7
+ tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 out vdd 0 dcdl
cwire_out out 0 8f ; wire estimate, line to detector
xdetector out 0 first second vdd 0 pdet

.control
save sig in xline.xpair.head xline.sd xline.ld xline.ye xline.yf out

* CODE 0
* The even blender follows sd alone and the fine blender ye alone.
tran 5p 7n
meas tran t_sig when v(sig)=half rise=1
meas tran t_in when v(in)=half rise=1
meas tran t_head when v(xline.xpair.head)=half rise=1
meas tran t_sd when v(xline.sd)=half rise=1
meas tran t_ld when v(xline.ld)=half rise=1
meas tran t_ye when v(xline.ye)=half rise=1
meas tran t_yf when v(xline.yf)=half rise=1
meas tran t_out when v(out)=half rise=1
let gate_ps = 1e12 * (t_in - t_sig)
let driver_ps = 1e12 * (t_head - t_in)
let short_ps = 1e12 * (t_sd - t_head)
let long_ps = 1e12 * (t_ld - t_head)
let sd_ps = 1e12 * (t_sd - t_in)
let ld_ps = 1e12 * (t_ld - t_in)
let td_ps = 1e12 * (t_ld - t_sd)
let is1_c0_ps = 1e12 * (t_ye - t_sd)
let is2_c0_ps = 1e12 * (t_yf - t_ye)
let out_c0_ps = 1e12 * (t_out - t_yf)
let ti_ns = 1e9 * (t_out - t_in)
print gate_ps driver_ps short_ps long_ps sd_ps ld_ps td_ps is1_c0_ps is2_c0_ps out_c0_ps ti_ns

* CODE 63
* The even blender sits at phase 8 and follows ld alone.
alter vcode dc = 63
tran 5p 8n
meas tran t_in when v(in)=half rise=1
meas tran t_ld when v(xline.ld)=half rise=1
meas tran t_ye when v(xline.ye)=half rise=1
meas tran t_yf when v(xline.yf)=half rise=1
meas tran t_out when v(out)=half rise=1
let is1_c63_ps = 1e12 * (t_ye - t_ld)
let is2_c63_ps = 1e12 * (t_yf - t_ye)
let out_c63_ps = 1e12 * (t_out - t_yf)
let full_ns = 1e9 * (t_out - t_in)
print is1_c63_ps is2_c63_ps out_c63_ps full_ns
.endc
.end
