Bigpico wake-up: header release to the first correct decision on a 20 ps skew

.include analog/dcdl.sp
.include analog/bigpico.sp
.include benches/codes.inc
.include benches/macro_codes.inc
.param skew=-20p
.csparam half={vdd/2}

* SUPPLIES
vmacro vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* STIMULUS
* The header is released at 2 ns and the first edge pair leaves at pair_at,
* 6 ns later in the plain case, the earliest that the macro accepts one: at
* ss_cold and ss_hot the gated rail is only up about 4 ns after pd falls, and
* a pair that enters an unpowered line is lost.
* In the held cases one input rises at 1 ns, while pd is still high, and falls
* at held_until, either while the rail comes up or once it is up. The pair
* follows 8 ns after that fall, the shortest low time of the inputs.
.param pair_at=8n held_a=0 held_b=0 held_until=3n
vcode code 0 0
vpower_down pd_raw 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rpower_down pd_raw pd_soft 200
xpower_down pd_soft 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_2
xdrive_a sig_a vdd_logic 0 held_drive at={pair_at + skew/2} held={held_a} until={held_until}
xdrive_b sig_b vdd_logic 0 held_drive at={pair_at - skew/2} held={held_b} until={held_until}

* DRIVE
* As edge_drive in the shared include, with an optional high level from 1 ns to until
.subckt held_drive out vdd vss at=8n held=0 until=3n
vpwl raw vss pwl(0 0 1n 0 1.04n {held*vdd} {until} {held*vdd} {until+40p} 0
+ {at} 0 {at+40p} {vdd} {at+10n} {vdd} {at+10.04n} 0)
rsource raw soft 200
xbuffer soft vss vss vdd vdd out sky130_fd_sc_hd__buf_4
.ends held_drive

* MACRO
xdut sig_a sig_b pd code code a_first b_first vdd vdd_logic 0 macro_at_codes
cload_a a_first 0 2f   $ controller input
cload_b b_first 0 2f   $ controller input

.control
save pd a_first b_first xdut.xmacro.out_a xdut.xmacro.out_b
* Results across runs are set variables, since each tran drops let vectors.
set worst = 0
set bad = 0
set early_errors = 0

* CASES
* The plain case, sig_a held until the rail is coming up and until it is up,
* and sig_b held until it is up
set case_pair = ( 8e-9 11e-9 21e-9 21e-9 )
set case_held_a = ( 0 1 1 0 )
set case_held_b = ( 0 0 0 1 )
set case_until = ( 3e-9 3e-9 13e-9 13e-9 )
let case = 0
while case < 4
  let index = case + 1
  set pair_value = $case_pair[$&index]
  set held_a = $case_held_a[$&index]
  set held_b = $case_held_b[$&index]
  set until_value = $case_until[$&index]
  alterparam pair_at = $pair_value
  alterparam held_a = $held_a
  alterparam held_b = $held_b
  alterparam held_until = $until_value
  let stop = $pair_value + 18e-9
  set stop = $&stop
  let launch_from = $pair_value - 1e-9

  foreach skew_value -2e-11 2e-11
    alterparam skew = $skew_value
    reset
    tran 20p $stop
    meas tran release when v(pd) = $&half fall=1
    meas tran launch when v(sig_b) = $&half rise=1 td=$&launch_from
    meas tran arrive_a when v(xdut.xmacro.out_a) = $&half rise=1 td=$&launch
    meas tran arrive_b when v(xdut.xmacro.out_b) = $&half rise=1 td=$&launch
    let arrive = arrive_a
    if arrive_b < arrive_a
      let arrive = arrive_b
    end
    meas tran early_a max v(a_first) from=0 to=$&arrive
    meas tran early_b max v(b_first) from=0 to=$&arrive

    * a first when sig_a leads, that is at a negative skew. decided starts at 0,
    * so a decision that never comes reads as one before the pair below.
    let decided = 0
    if $skew_value < 0
      meas tran decided when v(a_first) = $&half rise=1
      meas tran wrong max v(b_first) from=0 to=$&decided
    else
      meas tran decided when v(b_first) = $&half rise=1
      meas tran wrong max v(a_first) from=0 to=$&decided
    end

    let failed = 0
    if early_a > half or early_b > half or wrong > half
      echo "wake: a detector output rose before its edge pair decided, at skew $skew_value s, pair at $pair_value s, held $held_a $held_b"
      let failed = 1
    end
    let took = decided - release
    if decided < arrive
      echo "wake: no decision at skew $skew_value s, pair at $pair_value s, held $held_a $held_b"
      let failed = 1
    end

    if case = 0
      if failed = 1
        set bad = 1
      end
      if took > $worst
        set worst = $&took
      end
    else
      let count = $early_errors + failed
      set early_errors = $&count
    end
  end
  let case = case + 1
end

let wake_ns = $worst * 1e9
if $bad = 0
  print wake_ns
end
let early_errors = $early_errors
print early_errors
.endc
