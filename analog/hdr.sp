.subckt hdr vdd pd vddv vss

* SOFT-START STAGE
* Turns on with pd and charges the rail alone for the first 1 to 3 ns. Its width sets the inrush peak,
* about 22 mA at ff_cold in saturation, and still brings the 20 pF rail to 98% within 4.2 ns at ss_hot.
xs1 vddv pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=35 l=0.15 ad=10.15 as=10.15 pd=70.58 ps=70.58
xs2 vddv pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=35 l=0.15 ad=10.15 as=10.15 pd=70.58 ps=70.58
xs3 vddv pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=35 l=0.15 ad=10.15 as=10.15 pd=70.58 ps=70.58
xs4 vddv pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=35 l=0.15 ad=10.15 as=10.15 pd=70.58 ps=70.58

* MAIN GATE DRIVE
* The main stage's gate falls slowly through a weak pull-down, so the main stage joins once the
* soft-start stage has most of the rail up and adds its current gradually. It turns off fast.
xgi1 pd_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgi2 pd_n pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ HVT, it leaks while pd is high
xgd1 gate pd_n slow vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack sets the gate slew into about 3 pF
xgd2 slow pd_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked to cut its leakage while pd is high
xgd3 gate pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MAIN STAGE
* 1600 um in total. The droop during an edge pair is set by the on-resistance (about 3.3 ohm at ss_cold),
* not by the decoupling, so width buys droop margin. The HVT device keeps the off-current far below its limit.
xh1 vddv gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh2 vddv gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh3 vddv gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh4 vddv gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh5 vddv gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh6 vddv gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh7 vddv gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh8 vddv gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh9 vddv gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh10 vddv gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh11 vddv gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh12 vddv gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh13 vddv gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh14 vddv gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh15 vddv gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh16 vddv gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6

* RAIL DISCHARGE
* Pulls the gated rail to 0 V while pd is high. Every latch behind the header then loses its state and
* powers up from the design on release, and the off-current settles within a microsecond.
xcl vddv pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, empties the rail in under 0.7 us

* MIM DECOUPLING
* About 1.8 pF each. The rail has no MOS decoupling: the hdr bench moved its droop by under 0.03 points
* without it, and each picofarad on the rail costs inrush or wake time.
xcm1 vddv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm2 vddv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm3 vddv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm4 vddv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm5 vddv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm6 vddv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm7 vddv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm8 vddv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends hdr
