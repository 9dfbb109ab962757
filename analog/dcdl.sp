.subckt dcdl in te0 te1 te2 te3 te4 te5 te6 te7 to0 to1 to2 to3 to4 to5 to6 to7
+ tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 out vdd vss

* LINE PAIR
xpair in sd ld vdd vss ddlp
csd sd vss 5f ; wire estimate, pair to both coarse blenders
cld ld vss 5f ; wire estimate, pair to both coarse blenders

* COARSE STAGE
xeven sd ld te0 te1 te2 te3 te4 te5 te6 te7 ye vdd vss blend
xodd sd ld to0 to1 to2 to3 to4 to5 to6 to7 yo vdd vss blend
cye ye vss 3f ; wire estimate, coarse to fine
cyo yo vss 3f ; wire estimate, coarse to fine

* FINE STAGE
* The balance blender takes the inputs swapped, so ye and yo each drive exactly
* eight enabled legs at every code. Without it the coarse spacing moved by 2 ps
* per leg, about 0.3 fine step of bow.
* Both use a 5 x 5 um MIM and an n 5/0.5, p 7/0.5 inverter (2.5 and 3.1 mV), since
* their inputs are only T_D/8 apart. The node still falls over a few of those
* spacings, which the k sweep needs while ye and yo slew over about 300 ps.
xfine ye yo tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 yf vdd vss blend cap_side=5 n_width=5 p_width=7
+ leg_width=0.84 leg_length=1 enable_width=1.68
xbalance yo ye tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 yb vdd vss blend cap_side=5 n_width=5 p_width=7
+ leg_width=0.84 leg_length=1 enable_width=1.68
cyb yb vss 3f ; wire estimate, balance output left open

* OUTPUT BUFFER
xmn1 mid yf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 7.2 mV threshold sigma, 0.65/0.15 had 32 mV
xmp1 mid yf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5.2 mV
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; detector gate and wire, about 20 fF
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
.ends dcdl
