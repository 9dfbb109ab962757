Delay line history, one path's delay after the shortest and the longest low time

.include analog/dcdl.sp
.include benches/codes.inc
.include benches/lines_zero_full.inc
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
xlines in out_zero out_full vdd 0 lines_zero_full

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
