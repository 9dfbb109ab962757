Delay line step against supply
.include analog/ddlp.sp
.include analog/blend.sp
.include analog/dcdl.sp
.include benches/codes.inc
.options reltol=1e-4
* The step grows between edges, so the truncation tolerance sets it inside
* each edge, tightened as in the macro and dnl benches.
.options trtol=1

* SUPPLY AND INPUT
vsup sup 0 1.8
vin src 0 pulse(0 1.8 1n 100p 100p 8n 20n)
rsrc src drive 200
xdrv drive 0 0 sup sup in sky130_fd_sc_hd__buf_4

* CODES
vcode code 0 dc 0
xcodes code te0 te1 te2 te3 te4 te5 te6 te7 to0 to1 to2 to3 to4 to5 to6 to7
+ tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 sup 0 codes

* LINE UNDER TEST
xline in te0 te1 te2 te3 te4 te5 te6 te7 to0 to1 to2 to3 to4 to5 to6 to7
+ tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 out sup 0 dcdl

* DETECTOR STAND-IN
xload out 0 0 0 sup sup nload sky130_fd_sc_hd__nand2_2
cwire out 0 10f ; wire estimate to the detector

.control
save in out
* Each code is read on its second edge. The first edge after the operating
* point comes out up to 22 ps late, by an amount that depends on the code.
* Five supplies rather than three, so a T_R curve that bows between the ends
* is not under-read. Labels carry two decimals for the step extraction.
let supplies = vector(5)
let supplies[0] = 1.62
let supplies[1] = 1.71
let supplies[2] = 1.80
let supplies[3] = 1.89
let supplies[4] = 1.98
let codes = vector(2)
let codes[1] = 63
shell rm -f edges.txt

* SWEEP
let i = 0
while i < 5
  let supply = supplies[i]
  alter vsup dc = supply
  alter @vin[pulse] = [ 0 $&supply 1n 100p 100p 8n 20n ]
  let half = supply / 2
  let label = (supply - 1) * 100
  let j = 0
  while j < 2
    let code = codes[j]
    alter vcode dc = code
    * Steps of up to 0.5 ns moved T_R by at most 0.03% at tt against a 10 ps
    * step, and both agree with a 5 ps step within 0.04%.
    tran 10p 31n 0 0.5n
    meas tran tin when v(in)=half rise=2
    meas tran tout when v(out)=half rise=2
    echo "v1.$&label $&code $&tin $&tout" >> edges.txt
    let j = j + 1
  end
  let i = i + 1
end
.endc
.end
