Phase detector: power-up state, held decision after the falling edges, decision time, offset

.include analog/pdet.sp

* SUPPLIES
* The gated rail ramps from 0 V so that the latches power up from the design, not from an operating point.
vsup vdd 0 {vdd}
vgated vddv 0 pwl(0 0 1n 0 5n {vdd})
.csparam half = {vdd/2}

* EDGE PAIRS
* skew is t(b) - t(a), so a positive skew means a first. Pulse widths are equal.
* The sources are smooth tanh edges with no breakpoints, because two PWL corners a few ps apart
* stall the time step.
.param width = 4n
.param tau = 20p
.param t1 = 15n t2 = 25n t3 = 35n t4 = 45n
.param skew1 = 150p skew2 = -150p skew3 = 1p skew4 = -1p
.func request(t0) {tanh((time - t0) / tau) - tanh((time - t0 - width) / tau)}
bsrca srca 0 v = vdd / 2 * (request(t1) + request(t2) + request(t3) + request(t4))
bsrcb srcb 0 v = vdd / 2 * (request(t1 + skew1) + request(t2 + skew2) + request(t3 + skew3) + request(t4 + skew4))

* LINE OUTPUT BUFFERS
ra srca ina 200
rb srcb inb 200
xbufa ina 0 0 vddv vddv a sky130_fd_sc_hd__buf_4
xbufb inb 0 0 vddv vddv b sky130_fd_sc_hd__buf_4

* DETECTOR AND ISOLATION LOAD
xdut a b a_first b_first vddv 0 pdet
xisoa a_first vdd 0 0 vdd vdd a_out sky130_fd_sc_hd__and2_1
xisob b_first vdd 0 0 vdd vdd b_out sky130_fd_sc_hd__and2_1

.control
save a b a_first b_first
set step = 2p

* OFFSET SEARCH
* One rising pair from power-up each step, read before its falling edges. The flip is taken on a_first,
* so an unresolved pair counts as b first. The bounds are kept in variables because every tran opens a new plot.
set low = -20e-12
set high = 20e-12
repeat 12
  let middle = ($low + $high) / 2
  set middle = $&middle
  alterparam skew1 = $middle
  reset
  tran $step 18n
  meas tran held find v(a_first) at=17.9n
  if held > half
    set high = $middle
  else
    set low = $middle
  end
end
let offset = ($low + $high) / 2
let offset_ps = offset * 1e12
print offset_ps

* EDGE PAIRS
* The 1 ps pairs sit 1 ps either side of the balance point found above.
let skew_a = offset + 1e-12
let skew_b = offset - 1e-12
alterparam skew1 = 150p
alterparam skew3 = $&skew_a
alterparam skew4 = $&skew_b
reset
tran $step 55n

* POWER-UP STATE
meas tran powerup_a max v(a_first) from=0 to=14.9n
meas tran powerup_b max v(b_first) from=0 to=14.9n
let powerup_max_v = max(powerup_a, powerup_b)

* HELD DECISIONS
* Read 3 ns after the falling edges. Pairs 1 and 3 lead with a, pairs 2 and 4 with b.
meas tran held_a1 find v(a_first) at=22n
meas tran held_b1 find v(b_first) at=22n
meas tran held_a2 find v(a_first) at=32n
meas tran held_b2 find v(b_first) at=32n
meas tran held_a3 find v(a_first) at=42n
meas tran held_b3 find v(b_first) at=42n
meas tran held_a4 find v(a_first) at=52n
meas tran held_b4 find v(b_first) at=52n
let hold_errors = 0
if held_a1 < half or held_b1 > half
  let hold_errors = hold_errors + 1
end
if held_a2 > half or held_b2 < half
  let hold_errors = hold_errors + 1
end
if held_a3 < half or held_b3 > half
  let hold_errors = hold_errors + 1
end
if held_a4 > half or held_b4 < half
  let hold_errors = hold_errors + 1
end

* DECISION TIME AT 1 PS
* From the later input at the detector to the output that it sets.
meas tran in_a3 when v(a)=half rise=1 td=34n
meas tran in_b3 when v(b)=half rise=1 td=34n
meas tran out_a3 when v(a_first)=half rise=1 td=34n
meas tran in_a4 when v(a)=half rise=1 td=44n
meas tran in_b4 when v(b)=half rise=1 td=44n
meas tran out_b4 when v(b_first)=half rise=1 td=44n
let decide_a = out_a3 - max(in_a3, in_b3)
let decide_b = out_b4 - max(in_a4, in_b4)
let decide_ns = max(decide_a, decide_b) * 1e9
print powerup_max_v hold_errors decide_ns
.endc
.end
