Bigpico wake-up: header release to the first correct decision on a 20 ps skew

.include analog/dcdl.sp
.include analog/bigpico.sp
.include benches/codes.inc
.include benches/macro_codes.inc
.param skew=-20p
.csparam half={vdd/2}
.csparam tenth={vdd/10}

* SUPPLIES
vmacro vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* STIMULUS
* The header is released at 2 ns and the first edge pair leaves at pair_at,
* 6 ns later in the plain case, the earliest that the macro accepts one: at
* ss_cold and ss_hot the gated rail is only up about 4 ns after pd falls, and
* a pair that enters an unpowered line is lost. In the plain case a second
* pair follows 20 ns later, once the header's main stage is fully on.
* In the held cases one input rises at held_from, 1 ns while pd is still high,
* and falls at held_until, either while the rail comes up or once it is up.
* In the race cases sig_a rises 100 or 300 ps after pd falls, while its enable
* is still being set, and stays high for 10 ns. The pair follows 8 ns after
* the fall, the shortest low time of the inputs.
.param pair_at=8n held_a=0 held_b=0 held_from=1n held_until=3n second_pair=0
vcode code 0 0
vpower_down pd_raw 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rpower_down pd_raw pd_soft 200
xpower_down pd_soft 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_2
xdrive_a sig_a vdd_logic 0 held_drive at={pair_at + skew/2} held={held_a} from={held_from} until={held_until}
+ second={second_pair}
xdrive_b sig_b vdd_logic 0 held_drive at={pair_at - skew/2} held={held_b} from={held_from} until={held_until}
+ second={second_pair}

* DRIVE
* As edge_drive in the shared include, with an optional high level from from to
* until and an optional second pulse one cycle after the first
.subckt held_drive out vdd vss at=8n held=0 from=1n until=3n second=0
vpwl raw vss pwl(0 0 {from} 0 {from+40p} {held*vdd} {until} {held*vdd} {until+40p} 0
+ {at} 0 {at+40p} {vdd} {at+10n} {vdd} {at+10.04n} 0
+ {at+20n} 0 {at+20.04n} {second*vdd} {at+30n} {second*vdd} {at+30.04n} 0)
rsource raw soft 200
xbuffer soft vss vss vdd vdd out sky130_fd_sc_hd__buf_4
.ends held_drive

* MACRO
xdut sig_a sig_b pd code code a_first b_first vdd vdd_logic 0 macro_at_codes
cload_a a_first 0 2f   $ controller input
cload_b b_first 0 2f   $ controller input

.control
save pd sig_a a_first b_first xdut.xmacro.out_a xdut.xmacro.out_b xdut.xmacro.in_a
save xdut.xmacro.vddv xdut.xmacro.xheader.gate
* Results across runs are set variables, since each tran drops let vectors.
set worst = 0
set bad = 0
set early_errors = 0
set race_errors = 0
set main_half = 0
set main_on = 0
set launch_after = 0
set pair_droop = 0
set pair_error = 0
set flush_rise = 1
set flush_end = 0

