Bigpico macro, controller co-simulated, code error at one skew

.include analog/dcdl.sp
.include analog/bigpico.sp
.include benches/codes.inc
.include benches/drive.inc
.param skew=150p
.param period=20n
.param fall_a=10.6n
.param fall_b=10.6n
.param supply_start={vdd}
.param supply_end={vdd}
.csparam skew_value={skew}

* At the default truncation tolerance an edge time after 4 ns of flight is off
* by up to 50 ps, which moved the calibration step by 4.5% on its own.
.options trtol=1
.csparam half={vdd/2}

* SUPPLY
* Steady by default. The droop rows let it fall over the search, from after the
* calibration copy's last edge (120 ns) to 450 ns.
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
* settle 9 ns before the next edges.
abridge_in [b_first a_first pd start clk] [d_b_first d_a_first d_pd d_start d_clk] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
acontroller [d_b_first d_a_first d_pd d_start d_clk] [ d_done d_dccb5 d_dccb4 d_dccb3 d_dccb2
+ d_dccb1 d_dccb0 d_dcca5 d_dcca4 d_dcca3 d_dcca2 d_dcca1 d_dcca0 d_tfa7 d_tfa6 d_tfa5 d_tfa4
+ d_tfa3 d_tfa2 d_tfa1 d_tfa0 d_toa7 d_toa6 d_toa5 d_toa4 d_toa3 d_toa2 d_toa1 d_toa0 d_tea7
+ d_tea6 d_tea5 d_tea4 d_tea3 d_tea2 d_tea1 d_tea0 d_tfb7 d_tfb6 d_tfb5 d_tfb4 d_tfb3 d_tfb2
+ d_tfb1 d_tfb0 d_tob7 d_tob6 d_tob5 d_tob4 d_tob3 d_tob2 d_tob1 d_tob0 d_teb7 d_teb6 d_teb5
+ d_teb4 d_teb3 d_teb2 d_teb1 d_teb0 ] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bigpico_cosim.vvp"] delay=1n irreversible=1
abridge_out [ d_tea0 d_tea1 d_tea2 d_tea3 d_tea4 d_tea5 d_tea6 d_tea7 d_toa0 d_toa1 d_toa2
+ d_toa3 d_toa4 d_toa5 d_toa6 d_toa7 d_tfa0 d_tfa1 d_tfa2 d_tfa3 d_tfa4 d_tfa5 d_tfa6 d_tfa7
+ d_teb0 d_teb1 d_teb2 d_teb3 d_teb4 d_teb5 d_teb6 d_teb7 d_tob0 d_tob1 d_tob2 d_tob3 d_tob4
+ d_tob5 d_tob6 d_tob7 d_tfb0 d_tfb1 d_tfb2 d_tfb3 d_tfb4 d_tfb5 d_tfb6 d_tfb7 d_dcca0 d_dcca1
+ d_dcca2 d_dcca3 d_dcca4 d_dcca5 d_dccb0 d_dccb1 d_dccb2 d_dccb3 d_dccb4 d_dccb5 d_done ] [
+ raw_tea0 raw_tea1 raw_tea2 raw_tea3 raw_tea4 raw_tea5 raw_tea6 raw_tea7 raw_toa0 raw_toa1
+ raw_toa2 raw_toa3 raw_toa4 raw_toa5 raw_toa6 raw_toa7 raw_tfa0 raw_tfa1 raw_tfa2 raw_tfa3
+ raw_tfa4 raw_tfa5 raw_tfa6 raw_tfa7 raw_teb0 raw_teb1 raw_teb2 raw_teb3 raw_teb4 raw_teb5
+ raw_teb6 raw_teb7 raw_tob0 raw_tob1 raw_tob2 raw_tob3 raw_tob4 raw_tob5 raw_tob6 raw_tob7
+ raw_tfb0 raw_tfb1 raw_tfb2 raw_tfb3 raw_tfb4 raw_tfb5 raw_tfb6 raw_tfb7 dcca0 dcca1 dcca2
+ dcca3 dcca4 dcca5 dccb0 dccb1 dccb2 dccb3 dccb4 dccb5 done ] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p input_load=1f

