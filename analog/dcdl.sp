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
xfine ye yo tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 yf vdd vss blend
xbalance yo ye tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 yb vdd vss blend
cyb yb vss 3f ; wire estimate, balance output left open

* OUTPUT BUFFER
xmn1 mid yf vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmp1 mid yf vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; detector gate and wire, about 20 fF
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends dcdl
