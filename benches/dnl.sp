Bigpico DNL over the 64 fine codes of both paths

.include analog/dcdl.sp
.include analog/bigpico.sp
.include benches/codes.inc
.include benches/drive.inc
.include benches/macro_codes.inc
.csparam half={vdd/2}
.csparam period=20n

* At the default truncation tolerance single steps moved by up to 2.2 ps and
* dnl_lsb by 0.3 LSB at ff_cold.
.options trtol=1

* SUPPLIES
vmacro vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* STIMULUS
* The first cycle settles the lines at code 0, since the first edge after the
* operating point comes out about 1 LSB late.
.include benches/dnl_staircase.inc
vpower_down pd_raw 0 0
rpower_down pd_raw pd_soft 200
xpower_down pd_soft 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_2
xdrive_a sig_a vdd_logic 0 edge_drive at=0.6n
xdrive_b sig_b vdd_logic 0 edge_drive at=0.6n

* MACRO
xdut sig_a sig_b pd code code a_first b_first vdd vdd_logic 0 macro_at_codes
cload_a a_first 0 2f   $ controller input
cload_b b_first 0 2f   $ controller input

.control
shell rm -f edges.txt
save xdut.xmacro.in_a xdut.xmacro.out_a xdut.xmacro.in_b xdut.xmacro.out_b
tran 20p 1.3u 0 0.5n

* EDGE RECORD
* One line per code and path, read by the step extraction. Times count from
* the start of their cycle: echo prints six digits, which would be 10 ps of
* resolution a microsecond into the run.
let code = 0
while code < 64
  let edge = code + 2
  let cycle_start = (code + 1) * period
  meas tran in_a when v(xdut.xmacro.in_a) = $&half rise=$&edge
  meas tran out_a when v(xdut.xmacro.out_a) = $&half rise=$&edge
  meas tran in_b when v(xdut.xmacro.in_b) = $&half rise=$&edge
  meas tran out_b when v(xdut.xmacro.out_b) = $&half rise=$&edge
  let in_a_cycle = in_a - cycle_start
  let out_a_cycle = out_a - cycle_start
  let in_b_cycle = in_b - cycle_start
  let out_b_cycle = out_b - cycle_start
  echo "a $&code $&in_a_cycle $&out_a_cycle" >> edges.txt
  echo "b $&code $&in_b_cycle $&out_b_cycle" >> edges.txt
  let code = code + 1
end
.endc
