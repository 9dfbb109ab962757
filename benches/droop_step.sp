Delay line step under a supply step during the edge's flight

.include analog/dcdl.sp
.include benches/codes.inc
.include benches/drive.inc
.include benches/lines_zero_full.inc

* SUPPLIES
* The lines and their codes sit on the local rail, which steps from 1.80 to
* 1.62 V in 1 ns. The source stays on the SoC's steady rail.
vsoc soc 0 1.8
vlocal local_raw 0 pwl(0 1.8 100n 1.8 101n 1.62)
rlocal local_raw local 0.5 ; rail resistance to the macro

* SOURCE
xdrive sig soc 0 edge_drive at=0.5n
xgate sig soc 0 in soc 0 ingate

* LINES AT CODES 0 AND 63
vzero code_zero 0 0
vfull code_full 0 63
xlines in code_zero code_full out_zero out_full local 0 lines_zero_full

.control
save in out_zero out_full xlines.xzero.sd xlines.xzero.ld

* UNDISTURBED
* Outputs are timed at half the lower supply, which they cross after a step too.
* Scalars live in set variables, because each tran opens a plot of its own.
tran 5p 8n
meas tran t_in when v(in)=0.9 rise=1
meas tran t_sd when v(xlines.xzero.sd)=0.9 rise=1
meas tran t_ld when v(xlines.xzero.ld)=0.9 rise=1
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
