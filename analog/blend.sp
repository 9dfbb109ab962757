.subckt blend a b t0 t1 t2 t3 t4 t5 t6 t7 y vdd vss cap_side=10 n_width=4 p_width=14
+ leg_width=0.42 leg_length=0.5 enable_width=0.42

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
* The first stage keeps small legs. An enabled leg loads sd or ld more than an
* idle one, so its coarse steps bend with the count of enabled legs; legs of four
* times the gate area made the step from phase 6 to 7 come out 4.5 ps short at tt.
* The second stage's inputs see no such count change and get 0.84/1 um inputs
* and 1.68 um enables for matching (5.2 and 13 mV threshold sigma).
xla0 a tb0 t0 sum vdd vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xla1 a tb1 t1 sum vdd vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xla2 a tb2 t2 sum vdd vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xla3 a tb3 t3 sum vdd vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xla4 a tb4 t4 sum vdd vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xla5 a tb5 t5 sum vdd vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xla6 a tb6 t6 sum vdd vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xla7 a tb7 t7 sum vdd vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}

* LEGS ON B
xlb0 b t0 tb0 sum vdd vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xlb1 b t1 tb1 sum vdd vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xlb2 b t2 tb2 sum vdd vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xlb3 b t3 tb3 sum vdd vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xlb4 b t4 tb4 sum vdd vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xlb5 b t5 tb5 sum vdd vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xlb6 b t6 tb6 sum vdd vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}
xlb7 b t7 tb7 sum vdd vss blend_leg leg_width={leg_width} leg_length={leg_length} enable_width={enable_width}

* RESTORE
* The legs' pull-ups are kept weak, because on a rising edge the idle legs of the
* later input hold the node back through them, and that bends the phase at
* mid weights. This pair restores the node once both inputs are low instead, so
* falling edges are not interpolated and only the rising edge carries the code.
xmra restore a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; off as soon as either input rises
xmrb sum b restore vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SUMMING NODE
* The MIM sits on vdd, the rail the node idles at, so the node comes up high
* with the gated rail and the output never pulses at wake-up. The defaults are
* the first stage's, where the node falls over about 3 T_D so that the two ramps
* overlap. The second stage passes its own sizes for inputs T_D/8 apart.
xcs sum vdd sky130_fd_pr__cap_mim_m3_1 w={cap_side} l={cap_side}
csw sum vss 8f ; wire estimate, sixteen leg drains

* OUTPUT INVERTER
* The threshold sets the delay at a slow slope, so both devices are sized for
* threshold sigma (kit Vth0 mismatch with its geometry factor, Pelgrom estimate).
* Defaults n 4/0.5 and p 14/0.5, about 2 mV.
xmn y sum vss vss sky130_fd_pr__nfet_01v8 w={n_width} l=0.5 ad={0.29*n_width} as={0.29*n_width} pd={2*n_width+0.58} ps={2*n_width+0.58}
xmp y sum vdd vdd sky130_fd_pr__pfet_01v8 w={p_width} l=0.5 ad={0.29*p_width} as={0.29*p_width} pd={2*p_width+0.58} ps={2*p_width+0.58}
.ends blend

* The input devices sit at the rails and the enables at the summing node, so an
* idle leg shows the node only its enable drains and never couples its input in.
.subckt blend_leg in en enb out vdd vss in_width=0.42 in_length=0.5 en_width=0.42
xmpi pint in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.85 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak hold, length set by the k sweep at ff_cold and ff_hot
xmpe out enb pint vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmne out en nint vss sky130_fd_pr__nfet_01v8 w={en_width} l=0.15 ad={0.29*en_width} as={0.29*en_width} pd={2*en_width+0.58} ps={2*en_width+0.58}
xmni nint in vss vss sky130_fd_pr__nfet_01v8 w={in_width} l={in_length} ad={0.29*in_width} as={0.29*in_width} pd={2*in_width+0.58} ps={2*in_width+0.58}
.ends blend_leg

.subckt blend_enable in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends blend_enable
