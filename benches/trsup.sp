Delay line step against supply
.include analog/ddlp.sp
.include analog/blend.sp
.include analog/dcdl.sp
.include benches/codes.inc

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
let supplies = vector(3)
let supplies[0] = 1.62
let supplies[1] = 1.80
let supplies[2] = 1.98
let steps = vector(3)
let codes = vector(2)
let codes[1] = 63
let delays = vector(2)
let ti = 0
shell rm -f edges.txt

* SWEEP
let i = 0
while i < 3
  let supply = supplies[i]
  alter vsup dc = supply
  alter @vin[pulse] = [ 0 $&supply 1n 100p 100p 8n 20n ]
  let half = supply / 2
  let j = 0
  while j < 2
    let code = codes[j]
    alter vcode dc = code
    tran 10p 11n
    meas tran tin when v(in)=half rise=1
    meas tran tout when v(out)=half rise=1
    let delays[j] = tout - tin
    echo "v$&supply $&code $&tin $&tout" >> edges.txt
    let j = j + 1
  end
  let steps[i] = (delays[1] - delays[0]) / 63
  if i = 1
    let ti = delays[0]
  end
  let tr_ps = steps[i] * 1e12
  print tr_ps
  let i = i + 1
end

* FIGURES
let tr_shift_pct = 100 * (vecmax(steps) - vecmin(steps)) / steps[1]
let ti_ns = ti * 1e9
print tr_shift_pct
print ti_ns
.endc
.end
