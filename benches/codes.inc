* One delay line's code inputs, decoded as bigpico_dec does. The node code carries
* the code number as a voltage (0 to 63), so a PWL source can step it per cycle.
* The thermometers reach the line through kit buffers on the supply given.

.subckt codes code te0 te1 te2 te3 te4 te5 te6 te7 to0 to1 to2 to3 to4 to5 to6 to7
+ tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 vdd vss

* DECODE
bcoarse c 0 v = floor(v(code) / 8 + 0.001)
bodd odd 0 v = v(c) - 2 * floor(v(c) / 2 + 0.001)
bfine f 0 v = floor(v(code) + 0.001) - 8 * v(c)
beven pe 0 v = v(c) + v(odd)
bodds po 0 v = v(c) + 1 - v(odd)
bweight wf 0 v = v(odd) > 0.5 ? 8 - v(f) : v(f)

* THERMOMETERS
xte0 pe te0 vdd vss therm_bit index=0
xte1 pe te1 vdd vss therm_bit index=1
xte2 pe te2 vdd vss therm_bit index=2
xte3 pe te3 vdd vss therm_bit index=3
xte4 pe te4 vdd vss therm_bit index=4
xte5 pe te5 vdd vss therm_bit index=5
xte6 pe te6 vdd vss therm_bit index=6
xte7 pe te7 vdd vss therm_bit index=7
xto0 po to0 vdd vss therm_bit index=0
xto1 po to1 vdd vss therm_bit index=1
xto2 po to2 vdd vss therm_bit index=2
xto3 po to3 vdd vss therm_bit index=3
xto4 po to4 vdd vss therm_bit index=4
xto5 po to5 vdd vss therm_bit index=5
xto6 po to6 vdd vss therm_bit index=6
xto7 po to7 vdd vss therm_bit index=7
xtf0 wf tf0 vdd vss therm_bit index=0
xtf1 wf tf1 vdd vss therm_bit index=1
xtf2 wf tf2 vdd vss therm_bit index=2
xtf3 wf tf3 vdd vss therm_bit index=3
xtf4 wf tf4 vdd vss therm_bit index=4
xtf5 wf tf5 vdd vss therm_bit index=5
xtf6 wf tf6 vdd vss therm_bit index=6
xtf7 wf tf7 vdd vss therm_bit index=7
.ends codes

* Bit i of a thermometer is high while the count exceeds i. The RC gives the
* buffer a real edge instead of the comparison's step.
.subckt therm_bit count out vdd vss index=0
blevel raw vss v = v(count) > {index} + 0.5 ? v(vdd, vss) : 0
rsrc raw soft 2k
csrc soft vss 10f
xbuf soft vss vss vdd vdd out sky130_fd_sc_hd__buf_2
.ends therm_bit
