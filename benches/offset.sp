Bigpico zero-skew offset, bisection over successive edge pairs of one transient, codes 0 and 0

.include analog/dcdl.sp
.include analog/bigpico.sp
.include benches/codes.inc
.include benches/macro_codes.inc
.csparam half={vdd/2}

* SUPPLIES
vmacro vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* STIMULUS
* Pairs every 20 ns as in operation: sig_a rises at 1 ns + skew/2 and sig_b at
* 1 ns - skew/2 into each period, and both fall at 11 ns. vskew holds the
* skew in volts, 1 V to 1 ns, and is altered between pairs. The edges are
* smooth tanh sources because a PWL or pulse source keeps the breakpoints of
* its old timing when altered during a run.
vskew skew 0 0
.func rising(start) {0.5 * (1 + tanh((time - 20n * floor(time / 20n) - start) / 15p))}
.func falling(start) {0.5 * (1 - tanh((time - 20n * floor(time / 20n) - start) / 15p))}
bsource_a raw_a 0 v = v(vdd_logic) * rising(1n + v(skew) * 0.5n) * falling(11n)
bsource_b raw_b 0 v = v(vdd_logic) * rising(1n - v(skew) * 0.5n) * falling(11n)
rsource_a raw_a soft_a 200
rsource_b raw_b soft_b 200
xbuffer_a soft_a 0 0 vdd_logic vdd_logic sig_a sky130_fd_sc_hd__buf_4
xbuffer_b soft_b 0 0 vdd_logic vdd_logic sig_b sky130_fd_sc_hd__buf_4
vcode code 0 0
vpower_down pd_raw 0 0
rpower_down pd_raw pd_soft 200
xpower_down pd_soft 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_2

* MACRO
xdut sig_a sig_b pd code code a_first b_first vdd vdd_logic 0 macro_at_codes
cload_a a_first 0 2f   $ controller input
cload_b b_first 0 2f   $ controller input

.control
save a_first b_first
* The flip lies between low and high. A decision for a at some skew means
* path a is still ahead there, so the flip is at a later skew. All 30 samples
* flipped within 27 ps in the clean-clone CI run of commit 110db9d (-23.7 to
* +26.1 ps), and seven halvings of plus and minus 37.5 ps end at 0.59 ps. A flip
* outside that window fails the run below.
set window = 37.5e-12
set low = -$window
set high = $window

* WARM-UP PAIR
* The first pair after the operating point comes out late and is not read.
* It runs at the first step's skew, and each step then reads the next pair.
alter vskew dc = 0
stop when time > 28.5n
tran 20p 149n

* BISECTION
* The transient stops 7.5 ns after each launch, when the latch holds that
* pair's decision, and the next pair gets the new skew.
set step = 0
while $step < 7
  let middle = ($low + $high) / 2
  let level_a = v(a_first)[length(v(a_first)) - 1]
  let level_b = v(b_first)[length(v(b_first)) - 1]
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
  let middle = ($low + $high) / 2
  let skew_volts = middle * 1e9
  alter vskew dc = $&skew_volts
  let read_time = 28.5e-9 + 20e-9 * next
  delete all
  if $step < 7
    stop when time > $&read_time
  end
  resume
end
* A flip at or beyond either end of the window leaves that end in place; no
* figure is printed then, so the run gives no value and the row fails.
if $low > -$window and $high < $window
  let offset_ps = 1e12 * ($low + $high) / 2
  print offset_ps
else
  echo "offset: the flip lies at or beyond the window, low $low high $high"
end
.endc
