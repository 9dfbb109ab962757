Bigpico calibration copy: T_R of a third delay line from codes 0 and 63

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/analog/dcdl.sp
.include $ROOT/benches/codes.inc
$PARAMETERS
.csparam half={vdd/2}

* As in the search deck.
.options trtol=1

* SUPPLY
* The search's supply holds supply_start until 130 ns, after the copy's last
* edge has been read, so the copy runs on that level alone.
vsupply vdd 0 {supply_start}

* CALIBRATION COPY
* A third line on the search's supply measures T_R from codes 0 and 63. It
* runs ahead of the search in a deck of its own, so the search's long
* transient carries two delay lines and not three.
vcalibration_code calibration_code 0 pwl(0 0 100n 0 100.1n 63)
xcalibration_codes calibration_code cal_te0 cal_te1 cal_te2 cal_te3 cal_te4 cal_te5 cal_te6
+ cal_te7 cal_to0 cal_to1 cal_to2 cal_to3 cal_to4 cal_to5 cal_to6 cal_to7 cal_tf0 cal_tf1
+ cal_tf2 cal_tf3 cal_tf4 cal_tf5 cal_tf6 cal_tf7 vdd 0 codes
* Four pulses: code 0 settles on the first and is read on the second, code 63
* settles on the third and is read on the fourth.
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
save calibration_in calibration_out
tran 20p 130n 0 0.5n

* STEP FROM THE CALIBRATION COPY
meas tran in_zero when v(calibration_in) = $&half rise=2
meas tran out_zero when v(calibration_out) = $&half rise=2
meas tran in_full when v(calibration_in) = $&half rise=4
meas tran out_full when v(calibration_out) = $&half rise=4
let tr_ps = 1e12 * ((out_full - in_full) - (out_zero - in_zero)) / 63
print tr_ps
.endc
.end
