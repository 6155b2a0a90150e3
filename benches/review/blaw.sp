B law bench
.include circuits/cgcf.spice
.include circuits/buffer.spice
.include circuits/cfdoba.spice

* supplies and bench bias
Vdd vdd 0 {vdd}
Vcm vcm 0 1.35
Iibias 0 ibias 10u
Iib 0 ib 16.5u
Iiset 0 iset 16.5u

* p through 30 kOhm, z shorted to vcm
Vs src 0 dc 1.35 ac 1
Rs src p 30k
Vip p pi 0
XDUT pi z wp wn vcm ib iset ibias vdd 0 cfdoba
Vz z 0 1.35

.control
let err = vector(32)
let code = 0
while code < 32
  alter iib dc = (50 + code)*0.25e-6
  ac lin 1 10k 10k
  let bmeas = real(i(vz)/i(vip))
  let blin = (50 + code)/66
  let err[code] = 100*(bmeas/blin - 1)
  echo "code $&code b = $&bmeas"
  let code = code + 1
end
let blaw_err_pct = vecmax(abs(err))
let blaw_err_mid_pct = err[16]
let blaw_err_span_pct = vecmax(err) - vecmin(err)
let relative = 100*((err/100 + 1)/(err[16]/100 + 1) - 1)
let blaw_rel_err_pct = vecmax(abs(relative))
print blaw_err_pct blaw_err_mid_pct blaw_err_span_pct blaw_rel_err_pct
.endc
.end
