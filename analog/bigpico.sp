.subckt bigpico sig_a sig_b pd tea0 tea1 tea2 tea3 tea4 tea5 tea6 tea7 toa0 toa1 toa2 toa3 toa4 toa5
+ toa6 toa7 tfa0 tfa1 tfa2 tfa3 tfa4 tfa5 tfa6 tfa7 teb0 teb1 teb2 teb3 teb4 teb5 teb6 teb7 tob0
+ tob1 tob2 tob3 tob4 tob5 tob6 tob7 tfb0 tfb1 tfb2 tfb3 tfb4 tfb5 tfb6 tfb7 a_first b_first vdd vss

* POWER DOWN
* The kit cells here sit on the always-on rail.
xpd_buffer pd vss vss vdd vdd pd_buffered sky130_fd_sc_hd__buf_4
xpd_invert pd vss vss vdd vdd pd_n sky130_fd_sc_hd__inv_2
xheader vdd pd_buffered vddv vss hdr

* INPUT ENABLES
* An input that is high when pd falls stays shut out until it goes low, so
* its falling edge never passes into one line alone. A falling edge 8 ns ahead
* of a pair moves that line's next rising edge by about 37 ps at ss_cold.
* Each enable is set by pd_n with its input low and then holds itself until pd rises.
xlow_a sig_a vss vss vdd vdd sig_a_n sky130_fd_sc_hd__inv_1
xlow_b sig_b vss vss vdd vdd sig_b_n sky130_fd_sc_hd__inv_1
xenable_a sig_a_n enable_a pd_n vss vss vdd vdd enable_a sky130_fd_sc_hd__o21a_1
xenable_b sig_b_n enable_b pd_n vss vss vdd vdd enable_b sky130_fd_sc_hd__o21a_1

* FLUSH AT RELEASE
* Both line inputs are held high while the rail comes up and fall together 1.2 to 3.1 ns after pd falls.
* A falling input leaves the short line's stack nodes below vss for hundreds of ns, so without this a
* line at rest since power-up is up to 37 ps slower than one that carried an early input edge alone.
* The flush must end early in the rail's rise, so that its pulse dies in the lines and never reaches
* the detector. With a fourth delay cell it passes both lines at every corner.
* The delay uses kit clock delay buffers because a dlygate4sd3 leaks about 0.6 uA at ss_hot.
xflush_delay1 pd_n vss vss vdd vdd flush_delay1 sky130_fd_sc_hd__clkdlybuf4s50_1
xflush_delay2 flush_delay1 vss vss vdd vdd flush_delay2 sky130_fd_sc_hd__clkdlybuf4s50_1
xflush_delay3 flush_delay2 vss vss vdd vdd flush_delay3 sky130_fd_sc_hd__clkdlybuf4s50_1
xflush pd_buffered flush_delay3 vss vss vdd vdd flush sky130_fd_sc_hd__nor2_1

* INPUT GATES
xgate_a sig_a enable_a flush in_a vdd vss ingate
xgate_b sig_b enable_b flush in_b vdd vss ingate
cwire_in_a in_a vss 5f   $ wire estimate, gate to line
cwire_in_b in_b vss 5f   $ wire estimate, gate to line

* DELAY LINES
xline_a in_a tea0 tea1 tea2 tea3 tea4 tea5 tea6 tea7 toa0 toa1 toa2 toa3 toa4 toa5 toa6 toa7 tfa0
+ tfa1 tfa2 tfa3 tfa4 tfa5 tfa6 tfa7 out_a vddv vss dcdl
xline_b in_b teb0 teb1 teb2 teb3 teb4 teb5 teb6 teb7 tob0 tob1 tob2 tob3 tob4 tob5 tob6 tob7 tfb0
+ tfb1 tfb2 tfb3 tfb4 tfb5 tfb6 tfb7 out_b vddv vss dcdl
cwire_out_a out_a vss 8f   $ wire estimate, line to detector
cwire_out_b out_b vss 8f   $ wire estimate, line to detector

* DETECTOR
xdetector out_a out_b first_a first_b vddv vss pdet

* CLAMPS
* Hold the detector outputs low while the gated rail is down, so the
* isolation gates never see a floating input.
xclamp_a first_a pd_buffered vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, only holds a node
xclamp_b first_b pd_buffered vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same as clamp a

* ISOLATION
xiso_a first_a pd_n vss vss vdd vdd a_first sky130_fd_sc_hd__and2_1
xiso_b first_b pd_n vss vss vdd vdd b_first sky130_fd_sc_hd__and2_1
cwire_first_a a_first vss 10f   $ wire estimate, to the controller
cwire_first_b b_first vss 10f   $ wire estimate, to the controller
.ends bigpico