* CASES
* The plain case, sig_a held until the rail is coming up and until it is up,
* sig_b held until it is up, and sig_a rising about 100 and 300 ps after pd
* falls (kind 0 plain, 1 held, 2 race)
set case_kind = ( 0 1 1 1 2 2 )
set case_pair = ( 8e-9 11e-9 21e-9 21e-9 20.105e-9 20.305e-9 )
set case_held_a = ( 0 1 1 0 1 1 )
set case_held_b = ( 0 0 0 1 0 0 )
set case_from = ( 1e-9 1e-9 1e-9 1e-9 2.105e-9 2.305e-9 )
set case_until = ( 3e-9 3e-9 13e-9 13e-9 12.105e-9 12.305e-9 )
let case = 0
while case < 6
  let index = case + 1
  set kind = $case_kind[$&index]
  set pair_value = $case_pair[$&index]
  set held_a = $case_held_a[$&index]
  set held_b = $case_held_b[$&index]
  set from_value = $case_from[$&index]
  set until_value = $case_until[$&index]
  alterparam pair_at = $pair_value
  alterparam held_a = $held_a
  alterparam held_b = $held_b
  alterparam held_from = $from_value
  alterparam held_until = $until_value
  alterparam second_pair = 0
  let stop = $pair_value + 18e-9
  if $kind = 0
    alterparam second_pair = 1
    let stop = $pair_value + 28e-9
  end
  if $kind = 2
    let stop = $pair_value + 9.5e-9
  end
  set stop = $&stop
  let launch_from = $pair_value - 1e-9

  foreach skew_value -2e-11 2e-11
    alterparam skew = $skew_value
    reset
    * The held and race cases read a decision and no time, so their step may
    * grow between edges, at the macro bench's tolerance.
    if $kind = 0
      option trtol=7
      tran 20p $stop
    else
      option trtol=1
      tran 20p $stop 0 0.5n
    end
    meas tran release when v(pd) = $&half fall=1
    meas tran launch when v(sig_b) = $&half rise=1 td=$&launch_from
    meas tran arrive_a when v(xdut.xmacro.out_a) = $&half rise=1 td=$&launch
    meas tran arrive_b when v(xdut.xmacro.out_b) = $&half rise=1 td=$&launch
    let arrive = arrive_a
    let settled = arrive_a
    if arrive_b < arrive_a
      let arrive = arrive_b
    else
      let settled = arrive_b
    end

    if $kind < 2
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
    end

    * HEADER STAGES AND FLUSH
    * Main stage's gate against the first pair's launch, the rail's dip while
    * that pair is in the lines, that pair's skew at the detector against
    * the second pair's, and the flush's edges at line input a
    if $kind = 0
      let second_from = $pair_value + 19e-9
      meas tran launch_a when v(sig_a) = $&half rise=1
      meas tran launch_a2 when v(sig_a) = $&half rise=2
      meas tran launch_b2 when v(sig_b) = $&half rise=2
      meas tran arrive_a2 when v(xdut.xmacro.out_a) = $&half rise=1 td=$&second_from
      meas tran arrive_b2 when v(xdut.xmacro.out_b) = $&half rise=1 td=$&second_from
      let first_ps = 1e12 * ((arrive_a - launch_a) - (arrive_b - launch))
      let second_ps = 1e12 * ((arrive_a2 - launch_a2) - (arrive_b2 - launch_b2))
      let error = abs(first_ps - second_ps)
      echo "wake: path a less path b, first pair $&first_ps ps, second pair $&second_ps ps, at skew $skew_value s"
      if error > $pair_error
        set pair_error = $&error
      end
      meas tran flush_high when v(xdut.xmacro.in_a) = $&half rise=1
      meas tran flush_low when v(xdut.xmacro.in_a) = $&half fall=1
      let high_after = flush_high - release
      let low_after = flush_low - release
      if high_after < $flush_rise
        set flush_rise = $&high_after
      end
      if low_after > $flush_end
        set flush_end = $&low_after
      end
      meas tran gate_half when v(xdut.xmacro.xheader.gate) = $&half fall=1
      meas tran gate_low when v(xdut.xmacro.xheader.gate) = $&tenth fall=1
      meas tran rail_launch find v(xdut.xmacro.vddv) at=$&launch
      meas tran rail_low min v(xdut.xmacro.vddv) from=$&launch to=$&settled
      let half_after = gate_half - release
      let low_after = gate_low - release
      let launch_delay = launch - release
      let droop = 100 * (rail_launch - rail_low) / rail_launch
      if half_after > $main_half
        set main_half = $&half_after
      end
      if low_after > $main_on
        set main_on = $&low_after
      end
      if launch_delay > $launch_after
        set launch_after = $&launch_delay
      end
      if droop > $pair_droop
        set pair_droop = $&droop
      end
    end

    * RACE WITH THE ENABLE
    * Any decision made by the early edge is discarded with the controller's
    * first cycle, so only the levels after the pair are judged.
    if $kind = 2
      meas tran race_edge when v(sig_a) = $&half rise=1
      * Read after the flush at release has ended and before sig_a falls
      let probe = release + 5e-9
      meas tran race_entered find v(xdut.xmacro.in_a) at=$&probe
      let race_ps = 1e12 * (race_edge - release)
      if race_entered > half
        echo "wake: sig_a rose $&race_ps ps after pd fell and entered line a"
      else
        echo "wake: sig_a rose $&race_ps ps after pd fell and was held out of line a"
      end
      let settled = settled + 1.5e-9
      meas tran level_a find v(a_first) at=$&settled
      meas tran level_b find v(b_first) at=$&settled
      let failed = 0
      if $skew_value < 0
        if level_a < half or level_b > half
          let failed = 1
        end
      else
        if level_b < half or level_a > half
          let failed = 1
        end
      end
      if failed = 1
        echo "wake: wrong decision after the race at skew $skew_value s, sig_a $&race_ps ps after pd"
      end
      let count = $race_errors + failed
      set race_errors = $&count
    end

    if $kind = 0
      if failed = 1
        set bad = 1
      end
      if took > $worst
        set worst = $&took
      end
    end
    if $kind = 1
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
let race_errors = $race_errors
print early_errors race_errors
let main_half_ns = $main_half * 1e9
let main_on_ns = $main_on * 1e9
let launch_ns = $launch_after * 1e9
let pair_droop_pct = $pair_droop
let pair_error_ps = $pair_error
let flush_rise_ns = $flush_rise * 1e9
let flush_end_ns = $flush_end * 1e9
print main_half_ns main_on_ns launch_ns pair_droop_pct pair_error_ps flush_rise_ns flush_end_ns
.endc
