Delay line history, one path's delay after the shortest and the longest low time and after a code step

.include analog/dcdl.sp
.include benches/codes.inc
.include benches/lines_zero_full.inc
.csparam half={vdd/2}

* SUPPLY
vsup vdd 0 {vdd}

* SOURCE
* Rises at 0.6 ns and falls at 10.6 ns, then rises again at rise2. The inputs
* may fall up to 2 ns after clk falls and rise up to 1 ns after clk rises, so
* the low time lies between 8 and 11 ns. The code-step case sets
* train_offset to 0 for a 20 ns train of eight pulses. The low-time cases
* leave it at 1 s, which puts the later pulses and the code steps past their
* end and adds no breakpoints.
.param fall1=10.6n
.param rise2=20.6n
.param train_offset=1
vsig raw 0 pwl(0 0 0.6n 0 0.64n {vdd} {fall1} {vdd} {fall1 + 40p} 0 {rise2} 0 {rise2 + 40p} {vdd}
+ {train_offset + 30.6n} {vdd} {train_offset + 30.64n} 0 {train_offset + 40.6n} 0 {train_offset + 40.64n} {vdd}
+ {train_offset + 50.6n} {vdd} {train_offset + 50.64n} 0 {train_offset + 60.6n} 0 {train_offset + 60.64n} {vdd}
+ {train_offset + 70.6n} {vdd} {train_offset + 70.64n} 0 {train_offset + 80.6n} 0 {train_offset + 80.64n} {vdd}
+ {train_offset + 90.6n} {vdd} {train_offset + 90.64n} 0 {train_offset + 100.6n} 0 {train_offset + 100.64n} {vdd}
+ {train_offset + 110.6n} {vdd} {train_offset + 110.64n} 0 {train_offset + 120.6n} 0 {train_offset + 120.64n} {vdd}
+ {train_offset + 130.6n} {vdd} {train_offset + 130.64n} 0 {train_offset + 140.6n} 0 {train_offset + 140.64n} {vdd})
rsig raw soft 200
xbuffer soft 0 0 vdd vdd sig sky130_fd_sc_hd__buf_4
xgate sig vdd 0 in vdd 0 ingate
cwire_in in 0 5f ; wire estimate, gate to line

* CODES
* Steady at 0 and 63 for the low-time cases. In the code-step case each line
* steps 9 ns before the 3rd, 5th and 7th edges, as the search steps its code
* on the falling clk edge: 0, 63, 7, 8 and 63, 0, 31, 32.
vcode_zero code_zero 0 pwl(0 0 {train_offset + 31.6n} 0 {train_offset + 31.61n} 63
+ {train_offset + 71.6n} 63 {train_offset + 71.61n} 7 {train_offset + 111.6n} 7 {train_offset + 111.61n} 8)
vcode_full code_full 0 pwl(0 63 {train_offset + 31.6n} 63 {train_offset + 31.61n} 0
+ {train_offset + 71.6n} 0 {train_offset + 71.61n} 31 {train_offset + 111.6n} 31 {train_offset + 111.61n} 32)

* LINES
xlines in code_zero code_full out_zero out_full vdd 0 lines_zero_full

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

* CODE STEPS
* The first edge after each step is timed against the next edge at the same
* code, one period later. The edge after the operating point is not read.
alterparam fall1 = 10.6n
alterparam rise2 = 20.6n
alterparam train_offset = 0
reset
tran 10p 150n
compose zero_codes values 0 0 63 63 7 7 8 8
compose full_codes values 63 63 0 0 31 31 32 32
meas tran in_steady when v(in)=half rise=2
meas tran zero_steady when v(out_zero)=half rise=2
meas tran full_steady when v(out_full)=half rise=2
let step_tr_ps = 1e12 * (full_steady - zero_steady) / 63
let worst_ps = 0
let edge = 3
while edge < 9
  let steady_edge = edge + 1
  meas tran in_step when v(in)=half rise=$&edge
  meas tran zero_step when v(out_zero)=half rise=$&edge
  meas tran full_step when v(out_full)=half rise=$&edge
  meas tran in_steady when v(in)=half rise=$&steady_edge
  meas tran zero_steady when v(out_zero)=half rise=$&steady_edge
  meas tran full_steady when v(out_full)=half rise=$&steady_edge
  let zero_late_ps = 1e12 * ((zero_step - in_step) - (zero_steady - in_steady))
  let full_late_ps = 1e12 * ((full_step - in_step) - (full_steady - in_steady))
  let zero_from = zero_codes[edge - 2]
  let zero_to = zero_codes[edge - 1]
  let full_from = full_codes[edge - 2]
  let full_to = full_codes[edge - 1]
  echo "code step $&zero_from to $&zero_to: first edge later by $&zero_late_ps ps"
  echo "code step $&full_from to $&full_to: first edge later by $&full_late_ps ps"
  if abs(zero_late_ps) > worst_ps
    let worst_ps = abs(zero_late_ps)
  end
  if abs(full_late_ps) > worst_ps
    let worst_ps = abs(full_late_ps)
  end
  let edge = edge + 2
end
let step_history_ps = worst_ps
let step_history_lsb = worst_ps / step_tr_ps
print step_tr_ps step_history_ps step_history_lsb
.endc
.end
