Bigpico power-down current at a settled gated rail

.include analog/dcdl.sp
.include analog/bigpico.sp
.include benches/codes.inc
.include benches/drive.inc
.include benches/macro_codes.inc
.csparam supply={vdd}

* The operating point with pd high is the settled rail, where the header's
* leakage equals the gated blocks'. The transient checks that it holds still:
* settle_pct is C dV/dt of the rail against the reading, with the rail's
* capacitance estimated as rail_cap.
.csparam rail_cap=50p

* SUPPLIES
vmacro vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* STIMULUS
* The inputs stay low: pd holds them off anyway.
vcode code 0 0
vpower_down pd_raw 0 {vdd}
rpower_down pd_raw pd_soft 200
xpower_down pd_soft 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_2
xdrive_a sig_a vdd_logic 0 edge_drive at=1u
xdrive_b sig_b vdd_logic 0 edge_drive at=1u

* MACRO
xdut sig_a sig_b pd code code a_first b_first vdd vdd_logic 0 macro_at_codes
cload_a a_first 0 2f   $ controller input
cload_b b_first 0 2f   $ controller input

.control
save vmacro#branch xdut.xmacro.vddv
tran 1n 500n
meas tran current avg i(vmacro) from=300n to=500n
meas tran rail_early find v(xdut.xmacro.vddv) at=300n
meas tran rail_late find v(xdut.xmacro.vddv) at=500n
let leak_ua = -current * 1e6
let vddv_v = rail_late
let settle_pct = 100 * rail_cap * abs(rail_late - rail_early) / 200n / abs(current)
print leak_ua vddv_v settle_pct
.endc
