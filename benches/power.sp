Bigpico active power, 50 MHz measurement clock, codes 32 and 32

.include analog/dcdl.sp
.include analog/bigpico.sp
.include benches/codes.inc
.include benches/drive.inc
.include benches/macro_codes.inc
.csparam supply={vdd}

* SUPPLIES
* The drivers and code buffers are the SoC's, so they have their own source.
vmacro vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* STIMULUS
vcode code 0 32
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
save vmacro#branch
* Steps of up to 0.5 ns between edges read 1.481 mW at tt against 1.475 mW
* with a 20 ps step (clean-clone CI runs of commits 28be1aa and 110db9d).
tran 20p 240n 0 0.5n
* Ten cycles after two to settle
meas tran current avg i(vmacro) from=40n to=240n
let power_mw = -current * supply * 1e3
print power_mw
.endc
