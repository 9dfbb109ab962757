Bigpico rail sharing, one path's delay against the other path's skew on the gated rail

.include analog/dcdl.sp
.include analog/bigpico.sp
.include benches/codes.inc
.include benches/macro_codes.inc
.param step=0 reference=1 code_a=0 code_b=0
.csparam half={vdd/2}

* Tolerance as in the dnl bench, whose single steps moved by up to 2.2 ps at the
* default truncation tolerance.
.options trtol=1

* SUPPLIES
vmacro vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* STIMULUS
* Eighteen 20 ns cycles. Cycle 0 only settles the lines after the operating
* point. In a sweep, cycle j holds the skew (j - 9) x step, so the skew runs
* from -8 to +8 steps. In a reference run step is 0, sig_b skips cycle 1 and
* sig_a skips cycle 3, so each path gets one edge with the other path idle
* after a cycle of its own.
vcode_a code_a 0 {code_a}
vcode_b code_b 0 {code_b}
vpower_down pd_raw 0 0
rpower_down pd_raw pd_soft 200
xpower_down pd_soft 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_2
xdrive_a sig_a vdd_logic 0 cycle_drive side=1 step={step} skip3={reference}
xdrive_b sig_b vdd_logic 0 cycle_drive side=-1 step={step} skip1={reference}

* DRIVE
* As edge_drive in the shared include, with a skew that moves by one step each
* cycle. Each input takes half of the skew, so neither low time moves by more
* than half a step from one cycle to the next.
.subckt cycle_drive out vdd vss side=1 step=0 skip1=0 skip3=0
.param level1 = {vdd*(1 - skip1)}
.param level3 = {vdd*(1 - skip3)}
.param rise0 = {1n + side*(-8)*step/2}
.param rise1 = {21n + side*(-8)*step/2}
.param rise2 = {41n + side*(-7)*step/2}
.param rise3 = {61n + side*(-6)*step/2}
.param rise4 = {81n + side*(-5)*step/2}
.param rise5 = {101n + side*(-4)*step/2}
.param rise6 = {121n + side*(-3)*step/2}
.param rise7 = {141n + side*(-2)*step/2}
.param rise8 = {161n + side*(-1)*step/2}
.param rise9 = {181n + side*(0)*step/2}
.param rise10 = {201n + side*(1)*step/2}
.param rise11 = {221n + side*(2)*step/2}
.param rise12 = {241n + side*(3)*step/2}
.param rise13 = {261n + side*(4)*step/2}
.param rise14 = {281n + side*(5)*step/2}
.param rise15 = {301n + side*(6)*step/2}
.param rise16 = {321n + side*(7)*step/2}
.param rise17 = {341n + side*(8)*step/2}
vpwl raw vss pwl(0 0
+ {rise0} 0 {rise0 + 40p} {vdd} {rise0 + 10n} {vdd} {rise0 + 10.04n} 0
+ {rise1} 0 {rise1 + 40p} {level1} {rise1 + 10n} {level1} {rise1 + 10.04n} 0
+ {rise2} 0 {rise2 + 40p} {vdd} {rise2 + 10n} {vdd} {rise2 + 10.04n} 0
+ {rise3} 0 {rise3 + 40p} {level3} {rise3 + 10n} {level3} {rise3 + 10.04n} 0
+ {rise4} 0 {rise4 + 40p} {vdd} {rise4 + 10n} {vdd} {rise4 + 10.04n} 0
+ {rise5} 0 {rise5 + 40p} {vdd} {rise5 + 10n} {vdd} {rise5 + 10.04n} 0
+ {rise6} 0 {rise6 + 40p} {vdd} {rise6 + 10n} {vdd} {rise6 + 10.04n} 0
+ {rise7} 0 {rise7 + 40p} {vdd} {rise7 + 10n} {vdd} {rise7 + 10.04n} 0
+ {rise8} 0 {rise8 + 40p} {vdd} {rise8 + 10n} {vdd} {rise8 + 10.04n} 0
+ {rise9} 0 {rise9 + 40p} {vdd} {rise9 + 10n} {vdd} {rise9 + 10.04n} 0
+ {rise10} 0 {rise10 + 40p} {vdd} {rise10 + 10n} {vdd} {rise10 + 10.04n} 0
+ {rise11} 0 {rise11 + 40p} {vdd} {rise11 + 10n} {vdd} {rise11 + 10.04n} 0
+ {rise12} 0 {rise12 + 40p} {vdd} {rise12 + 10n} {vdd} {rise12 + 10.04n} 0
+ {rise13} 0 {rise13 + 40p} {vdd} {rise13 + 10n} {vdd} {rise13 + 10.04n} 0
+ {rise14} 0 {rise14 + 40p} {vdd} {rise14 + 10n} {vdd} {rise14 + 10.04n} 0
+ {rise15} 0 {rise15 + 40p} {vdd} {rise15 + 10n} {vdd} {rise15 + 10.04n} 0
+ {rise16} 0 {rise16 + 40p} {vdd} {rise16 + 10n} {vdd} {rise16 + 10.04n} 0
+ {rise17} 0 {rise17 + 40p} {vdd} {rise17 + 10n} {vdd} {rise17 + 10.04n} 0)
rsource raw soft 200
xbuffer soft vss vss vdd vdd out sky130_fd_sc_hd__buf_4
.ends cycle_drive

