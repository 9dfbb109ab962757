.subckt ddlp in sd ld vdd vss

* INPUT DRIVER
xmfn inb in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmfp inb in vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xmdn head inb vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; sharp edge into both first cells (about 0.2 pF), a slow one moves the lines' supply balance
xmdp head inb vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xcf inb vdd sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; holds the driver's pull-up off while the rail ramps, or head pulses high

* Each cell's MIM bottom plate goes to the rail that its node idles at with
* the input low, so the node follows that rail while the gated supply ramps.

* SHORT LINE
xs1 head s1 vdd vdd vss ddlp_short_cell
xs2 s1 s2 vss vdd vss ddlp_short_cell

* LONG LINE
xl1 head l1 vdd vdd vss ddlp_long_cell
xl2 l1 l2 vss vdd vss ddlp_long_cell
xl3 l2 l3 vdd vdd vss ddlp_long_cell
xl4 l3 l4 vss vdd vss ddlp_long_cell
xl5 l4 l5 vdd vdd vss ddlp_long_cell
xl6 l5 l6 vss vdd vss ddlp_long_cell

* OUTPUT BUFFERS
xos s2 sd vdd vss ddlp_out_buffer
xol l6 ld vdd vss ddlp_out_buffer
.ends ddlp

.subckt ddlp_short_cell a y plate vdd vss
xmn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=5.25 l=0.5 ad=1.52 as=1.52 pd=11.08 ps=11.08 ; three in series, body effect raises the cell's supply sensitivity
xmn2 n1 a n2 vss sky130_fd_pr__nfet_01v8 w=5.25 l=0.5 ad=1.52 as=1.52 pd=11.08 ps=11.08
xmn3 n2 a vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=0.5 ad=1.52 as=1.52 pd=11.08 ps=11.08
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.18 as=2.18 pd=15.58 ps=15.58 ; its rise share trims the line's supply slope at the hot and cold corners
xc y plate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends ddlp_short_cell

.subckt ddlp_long_cell a y plate vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=2.15 l=0.35 ad=0.62 as=0.62 pd=4.88 ps=4.88 ; sets the delay, and T_D through it
xmp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 ad=13.05 as=13.05 pd=90.58 ps=90.58 ; about 23x the pull-down, trims T_D's supply balance
xc y plate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends ddlp_long_cell

.subckt ddlp_out_buffer a y vdd vss
xmn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 1.8 um2 on the line's slow edge, threshold sigma about 3 mV
xmp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc mid vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; keeps the output pull-up off while the rail ramps, against the large gate below
xmn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; weak on purpose, 10-90% edge at least T_D at every corner and supply (1.03 T_D at ss_hot and 1.98 V). Its current sets the edge's time, so it gets area
xmp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; carries the rising edge, 25 um2
xcy y vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; outweighs the load's coupling to the rail, which lifts y before the pull-down turns on
.ends ddlp_out_buffer