* CODE BUFFERS
* The codes reach the macro through kit buffers on the always-on rail.
xbuf_tea0 raw_tea0 0 0 vdd vdd tea0 sky130_fd_sc_hd__buf_2
xbuf_tea1 raw_tea1 0 0 vdd vdd tea1 sky130_fd_sc_hd__buf_2
xbuf_tea2 raw_tea2 0 0 vdd vdd tea2 sky130_fd_sc_hd__buf_2
xbuf_tea3 raw_tea3 0 0 vdd vdd tea3 sky130_fd_sc_hd__buf_2
xbuf_tea4 raw_tea4 0 0 vdd vdd tea4 sky130_fd_sc_hd__buf_2
xbuf_tea5 raw_tea5 0 0 vdd vdd tea5 sky130_fd_sc_hd__buf_2
xbuf_tea6 raw_tea6 0 0 vdd vdd tea6 sky130_fd_sc_hd__buf_2
xbuf_tea7 raw_tea7 0 0 vdd vdd tea7 sky130_fd_sc_hd__buf_2
xbuf_toa0 raw_toa0 0 0 vdd vdd toa0 sky130_fd_sc_hd__buf_2
xbuf_toa1 raw_toa1 0 0 vdd vdd toa1 sky130_fd_sc_hd__buf_2
xbuf_toa2 raw_toa2 0 0 vdd vdd toa2 sky130_fd_sc_hd__buf_2
xbuf_toa3 raw_toa3 0 0 vdd vdd toa3 sky130_fd_sc_hd__buf_2
xbuf_toa4 raw_toa4 0 0 vdd vdd toa4 sky130_fd_sc_hd__buf_2
xbuf_toa5 raw_toa5 0 0 vdd vdd toa5 sky130_fd_sc_hd__buf_2
xbuf_toa6 raw_toa6 0 0 vdd vdd toa6 sky130_fd_sc_hd__buf_2
xbuf_toa7 raw_toa7 0 0 vdd vdd toa7 sky130_fd_sc_hd__buf_2
xbuf_tfa0 raw_tfa0 0 0 vdd vdd tfa0 sky130_fd_sc_hd__buf_2
xbuf_tfa1 raw_tfa1 0 0 vdd vdd tfa1 sky130_fd_sc_hd__buf_2
xbuf_tfa2 raw_tfa2 0 0 vdd vdd tfa2 sky130_fd_sc_hd__buf_2
xbuf_tfa3 raw_tfa3 0 0 vdd vdd tfa3 sky130_fd_sc_hd__buf_2
xbuf_tfa4 raw_tfa4 0 0 vdd vdd tfa4 sky130_fd_sc_hd__buf_2
xbuf_tfa5 raw_tfa5 0 0 vdd vdd tfa5 sky130_fd_sc_hd__buf_2
xbuf_tfa6 raw_tfa6 0 0 vdd vdd tfa6 sky130_fd_sc_hd__buf_2
xbuf_tfa7 raw_tfa7 0 0 vdd vdd tfa7 sky130_fd_sc_hd__buf_2
xbuf_teb0 raw_teb0 0 0 vdd vdd teb0 sky130_fd_sc_hd__buf_2
xbuf_teb1 raw_teb1 0 0 vdd vdd teb1 sky130_fd_sc_hd__buf_2
xbuf_teb2 raw_teb2 0 0 vdd vdd teb2 sky130_fd_sc_hd__buf_2
xbuf_teb3 raw_teb3 0 0 vdd vdd teb3 sky130_fd_sc_hd__buf_2
xbuf_teb4 raw_teb4 0 0 vdd vdd teb4 sky130_fd_sc_hd__buf_2
xbuf_teb5 raw_teb5 0 0 vdd vdd teb5 sky130_fd_sc_hd__buf_2
xbuf_teb6 raw_teb6 0 0 vdd vdd teb6 sky130_fd_sc_hd__buf_2
xbuf_teb7 raw_teb7 0 0 vdd vdd teb7 sky130_fd_sc_hd__buf_2
xbuf_tob0 raw_tob0 0 0 vdd vdd tob0 sky130_fd_sc_hd__buf_2
xbuf_tob1 raw_tob1 0 0 vdd vdd tob1 sky130_fd_sc_hd__buf_2
xbuf_tob2 raw_tob2 0 0 vdd vdd tob2 sky130_fd_sc_hd__buf_2
xbuf_tob3 raw_tob3 0 0 vdd vdd tob3 sky130_fd_sc_hd__buf_2
xbuf_tob4 raw_tob4 0 0 vdd vdd tob4 sky130_fd_sc_hd__buf_2
xbuf_tob5 raw_tob5 0 0 vdd vdd tob5 sky130_fd_sc_hd__buf_2
xbuf_tob6 raw_tob6 0 0 vdd vdd tob6 sky130_fd_sc_hd__buf_2
xbuf_tob7 raw_tob7 0 0 vdd vdd tob7 sky130_fd_sc_hd__buf_2
xbuf_tfb0 raw_tfb0 0 0 vdd vdd tfb0 sky130_fd_sc_hd__buf_2
xbuf_tfb1 raw_tfb1 0 0 vdd vdd tfb1 sky130_fd_sc_hd__buf_2
xbuf_tfb2 raw_tfb2 0 0 vdd vdd tfb2 sky130_fd_sc_hd__buf_2
xbuf_tfb3 raw_tfb3 0 0 vdd vdd tfb3 sky130_fd_sc_hd__buf_2
xbuf_tfb4 raw_tfb4 0 0 vdd vdd tfb4 sky130_fd_sc_hd__buf_2
xbuf_tfb5 raw_tfb5 0 0 vdd vdd tfb5 sky130_fd_sc_hd__buf_2
xbuf_tfb6 raw_tfb6 0 0 vdd vdd tfb6 sky130_fd_sc_hd__buf_2
xbuf_tfb7 raw_tfb7 0 0 vdd vdd tfb7 sky130_fd_sc_hd__buf_2

