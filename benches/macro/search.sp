Bigpico macro, controller co-simulated, code error at one skew

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/analog/dcdl.sp
.include $ROOT/analog/bigpico.sp
.include $ROOT/benches/codes.inc
.include $ROOT/benches/drive.inc
$PARAMETERS
.param period=20n
.csparam skew_value={skew}

* At the default truncation tolerance an edge time after 4 ns of flight is off
* by up to 50 ps, which moved the calibration step by 4.5% on its own.
.options trtol=1
.csparam half={vdd/2}

* SUPPLY
* Steady by default. The droop rows let it fall over the search, from 130 ns,
* when the calibration copy's last edge has been read, to 450 ns.
vsupply vdd 0 pwl(0 {supply_start} 130n {supply_start} 450n {supply_end})

* SOC SIDE
* Edges launch 0.6 ns after clk rises, sig_a later by skew. Each input falls
* fall_a or fall_b after clk rises: at most 12 ns, which leaves it low for at
* least 8 ns before its next rising edge.
vclock clock_raw 0 pulse(0 {vdd} 0 40p 40p {period/2 - 40p} {period})
rclock clock_raw clock_soft 200
xclock clock_soft 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vpower_down pd_raw 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rpower_down pd_raw pd_soft 200
xpower_down pd_soft 0 0 vdd vdd pd sky130_fd_sc_hd__buf_4
vstart start_raw 0 pwl(0 0 25n 0 25.1n {vdd})
rstart start_raw start_soft 200
xstart start_soft 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
xdrive_a sig_a vdd 0 edge_drive at={0.6n + skew/2} width={fall_a - 0.6n - skew/2}
xdrive_b sig_b vdd 0 edge_drive at={0.6n - skew/2} width={fall_b - 0.6n + skew/2}

* MACRO
xdut sig_a sig_b pd tea0 tea1 tea2 tea3 tea4 tea5 tea6 tea7 toa0 toa1 toa2 toa3 toa4 toa5 toa6
+ toa7 tfa0 tfa1 tfa2 tfa3 tfa4 tfa5 tfa6 tfa7 teb0 teb1 teb2 teb3 teb4 teb5 teb6 teb7 tob0 tob1
+ tob2 tob3 tob4 tob5 tob6 tob7 tfb0 tfb1 tfb2 tfb3 tfb4 tfb5 tfb6 tfb7 a_first b_first vdd 0
+ bigpico

* CONTROLLER
* Bridges get explicit delays, since XSPICE defaults to 1 ns. Icarus cannot
* take back a step that ngspice later rejects ("time reversal"), so the
* controller is declared irreversible, and its 1 ns output delay with steps of
* at most 0.5 ns keeps its outputs off the step-cutting path. The codes still
* settle 9 ns before the next edges, so each code bit's bridge stands in for
* the first stage of its kit buffer and drives only the output stage.
abridge_in [b_first a_first pd start clk] [d_b_first d_a_first d_pd d_start d_clk] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
acontroller [d_b_first d_a_first d_pd d_start d_clk] [ d_done d_dccb5 d_dccb4 d_dccb3 d_dccb2
+ d_dccb1 d_dccb0 d_dcca5 d_dcca4 d_dcca3 d_dcca2 d_dcca1 d_dcca0 d_tfa7 d_tfa6 d_tfa5 d_tfa4
+ d_tfa3 d_tfa2 d_tfa1 d_tfa0 d_toa7 d_toa6 d_toa5 d_toa4 d_toa3 d_toa2 d_toa1 d_toa0 d_tea7
+ d_tea6 d_tea5 d_tea4 d_tea3 d_tea2 d_tea1 d_tea0 d_tfb7 d_tfb6 d_tfb5 d_tfb4 d_tfb3 d_tfb2
+ d_tfb1 d_tfb0 d_tob7 d_tob6 d_tob5 d_tob4 d_tob3 d_tob2 d_tob1 d_tob0 d_teb7 d_teb6 d_teb5
+ d_teb4 d_teb3 d_teb2 d_teb1 d_teb0 ] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bigpico_cosim.vvp"] delay=1n irreversible=1
abridge_codes [ d_tea0 d_tea1 d_tea2 d_tea3 d_tea4 d_tea5 d_tea6 d_tea7 d_toa0 d_toa1 d_toa2
+ d_toa3 d_toa4 d_toa5 d_toa6 d_toa7 d_tfa0 d_tfa1 d_tfa2 d_tfa3 d_tfa4 d_tfa5 d_tfa6 d_tfa7
+ d_teb0 d_teb1 d_teb2 d_teb3 d_teb4 d_teb5 d_teb6 d_teb7 d_tob0 d_tob1 d_tob2 d_tob3 d_tob4
+ d_tob5 d_tob6 d_tob7 d_tfb0 d_tfb1 d_tfb2 d_tfb3 d_tfb4 d_tfb5 d_tfb6 d_tfb7 ] [
+ bar_tea0 bar_tea1 bar_tea2 bar_tea3 bar_tea4 bar_tea5 bar_tea6 bar_tea7 bar_toa0 bar_toa1
+ bar_toa2 bar_toa3 bar_toa4 bar_toa5 bar_toa6 bar_toa7 bar_tfa0 bar_tfa1 bar_tfa2 bar_tfa3
+ bar_tfa4 bar_tfa5 bar_tfa6 bar_tfa7 bar_teb0 bar_teb1 bar_teb2 bar_teb3 bar_teb4 bar_teb5
+ bar_teb6 bar_teb7 bar_tob0 bar_tob1 bar_tob2 bar_tob3 bar_tob4 bar_tob5 bar_tob6 bar_tob7
+ bar_tfb0 bar_tfb1 bar_tfb2 bar_tfb3 bar_tfb4 bar_tfb5 bar_tfb6 bar_tfb7 ] to_analog_inverted
abridge_out [ d_dcca0 d_dcca1 d_dcca2 d_dcca3 d_dcca4 d_dcca5 d_dccb0 d_dccb1 d_dccb2 d_dccb3
+ d_dccb4 d_dccb5 d_done ] [
+ dcca0 dcca1 dcca2 dcca3 dcca4 dcca5 dccb0 dccb1 dccb2 dccb3 dccb4 dccb5 done ] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p input_load=1f
.model to_analog_inverted dac_bridge out_low={vdd} out_high=0 t_rise=100p t_fall=100p input_load=1f

