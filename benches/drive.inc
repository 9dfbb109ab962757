* A bench edge: a pulse source behind a 200 ohm source resistance and a kit
* buffer, so the block sees a real edge and a real driver.
.subckt edge_drive out vdd vss at=0.6n width=10n period=20n
vpulse raw vss pulse(0 {vdd} {at} 40p 40p {width} {period})
rsource raw soft 200
xbuffer soft vss vss vdd vdd out sky130_fd_sc_hd__buf_4
.ends edge_drive
