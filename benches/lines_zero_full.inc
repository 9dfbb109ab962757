* Two delay lines from one input, loaded as in the macro and sharing one
* detector. The benches hold their codes at 0 and 63, or step them.
.subckt lines_zero_full in code_zero code_full out_zero out_full vdd vss
xcodes_zero code_zero z_te0 z_te1 z_te2 z_te3 z_te4 z_te5 z_te6 z_te7 z_to0 z_to1 z_to2 z_to3
+ z_to4 z_to5 z_to6 z_to7 z_tf0 z_tf1 z_tf2 z_tf3 z_tf4 z_tf5 z_tf6 z_tf7 vdd vss codes
xcodes_full code_full f_te0 f_te1 f_te2 f_te3 f_te4 f_te5 f_te6 f_te7 f_to0 f_to1 f_to2 f_to3
+ f_to4 f_to5 f_to6 f_to7 f_tf0 f_tf1 f_tf2 f_tf3 f_tf4 f_tf5 f_tf6 f_tf7 vdd vss codes
xzero in z_te0 z_te1 z_te2 z_te3 z_te4 z_te5 z_te6 z_te7 z_to0 z_to1 z_to2 z_to3 z_to4 z_to5
+ z_to6 z_to7 z_tf0 z_tf1 z_tf2 z_tf3 z_tf4 z_tf5 z_tf6 z_tf7 out_zero vdd vss dcdl
xfull in f_te0 f_te1 f_te2 f_te3 f_te4 f_te5 f_te6 f_te7 f_to0 f_to1 f_to2 f_to3 f_to4 f_to5
+ f_to6 f_to7 f_tf0 f_tf1 f_tf2 f_tf3 f_tf4 f_tf5 f_tf6 f_tf7 out_full vdd vss dcdl
cwire_zero out_zero vss 8f ; wire estimate, line to detector
cwire_full out_full vss 8f ; wire estimate, line to detector
xdetector out_zero out_full first_zero first_full vdd vss pdet
.ends lines_zero_full