* CODE DRIVERS
* The output stage of sky130_fd_sc_hd__buf_2, its two fingers merged, on the
* always-on rail; the bridge above stands in for the buffer's first stage.
* The search draws no mismatch samples. The benches that do keep whole kit
* buffers (benches/codes.inc), since their device order sets their draws.
.subckt code_stage in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
.ends code_stage
xdrive_tea0 bar_tea0 tea0 vdd 0 code_stage
xdrive_tea1 bar_tea1 tea1 vdd 0 code_stage
xdrive_tea2 bar_tea2 tea2 vdd 0 code_stage
xdrive_tea3 bar_tea3 tea3 vdd 0 code_stage
xdrive_tea4 bar_tea4 tea4 vdd 0 code_stage
xdrive_tea5 bar_tea5 tea5 vdd 0 code_stage
xdrive_tea6 bar_tea6 tea6 vdd 0 code_stage
xdrive_tea7 bar_tea7 tea7 vdd 0 code_stage
xdrive_toa0 bar_toa0 toa0 vdd 0 code_stage
xdrive_toa1 bar_toa1 toa1 vdd 0 code_stage
xdrive_toa2 bar_toa2 toa2 vdd 0 code_stage
xdrive_toa3 bar_toa3 toa3 vdd 0 code_stage
xdrive_toa4 bar_toa4 toa4 vdd 0 code_stage
xdrive_toa5 bar_toa5 toa5 vdd 0 code_stage
xdrive_toa6 bar_toa6 toa6 vdd 0 code_stage
xdrive_toa7 bar_toa7 toa7 vdd 0 code_stage
xdrive_tfa0 bar_tfa0 tfa0 vdd 0 code_stage
xdrive_tfa1 bar_tfa1 tfa1 vdd 0 code_stage
xdrive_tfa2 bar_tfa2 tfa2 vdd 0 code_stage
xdrive_tfa3 bar_tfa3 tfa3 vdd 0 code_stage
xdrive_tfa4 bar_tfa4 tfa4 vdd 0 code_stage
xdrive_tfa5 bar_tfa5 tfa5 vdd 0 code_stage
xdrive_tfa6 bar_tfa6 tfa6 vdd 0 code_stage
xdrive_tfa7 bar_tfa7 tfa7 vdd 0 code_stage
xdrive_teb0 bar_teb0 teb0 vdd 0 code_stage
xdrive_teb1 bar_teb1 teb1 vdd 0 code_stage
xdrive_teb2 bar_teb2 teb2 vdd 0 code_stage
xdrive_teb3 bar_teb3 teb3 vdd 0 code_stage
xdrive_teb4 bar_teb4 teb4 vdd 0 code_stage
xdrive_teb5 bar_teb5 teb5 vdd 0 code_stage
xdrive_teb6 bar_teb6 teb6 vdd 0 code_stage
xdrive_teb7 bar_teb7 teb7 vdd 0 code_stage
xdrive_tob0 bar_tob0 tob0 vdd 0 code_stage
xdrive_tob1 bar_tob1 tob1 vdd 0 code_stage
xdrive_tob2 bar_tob2 tob2 vdd 0 code_stage
xdrive_tob3 bar_tob3 tob3 vdd 0 code_stage
xdrive_tob4 bar_tob4 tob4 vdd 0 code_stage
xdrive_tob5 bar_tob5 tob5 vdd 0 code_stage
xdrive_tob6 bar_tob6 tob6 vdd 0 code_stage
xdrive_tob7 bar_tob7 tob7 vdd 0 code_stage
xdrive_tfb0 bar_tfb0 tfb0 vdd 0 code_stage
xdrive_tfb1 bar_tfb1 tfb1 vdd 0 code_stage
xdrive_tfb2 bar_tfb2 tfb2 vdd 0 code_stage
xdrive_tfb3 bar_tfb3 tfb3 vdd 0 code_stage
xdrive_tfb4 bar_tfb4 tfb4 vdd 0 code_stage
xdrive_tfb5 bar_tfb5 tfb5 vdd 0 code_stage
xdrive_tfb6 bar_tfb6 tfb6 vdd 0 code_stage
xdrive_tfb7 bar_tfb7 tfb7 vdd 0 code_stage

