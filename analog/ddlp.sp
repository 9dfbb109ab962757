.subckt ddlp in sd ld vdd vss

* INPUT DRIVER
xmfn inb in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmfp inb in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmdn head inb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; step edge into both lines
xmdp head inb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SHORT LINE
xs1 head s1 vdd vss ddlp_short_cell
xs2 s1 s2 vdd vss ddlp_short_cell

* LONG LINE
xl1 head l1 vdd vss ddlp_long_cell
xl2 l1 l2 vdd vss ddlp_long_cell
xl3 l2 l3 vdd vss ddlp_long_cell
xl4 l3 l4 vdd vss ddlp_long_cell
xl5 l4 l5 vdd vss ddlp_long_cell
xl6 l5 l6 vdd vss ddlp_long_end

* OUTPUT BUFFERS
xos s2 sd vdd vss ddlp_out_buffer
xol l6 ld vdd vss ddlp_out_buffer
.ends ddlp

.subckt ddlp_short_cell a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; sets the delay, L = 0.5 tracks the long cell best over temperature
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; strong and short, so the high-threshold pull-up adds little delay
xc y vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; smallest unit that keeps the MIM corner small
.ends ddlp_short_cell

.subckt ddlp_long_cell a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 ad=0.36 as=0.36 pd=3.08 ps=3.08 ; sets the delay, W trims T_D's supply balance
xmp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 16x the pull-down, so its large ss shift barely moves the delay
xc y vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends ddlp_long_cell

* Last long cell: a larger MIM slows the edge into the ld buffer, so that the
* buffer sees about the slope that the short line gives the sd buffer.
.subckt ddlp_long_end a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 ad=0.36 as=0.36 pd=3.08 ps=3.08
xmp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc y vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends ddlp_long_end

.subckt ddlp_out_buffer a y vdd vss
xmn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; squares up the line's slow edge
xmp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.35 ad=0.39 as=0.39 pd=3.28 ps=3.28 ; weak on purpose, 10-90% edge above T_D at every corner and supply
xmp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.35 ad=0.99 as=0.99 pd=7.38 ps=7.38
.ends ddlp_out_buffer
