.subckt blend a b t0 t1 t2 t3 t4 t5 t6 t7 y vdd vss cap_side=0 n_width=0 p_width=0
+ leg_width=0 leg_length=0 enable_width=0 restore_width=0

* ENABLE INVERTERS
xe0 t0 tb0 vdd vss blend_enable
xe1 t1 tb1 vdd vss blend_enable
xe2 t2 tb2 vdd vss blend_enable
xe3 t3 tb3 vdd vss blend_enable
xe4 t4 tb4 vdd vss blend_enable
xe5 t5 tb5 vdd vss blend_enable
xe6 t6 tb6 vdd vss blend_enable
xe7 t7 tb7 vdd vss blend_enable

* LEGS ON A
* Each stage passes every size. ngspice drops an unknown instance parameter
* without a word, so the names must match, and the zero defaults here and in
* blend_leg make a misspelt one fail.
xla0 a tb0 sum vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xla1 a tb1 sum vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xla2 a tb2 sum vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xla3 a tb3 sum vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xla4 a tb4 sum vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xla5 a tb5 sum vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xla6 a tb6 sum vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xla7 a tb7 sum vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}

* LEGS ON B
xlb0 b t0 sum vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xlb1 b t1 sum vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xlb2 b t2 sum vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xlb3 b t3 sum vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xlb4 b t4 sum vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xlb5 b t5 sum vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xlb6 b t6 sum vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xlb7 b t7 sum vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}

* RESTORE
* The legs have no pull-ups of their own. These two series pairs restore the
* node once both inputs are low, so falling edges are not interpolated and only
* the rising edge carries the code. Their width sets how far the node recovers
* within the shortest low time. One pair alone couples only its node-side input
* into the node, and in the second stage the early input swaps between ye and yo
* at every coarse step, which bent the coarse boundaries by up to 0.8 LSB.
xmra restore_a a vdd vdd sky130_fd_pr__pfet_01v8 w={restore_width/2} l=0.15 ad={0.145*restore_width} as={0.145*restore_width} pd={restore_width+0.58} ps={restore_width+0.58}
xmrb sum b restore_a vdd sky130_fd_pr__pfet_01v8 w={restore_width/2} l=0.15 ad={0.145*restore_width} as={0.145*restore_width} pd={restore_width+0.58} ps={restore_width+0.58}
xmrc restore_b b vdd vdd sky130_fd_pr__pfet_01v8 w={restore_width/2} l=0.15 ad={0.145*restore_width} as={0.145*restore_width} pd={restore_width+0.58} ps={restore_width+0.58}
xmrd sum a restore_b vdd sky130_fd_pr__pfet_01v8 w={restore_width/2} l=0.15 ad={0.145*restore_width} as={0.145*restore_width} pd={restore_width+0.58} ps={restore_width+0.58}

* SUMMING NODE
* The MIM sits on vdd, the rail the node idles at, so the node comes up high
* with the gated rail and the output never pulses at wake-up. Each stage passes
* its own size: with 7 legs on the early input, the node must not reach the
* inverter's threshold before the late input arrives.
xcs sum vdd sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
csw sum vss 8f ; wire estimate, sixteen leg drains

* OUTPUT INVERTER
* The threshold sets the delay at a slow slope, so both devices are sized for
* threshold sigma (kit Vth0 mismatch with its geometry factor, Pelgrom estimate).
xmn y sum vss vss sky130_fd_pr__nfet_01v8 w={n_width} l=0.5 ad={0.29*n_width} as={0.29*n_width} pd={2*n_width+0.58} ps={2*n_width+0.58}
xmp y sum vdd vdd sky130_fd_pr__pfet_01v8 w={p_width} l=0.5 ad={0.29*p_width} as={0.29*p_width} pd={2*p_width+0.58} ps={2*p_width+0.58}
.ends blend

* The input device sits at the rail and the enable at the summing node, so an
* idle leg shows the node only its enable's drain and never couples its input in.
.subckt blend_leg in en out vss leg_width=0 leg_length=0 enable_width=0
xmne out en nint vss sky130_fd_pr__nfet_01v8 w={enable_width} l=0.15 ad={0.29*enable_width} as={0.29*enable_width} pd={2*enable_width+0.58} ps={2*enable_width+0.58}
xmni nint in vss vss sky130_fd_pr__nfet_01v8 w={leg_width} l={leg_length} ad={0.29*leg_width} as={0.29*leg_width} pd={2*leg_width+0.58} ps={2*leg_width+0.58}
.ends blend_leg

.subckt blend_enable in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends blend_enable
