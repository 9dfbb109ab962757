Bigpico wake-up: header release to the first correct decision on a 20 ps skew

.include analog/dcdl.sp
.include analog/bigpico.sp
.include benches/codes.inc
.include benches/drive.inc
.include benches/macro_codes.inc
.param skew=-20p
.csparam half={vdd/2}

* SUPPLIES
vmacro vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* STIMULUS
* The header is released at 2 ns and the first edge pair leaves 6 ns later,
* the earliest that the macro accepts one: at ss_cold the gated rail is only
* up 4 ns after pd falls, and a pair that enters an unpowered line is lost.
vcode code 0 0
vpower_down pd_raw 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rpower_down pd_raw pd_soft 200
xpower_down pd_soft 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_2
xdrive_a sig_a vdd_logic 0 edge_drive at={8n + skew/2}
xdrive_b sig_b vdd_logic 0 edge_drive at={8n - skew/2}

* MACRO
xdut sig_a sig_b pd code code a_first b_first vdd vdd_logic 0 macro_at_codes
cload_a a_first 0 2f   $ controller input
cload_b b_first 0 2f   $ controller input

.control
save pd a_first b_first xdut.xmacro.out_a xdut.xmacro.out_b
* Results across runs are set variables, since each tran drops let vectors.
set worst = 0
set bad = 0
foreach skew_value -2e-11 2e-11
  alterparam skew = $skew_value
  reset
  tran 20p 26n
  meas tran release when v(pd) = $&half fall=1
  meas tran arrive_a when v(xdut.xmacro.out_a) = $&half rise=1
  meas tran arrive_b when v(xdut.xmacro.out_b) = $&half rise=1
  let arrive = arrive_a
  if arrive_b < arrive_a
    let arrive = arrive_b
  end
  meas tran early_a max v(a_first) from=0 to=$&arrive
  meas tran early_b max v(b_first) from=0 to=$&arrive

  * a first when sig_a leads, that is at a negative skew. decided starts at 0,
  * so a decision that never comes reads as a negative wake time below.
  let decided = 0
  if $skew_value < 0
    meas tran decided when v(a_first) = $&half rise=1
    meas tran wrong max v(b_first) from=0 to=$&decided
  else
    meas tran decided when v(b_first) = $&half rise=1
    meas tran wrong max v(a_first) from=0 to=$&decided
  end

  if early_a > half or early_b > half or wrong > half
    echo "wake: a detector output rose before its edge pair decided, at skew $skew_value s"
    set bad = 1
  end
  let took = decided - release
  if took < 0
    echo "wake: no decision at skew $skew_value s"
    set bad = 1
  end
  if took > $worst
    set worst = $&took
  end
end
let wake_ns = $worst * 1e9
if $bad = 0
  print wake_ns
end
.endc
