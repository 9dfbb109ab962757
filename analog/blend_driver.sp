.subckt blend_driver a y vdd vss

* INPUT INVERTER
* Its gate area (about 9.4 um2) equals the legs of the two first-stage blenders
* that loaded sd and ld before, so the pair keeps the load it was centred with.
xmn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 4 mV threshold sigma on the pair's slow edge
xmp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=0.7 ad=2.76 as=2.76 pd=19.58 ps=19.58

* LEG DRIVER
* Drives 32 legs of four blenders with an edge well under T_D, so the first
* stage integrates from sharp inputs.
xmn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
.ends blend_driver
