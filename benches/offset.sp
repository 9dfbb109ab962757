Bigpico zero-skew offset, bisection with one edge pair a step, codes 0 and 0

.include analog/dcdl.sp
.include analog/bigpico.sp
.include benches/codes.inc
.include benches/drive.inc
.include benches/macro_codes.inc
.param skew=0
.csparam half={vdd/2}

* SUPPLIES
vmacro vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* STIMULUS
vcode code 0 0
vpower_down pd_raw 0 0
rpower_down pd_raw pd_soft 200
xpower_down pd_soft 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_2
xdrive_a sig_a vdd_logic 0 edge_drive at={1n + skew/2}
xdrive_b sig_b vdd_logic 0 edge_drive at={1n - skew/2}

* MACRO
xdut sig_a sig_b pd code code a_first b_first vdd vdd_logic 0 macro_at_codes
cload_a a_first 0 2f   $ controller input
cload_b b_first 0 2f   $ controller input

.control
save a_first b_first
* The flip lies between low and high. A decision for a at some skew means
* path a is still ahead there, so the flip is at a later skew. The bounds are
* set variables because each tran opens a new plot and drops let vectors.
set low = -150e-12
set high = 150e-12
set step = 0
while $step < 9
  let middle = ($low + $high) / 2
  alterparam skew = $&middle
  reset
  tran 20p 9n
  meas tran level_a find v(a_first) at=8.5n
  meas tran level_b find v(b_first) at=8.5n
  if level_a > half and level_b < half
    set low = $&middle
  else
    if level_b > half and level_a < half
      set high = $&middle
    else
      * No decision: the pair sat on the balance point.
      set low = $&middle
      set high = $&middle
    end
  end
  let next = $step + 1
  set step = $&next
end
let offset_ps = 1e12 * ($low + $high) / 2
print offset_ps
.endc