* MACRO
xdut sig_a sig_b pd code_a code_b a_first b_first vdd vdd_logic 0 macro_at_codes
cload_a a_first 0 2f   $ controller input
cload_b b_first 0 2f   $ controller input

.control
save sig_a sig_b xdut.xmacro.out_a xdut.xmacro.out_b
* Results across runs are set variables, since each tran drops let vectors.

* IDLE REFERENCES
* Path a's edge of cycle 1 and path b's edge of cycle 3, at codes 0 and 63
alterparam reference = 1
alterparam step = 0
foreach code 0 63
  alterparam code_a = $code
  alterparam code_b = $code
  reset
  tran 20p 71n 0 0.5n
  meas tran in_a when v(sig_a) = $&half rise=2
  meas tran out_a when v(xdut.xmacro.out_a) = $&half rise=2
  meas tran in_b when v(sig_b) = $&half rise=3
  meas tran out_b when v(xdut.xmacro.out_b) = $&half rise=3
  let delay_a = out_a - in_a
  let delay_b = out_b - in_b
  set idle_a_$code = $&delay_a
  set idle_b_$code = $&delay_b
end
let tr_a_ps = 1e12 * ($idle_a_63 - $idle_a_0) / 63
let tr_b_ps = 1e12 * ($idle_b_63 - $idle_b_0) / 63
let td_ps = 32 * (tr_a_ps + tr_b_ps)
print tr_a_ps tr_b_ps td_ps
set tr_a = $&tr_a_ps
set tr_b = $&tr_b_ps
let sweep_step = td_ps * 1e-12 / 8
set sweep_step = $&sweep_step

* SKEW SWEEPS
* Skew from -T_D to +T_D in steps of T_D/8, both codes
alterparam reference = 0
alterparam step = $sweep_step
set worst = 0
set spread_worst = 0
foreach code 0 63
  alterparam code_a = $code
  alterparam code_b = $code
  if $code = 0
    set idle_a = $idle_a_0
    set idle_b = $idle_b_0
  else
    set idle_a = $idle_a_63
    set idle_b = $idle_b_63
  end
  reset
  tran 20p 351n 0 0.5n
  set worst_code = 0
  set low_a = 100
  set high_a = -100
  set low_b = 100
  set high_b = -100
  let cycle = 1
  while cycle < 18
    let edge = cycle + 1
    meas tran in_a when v(sig_a) = $&half rise=$&edge
    meas tran out_a when v(xdut.xmacro.out_a) = $&half rise=$&edge
    meas tran in_b when v(sig_b) = $&half rise=$&edge
    meas tran out_b when v(xdut.xmacro.out_b) = $&half rise=$&edge
    let skew_ps = 1e12 * (in_a - in_b)
    let change_a = 1e12 * (out_a - in_a - $idle_a) / $tr_a
    let change_b = 1e12 * (out_b - in_b - $idle_b) / $tr_b
    echo "skew sweep, code $code: skew $&skew_ps ps, path a $&change_a LSB, path b $&change_b LSB"
    let largest = max(abs(change_a), abs(change_b))
    if largest > $worst_code
      set worst_code = $&largest
    end
    if change_a < $low_a
      set low_a = $&change_a
    end
    if change_a > $high_a
      set high_a = $&change_a
    end
    if change_b < $low_b
      set low_b = $&change_b
    end
    if change_b > $high_b
      set high_b = $&change_b
    end
    let cycle = cycle + 1
  end
  let spread = max($high_a - $low_a, $high_b - $low_b)
  if spread > $spread_worst
    set spread_worst = $&spread
  end
  set worst_$code = $worst_code
  if $worst_code > $worst
    set worst = $worst_code
  end
end

* RESULT
* skew_lsb is the largest change against the idle delay. skew_spread_lsb
* leaves out the part that is the same at every skew, which both paths share
* at the detector.
let skew_zero_lsb = $worst_0
let skew_full_lsb = $worst_63
let skew_lsb = $worst
let skew_spread_lsb = $spread_worst
* A step that is not positive means a garbled reference, so nothing is printed
* and the row fails.
if $tr_a > 0 and $tr_b > 0
  print skew_zero_lsb skew_full_lsb skew_lsb skew_spread_lsb
end
.endc
