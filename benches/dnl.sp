Bigpico DNL over the 64 fine codes of both paths

.include analog/dcdl.sp
.include analog/bigpico.sp
.include benches/codes.inc
.include benches/drive.inc
.include benches/macro_codes.inc
.csparam half={vdd/2}
.csparam period=20n

* SUPPLIES
vmacro vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* STIMULUS
* The first cycle settles the lines at code 0, since the first edge after the
* operating point comes out about 1 LSB late. Code k is then set 8 ns before the
* edge pair of cycle k + 1, after the previous pair fell.
vcode code 0 pwl(0 0 32.0n 0 32.1n 1 52.0n 1 52.1n 2 72.0n 2 72.1n 3 92.0n 3 92.1n 4 112.0n 4
+ 112.1n 5 132.0n 5 132.1n 6 152.0n 6 152.1n 7 172.0n 7 172.1n 8 192.0n 8 192.1n 9 212.0n 9
+ 212.1n 10 232.0n 10 232.1n 11 252.0n 11 252.1n 12 272.0n 12 272.1n 13 292.0n 13 292.1n 14
+ 312.0n 14 312.1n 15 332.0n 15 332.1n 16 352.0n 16 352.1n 17 372.0n 17 372.1n 18 392.0n 18
+ 392.1n 19 412.0n 19 412.1n 20 432.0n 20 432.1n 21 452.0n 21 452.1n 22 472.0n 22 472.1n 23
+ 492.0n 23 492.1n 24 512.0n 24 512.1n 25 532.0n 25 532.1n 26 552.0n 26 552.1n 27 572.0n 27
+ 572.1n 28 592.0n 28 592.1n 29 612.0n 29 612.1n 30 632.0n 30 632.1n 31 652.0n 31 652.1n 32
+ 672.0n 32 672.1n 33 692.0n 33 692.1n 34 712.0n 34 712.1n 35 732.0n 35 732.1n 36 752.0n 36
+ 752.1n 37 772.0n 37 772.1n 38 792.0n 38 792.1n 39 812.0n 39 812.1n 40 832.0n 40 832.1n 41
+ 852.0n 41 852.1n 42 872.0n 42 872.1n 43 892.0n 43 892.1n 44 912.0n 44 912.1n 45 932.0n 45
+ 932.1n 46 952.0n 46 952.1n 47 972.0n 47 972.1n 48 992.0n 48 992.1n 49 1012.0n 49 1012.1n 50
+ 1032.0n 50 1032.1n 51 1052.0n 51 1052.1n 52 1072.0n 52 1072.1n 53 1092.0n 53 1092.1n 54
+ 1112.0n 54 1112.1n 55 1132.0n 55 1132.1n 56 1152.0n 56 1152.1n 57 1172.0n 57 1172.1n 58
+ 1192.0n 58 1192.1n 59 1212.0n 59 1212.1n 60 1232.0n 60 1232.1n 61 1252.0n 61 1252.1n 62
+ 1272.0n 62 1272.1n 63)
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
tran 20p 1.3u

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
