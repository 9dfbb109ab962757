.subckt ddlp in sd ld vdd vss

* INPUT DRIVER
xmfn inb in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmfp inb in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmdn head inb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; step edge into both lines
xmdp head inb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcf inb vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; holds the driver's pull-up off while the rail ramps, or head pulses high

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
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.92 as=3.92 pd=27.58 ps=27.58 ; strong, a weak SVT pull-up swings with temperature
xc y plate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends ddlp_short_cell

.subckt ddlp_long_cell a y plate vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1.94 l=0.35 ad=0.56 as=0.56 pd=4.46 ps=4.46 ; sets the delay
xmp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 ad=13.05 as=13.05 pd=90.58 ps=90.58 ; about 23x the pull-down, trims T_D's supply balance
xc y plate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends ddlp_long_cell

.subckt ddlp_out_buffer a y vdd vss
xmn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; squares up the line's slow edge
xmp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xc mid vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; keeps the output pull-up off while the rail ramps
xmn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.35 ad=0.39 as=0.39 pd=3.28 ps=3.28 ; weak on purpose, 10-90% edge above T_D at every corner and supply
xmp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.35 ad=0.99 as=0.99 pd=7.38 ps=7.38
xcy y vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; outweighs the load's coupling to the rail, which lifts y before the pull-down turns on
.ends ddlp_out_buffer