* CALIBRATION COPY
* A third line on the same supply measures T_R from codes 0 and 63.
vcalibration_code calibration_code 0 pwl(0 0 100n 0 100.1n 63)
xcalibration_codes calibration_code cal_te0 cal_te1 cal_te2 cal_te3 cal_te4 cal_te5 cal_te6
+ cal_te7 cal_to0 cal_to1 cal_to2 cal_to3 cal_to4 cal_to5 cal_to6 cal_to7 cal_tf0 cal_tf1
+ cal_tf2 cal_tf3 cal_tf4 cal_tf5 cal_tf6 cal_tf7 vdd 0 codes
* Four pulses: code 0 settles on the first and is read on the second, code 63
* settles on the third and is read on the fourth. The copy then idles, so it
* adds no switching to the rest of the search.
vcalibration_pulses calibration_raw 0 pwl(0 0 0.6n 0 0.64n {vdd} 10.6n {vdd} 10.64n 0 20.6n 0 20.64n {vdd}
+ 30.6n {vdd} 30.64n 0 100.6n 0 100.64n {vdd} 110.6n {vdd} 110.64n 0 120.6n 0 120.64n {vdd} 130.6n {vdd}
+ 130.64n 0)
rcalibration calibration_raw calibration_soft 200
xcalibration_buffer calibration_soft 0 0 vdd vdd calibration_in sky130_fd_sc_hd__buf_4
xcalibration calibration_in cal_te0 cal_te1 cal_te2 cal_te3 cal_te4 cal_te5 cal_te6 cal_te7
+ cal_to0 cal_to1 cal_to2 cal_to3 cal_to4 cal_to5 cal_to6 cal_to7 cal_tf0 cal_tf1 cal_tf2
+ cal_tf3 cal_tf4 cal_tf5 cal_tf6 cal_tf7 calibration_out vdd 0 dcdl
ccalibration_load calibration_out 0 8f   $ wire estimate, as the macro's line to detector
* Its detector's other input stays low, so the line sees the macro's load.
xcalibration_detector calibration_out 0 cal_first cal_second vdd 0 pdet

.control
save clk done a_first b_first calibration_in calibration_out xdut.in_a xdut.out_a xdut.in_b xdut.out_b dcca0 dcca1 dcca2 dcca3 dcca4 dcca5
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
meas tran in_zero when v(calibration_in) = $&half rise=2
meas tran out_zero when v(calibration_out) = $&half rise=2
meas tran in_full when v(calibration_in) = $&half rise=4
meas tran out_full when v(calibration_out) = $&half rise=4
let tr_ps = 1e12 * ((out_full - in_full) - (out_zero - in_zero)) / 63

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
