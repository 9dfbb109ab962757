.subckt hdr vdd pd vddv vss

* HEADER
* 1600 um in total. The droop during an edge pair is set by the on-resistance (about 3.3 ohm at ss_cold),
* not by the decoupling, so width buys droop margin. The HVT device keeps the off-current far below its limit.
xh1 vddv pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh2 vddv pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh3 vddv pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh4 vddv pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh5 vddv pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh6 vddv pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh7 vddv pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh8 vddv pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh9 vddv pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh10 vddv pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh11 vddv pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh12 vddv pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh13 vddv pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh14 vddv pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh15 vddv pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xh16 vddv pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6

* RAIL DISCHARGE
* Pulls the gated rail to 0 V while pd is high. Every latch behind the header then loses its state and
* powers up from the design on release, and the off-current settles within a microsecond.
xcl vddv pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, empties the rail in under 0.7 us

* MIM DECOUPLING
* Drawn over the MOS decoupling. About 1.8 pF each.
xcm1 vddv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm2 vddv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm3 vddv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm4 vddv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm5 vddv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm6 vddv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm7 vddv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm8 vddv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* MOS DECOUPLING
* About 2 pF each in inversion. L = 5 um keeps the channel's series resistance low (estimated RC under 0.1 ns).
xcg1 vss vddv vss vss sky130_fd_pr__nfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcg2 vss vddv vss vss sky130_fd_pr__nfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcg3 vss vddv vss vss sky130_fd_pr__nfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcg4 vss vddv vss vss sky130_fd_pr__nfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcg5 vss vddv vss vss sky130_fd_pr__nfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcg6 vss vddv vss vss sky130_fd_pr__nfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcg7 vss vddv vss vss sky130_fd_pr__nfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcg8 vss vddv vss vss sky130_fd_pr__nfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcg9 vss vddv vss vss sky130_fd_pr__nfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcg10 vss vddv vss vss sky130_fd_pr__nfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcg11 vss vddv vss vss sky130_fd_pr__nfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcg12 vss vddv vss vss sky130_fd_pr__nfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcg13 vss vddv vss vss sky130_fd_pr__nfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcg14 vss vddv vss vss sky130_fd_pr__nfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcg15 vss vddv vss vss sky130_fd_pr__nfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcg16 vss vddv vss vss sky130_fd_pr__nfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.6 ps=100.6
.ends hdr
