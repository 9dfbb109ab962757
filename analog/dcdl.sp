.subckt dcdl in te0 te1 te2 te3 te4 te5 te6 te7 to0 to1 to2 to3 to4 to5 to6 to7
+ tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 out vdd vss

* LINE PAIR
xpair in sd ld vdd vss ddlp
csd sd vss 5f ; wire estimate, pair to driver
cld ld vss 5f ; wire estimate, pair to driver

* COARSE DRIVERS
* The first stage integrates from sharp copies of sd and ld, so its phases no
* longer depend on the pair's slow edges.
xdrive_short sd sdb vdd vss blend_driver
xdrive_long ld ldb vdd vss blend_driver
csdb sdb vss 10f ; wire estimate, driver to four blenders
cldb ldb vss 10f ; wire estimate, driver to four blenders

* COARSE STAGE
* The balance blenders take the inputs swapped with the same thermometers, so
* each driver sees exactly 16 enabled legs at every code. An enabled leg loads
* its input more than an idle one, and a coarse step moves two enables.
* The 8 x 8 um node falls from the sharp edge to the inverter's threshold in
* about 1.2 T_D at tt with all legs on one input, so with 7 of them it has not
* crossed when the late input arrives. The balance nodes are 4 x 4 um to save
* power, since 2 x 2 um bent the coarse phases.
* Legs of 0.6/0.7 um (11 mV threshold sigma) and 1.2 um enables keep the
* drivers' load and the power row in hand.
xeven sdb ldb te0 te1 te2 te3 te4 te5 te6 te7 ye vdd vss blend cap_side=8 n_width=10 p_width=18
+ leg_width=0.6 leg_length=0.7 enable_width=1.2 restore_width=4
xodd sdb ldb to0 to1 to2 to3 to4 to5 to6 to7 yo vdd vss blend cap_side=8 n_width=10 p_width=18
+ leg_width=0.6 leg_length=0.7 enable_width=1.2 restore_width=4
xeven_balance ldb sdb te0 te1 te2 te3 te4 te5 te6 te7 yeb vdd vss blend cap_side=4 n_width=2 p_width=4
+ leg_width=0.6 leg_length=0.7 enable_width=1.2 restore_width=4
xodd_balance ldb sdb to0 to1 to2 to3 to4 to5 to6 to7 yob vdd vss blend cap_side=4 n_width=2 p_width=4
+ leg_width=0.6 leg_length=0.7 enable_width=1.2 restore_width=4
cye ye vss 3f ; wire estimate, coarse to fine
cyo yo vss 3f ; wire estimate, coarse to fine
cyeb yeb vss 3f ; wire estimate, balance output left open
cyob yob vss 3f ; wire estimate, balance output left open

* FINE STAGE
* The balance blender takes the inputs swapped, so ye and yo each drive exactly
* eight enabled legs at every code. Without it the coarse spacing moved by 2 ps
* per leg, about 0.3 fine step of bow.
* Both use an n 7/0.5, p 10/0.5 inverter (2.1 and 2.6 mV), since their inputs
* are only T_D/8 apart and its threshold set most of this stage's sigma; the
* 4 x 4 um MIM takes back the inverter's added gate, so the node keeps its slope. The node still falls over a few of those
* spacings, which the k sweep needs while ye and yo slew over about 300 ps.
* Their restore pairs are 4 um wide, as in the first stage, so that the nodes
* reach the rail within the shortest low time.
xfine ye yo tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 yf vdd vss blend cap_side=4 n_width=7 p_width=10
+ leg_width=0.84 leg_length=1 enable_width=1.68 restore_width=4
xbalance yo ye tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 yb vdd vss blend cap_side=4 n_width=7 p_width=10
+ leg_width=0.84 leg_length=1 enable_width=1.68 restore_width=4
cyb yb vss 3f ; wire estimate, balance output left open

* OUTPUT BUFFER
xmn1 mid yf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 7.2 mV threshold sigma, 0.65/0.15 had 32 mV
xmp1 mid yf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5.2 mV
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; detector gate and wire, about 20 fF
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
.ends dcdl
