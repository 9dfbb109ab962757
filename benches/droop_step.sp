Delay line step under a supply step during the edge's flight

.include analog/dcdl.sp
.include benches/codes.inc
.include benches/drive.inc
.csparam low_supply=1.62

* SUPPLIES
* The lines and their codes sit on the local rail, which steps from 1.80 to
* 1.62 V in 1 ns. The source stays on the SoC's steady rail.
vsoc soc 0 1.8
vlocal local_raw 0 pwl(0 1.8 100n 1.8 101n 1.62)
rlocal local_raw local 0.5 ; rail resistance to the macro

* SOURCE
xdrive sig soc 0 edge_drive at=0.5n
xgate sig soc in soc 0 ingate

* LINES AT CODES 0 AND 63
vzero code_zero 0 dc 0
vfull code_full 0 dc 63
xcodes_zero code_zero z_te0 z_te1 z_te2 z_te3 z_te4 z_te5 z_te6 z_te7 z_to0 z_to1 z_to2 z_to3
+ z_to4 z_to5 z_to6 z_to7 z_tf0 z_tf1 z_tf2 z_tf3 z_tf4 z_tf5 z_tf6 z_tf7 local 0 codes
xcodes_full code_full f_te0 f_te1 f_te2 f_te3 f_te4 f_te5 f_te6 f_te7 f_to0 f_to1 f_to2 f_to3
+ f_to4 f_to5 f_to6 f_to7 f_tf0 f_tf1 f_tf2 f_tf3 f_tf4 f_tf5 f_tf6 f_tf7 local 0 codes
xzero in z_te0 z_te1 z_te2 z_te3 z_te4 z_te5 z_te6 z_te7 z_to0 z_to1 z_to2 z_to3 z_to4 z_to5
+ z_to6 z_to7 z_tf0 z_tf1 z_tf2 z_tf3 z_tf4 z_tf5 z_tf6 z_tf7 out_zero local 0 dcdl
xfull in f_te0 f_te1 f_te2 f_te3 f_te4 f_te5 f_te6 f_te7 f_to0 f_to1 f_to2 f_to3 f_to4 f_to5
+ f_to6 f_to7 f_tf0 f_tf1 f_tf2 f_tf3 f_tf4 f_tf5 f_tf6 f_tf7 out_full local 0 dcdl
cwire_zero out_zero 0 8f ; wire estimate, line to detector
cwire_full out_full 0 8f ; wire estimate, line to detector
xdetector out_zero out_full first_zero first_full local 0 pdet

.control
save in out_zero out_full xzero.sd xzero.ld

* UNDISTURBED
* Outputs are timed at half the lower supply, which they cross after a step too.
* Scalars live in set variables, because each tran opens a plot of its own.
tran 5p 8n
meas tran t_in when v(in)=0.9 rise=1
meas tran t_sd when v(xzero.sd)=0.9 rise=1
meas tran t_ld when v(xzero.ld)=0.9 rise=1
meas tran t_zero when v(out_zero)=0.81 rise=1
meas tran t_full when v(out_full)=0.81 rise=1
let tr_still_ps = 1e12 * (t_full - t_zero) / 63
let launch = t_in
let launch_short = t_sd
let launch_long = t_ld
print tr_still_ps
set tr_still = $&tr_still_ps
set starts = ( $&launch $&launch_short $&launch_long )
set worst = 0

* STEPS
* The step starts at launch, at launch + S and at launch + L.
foreach start $starts
  let finish = $start + 1e-9
  alter @vlocal[pwl] = [ 0 1.8 $start 1.8 $&finish 1.62 ]
  tran 5p 8n
  meas tran s_zero when v(out_zero)=0.81 rise=1
  meas tran s_full when v(out_full)=0.81 rise=1
  let tr_step_ps = 1e12 * (s_full - s_zero) / 63
  let change_pct = 100 * abs(tr_step_ps - $tr_still) / $tr_still
  print tr_step_ps change_pct
  if change_pct > $worst
    set worst = $&change_pct
  end
end
let tr_step_pct = $worst
print tr_step_pct
.endc
.end
