Delay line history, one path's delay after the shortest and the longest low time

.include analog/dcdl.sp
.include benches/codes.inc
.csparam half={vdd/2}

* SUPPLY
vsup vdd 0 {vdd}

* SOURCE
* Rises at 0.6 ns and falls at 10.6 ns, then rises again at rise2. The inputs
* may fall up to 2 ns after clk falls and rise up to 1 ns after clk rises, so
* the low time lies between 8 and 11 ns.
.param fall1=10.6n
.param rise2=20.6n
vsig raw 0 pwl(0 0 0.6n 0 0.64n {vdd} {fall1} {vdd} {fall1 + 40p} 0 {rise2} 0 {rise2 + 40p} {vdd})
rsig raw soft 200
xbuffer soft 0 0 vdd vdd sig sky130_fd_sc_hd__buf_4
xgate sig vdd in vdd 0 ingate
cwire_in in 0 5f ; wire estimate, gate to line

* LINES AT CODES 0 AND 63
vzero code_zero 0 dc 0
vfull code_full 0 dc 63
xcodes_zero code_zero z_te0 z_te1 z_te2 z_te3 z_te4 z_te5 z_te6 z_te7 z_to0 z_to1 z_to2 z_to3
+ z_to4 z_to5 z_to6 z_to7 z_tf0 z_tf1 z_tf2 z_tf3 z_tf4 z_tf5 z_tf6 z_tf7 vdd 0 codes
xcodes_full code_full f_te0 f_te1 f_te2 f_te3 f_te4 f_te5 f_te6 f_te7 f_to0 f_to1 f_to2 f_to3
+ f_to4 f_to5 f_to6 f_to7 f_tf0 f_tf1 f_tf2 f_tf3 f_tf4 f_tf5 f_tf6 f_tf7 vdd 0 codes
xzero in z_te0 z_te1 z_te2 z_te3 z_te4 z_te5 z_te6 z_te7 z_to0 z_to1 z_to2 z_to3 z_to4 z_to5
+ z_to6 z_to7 z_tf0 z_tf1 z_tf2 z_tf3 z_tf4 z_tf5 z_tf6 z_tf7 out_zero vdd 0 dcdl
xfull in f_te0 f_te1 f_te2 f_te3 f_te4 f_te5 f_te6 f_te7 f_to0 f_to1 f_to2 f_to3 f_to4 f_to5
+ f_to6 f_to7 f_tf0 f_tf1 f_tf2 f_tf3 f_tf4 f_tf5 f_tf6 f_tf7 out_full vdd 0 dcdl
cwire_zero out_zero 0 8f ; wire estimate, line to detector
cwire_full out_full 0 8f ; wire estimate, line to detector
xdetector out_zero out_full first_zero first_full vdd 0 pdet

.control
save in out_zero out_full
* Delays of the second rising edge after each low time. Results are kept in
* set variables, because each tran opens a plot of its own.

* SHORTEST LOW TIME
alterparam fall1 = 12n
alterparam rise2 = 20n
reset
tran 10p 32n
meas tran in_second when v(in)=half rise=2
meas tran zero_second when v(out_zero)=half rise=2
meas tran full_second when v(out_full)=half rise=2
let zero_short_ps = 1e12 * (zero_second - in_second)
let full_short_ps = 1e12 * (full_second - in_second)
print zero_short_ps full_short_ps
set zero_short = $&zero_short_ps
set full_short = $&full_short_ps

* LONGEST LOW TIME
alterparam fall1 = 10n
alterparam rise2 = 21n
reset
tran 10p 33n
meas tran in_second when v(in)=half rise=2
meas tran zero_second when v(out_zero)=half rise=2
meas tran full_second when v(out_full)=half rise=2
let zero_long_ps = 1e12 * (zero_second - in_second)
let full_long_ps = 1e12 * (full_second - in_second)
print zero_long_ps full_long_ps

* RESULT
* T_R from the longer low time, the history as the larger change of the two
* codes, in steps.
let tr_ps = (full_long_ps - zero_long_ps) / 63
let change_zero = abs($zero_short - zero_long_ps)
let change_full = abs($full_short - full_long_ps)
let history_ps = max(change_zero, change_full)
let history_lsb = history_ps / tr_ps
print tr_ps history_ps history_lsb
.endc
.end