.control
save clk done a_first b_first xdut.in_a xdut.out_a xdut.in_b xdut.out_b dcca0 dcca1 dcca2 dcca3 dcca4 dcca5
+ dccb0 dccb1 dccb2 dccb3 dccb4 dccb5
stop when v(done) > $&half
tran 20p 1.4u 0 0.5n

* CODES AT DONE
meas tran t_done when v(done) = $&half rise=1
let code_vector_a = (v(dcca0) + 2 * v(dcca1) + 4 * v(dcca2) + 8 * v(dcca3) + 16 * v(dcca4) + 32 * v(dcca5)) / (2 * half)
let code_vector_b = (v(dccb0) + 2 * v(dccb1) + 4 * v(dccb2) + 8 * v(dccb3) + 16 * v(dccb4) + 32 * v(dccb5)) / (2 * half)
meas tran dcca find code_vector_a at=$&t_done
meas tran dccb find code_vector_b at=$&t_done

* STEP FROM THE CALIBRATION COPY
* Its own deck runs first and passes its T_R in.
let tr_ps = calibration_tr_ps

* RESULT
let measured_ps = (dccb - dcca) * tr_ps
let err_lsb = abs(dccb - dcca - 1e12 * skew_value / tr_ps)

* OWN STEP OF THE LEADING PATH
* From its second edge, before the search moves its code, to its last edge,
* against the calibration copy's step. Edges are counted from 15 ns, after
* the flush at release has left the lines.
meas tran a_in_first when v(xdut.in_a) = $&half rise=2 td=15n
meas tran a_out_first when v(xdut.out_a) = $&half rise=2 td=15n
meas tran a_in_last when v(xdut.in_a) = $&half rise=last
meas tran a_out_last when v(xdut.out_a) = $&half rise=last
meas tran b_in_first when v(xdut.in_b) = $&half rise=2 td=15n
meas tran b_out_first when v(xdut.out_b) = $&half rise=2 td=15n
meas tran b_in_last when v(xdut.in_b) = $&half rise=last
meas tran b_out_last when v(xdut.out_b) = $&half rise=last
meas tran a_code_first find code_vector_a at=$&a_in_first
meas tran a_code_last find code_vector_a at=$&a_in_last
meas tran b_code_first find code_vector_b at=$&b_in_first
meas tran b_code_last find code_vector_b at=$&b_in_last
let span_a = a_code_last - a_code_first
let span_b = b_code_last - b_code_first
if span_a > span_b
  let own_ps = 1e12 * ((a_out_last - a_in_last) - (a_out_first - a_in_first)) / span_a
else
  let own_ps = 1e12 * ((b_out_last - b_in_last) - (b_out_first - b_in_first)) / span_b
end
let gain_err_pct = 100 * abs(own_ps - tr_ps) / tr_ps

* DECISION MARGIN
* The flip is the last rising edge of either detector output; its margin is
* to the clock fall that read it.
meas tran flip_a when v(a_first) = $&half rise=last
meas tran flip_b when v(b_first) = $&half rise=last
meas tran read_edge when v(clk) = $&half fall=last
let flip = flip_a
if flip_b > flip_a
  let flip = flip_b
end
let margin_ns = 1e9 * (read_edge - flip)

print dcca dccb tr_ps own_ps gain_err_pct measured_ps err_lsb margin_ns
.endc
.end
