B law bench through the DAC
.include circuits/cgcf.spice
.include circuits/buffer.spice
.include circuits/cfdoba.spice
.include circuits/dac.spice

* supplies and bench bias
Vdd vdd 0 {vdd}
.options rshunt=1e12
.csparam vsup={vdd}
Vcm vcm 0 1.35
Iibias 0 ibias 10u
Iiset 0 iset 16.5u
Iidac vdd ibias_dac 10u

* code inputs through 1 kOhm
V4 c4 0 0
V3 c3 0 0
V2 c2 0 0
V1 c1 0 0
V0 c0 0 0
R4 c4 code4 1k
R3 c3 code3 1k
R2 c2 code2 1k
R1 c1 code1 1k
R0 c0 code0 1k
XDAC code4 code3 code2 code1 code0 ibias_dac t50 t1 t2 t4 t8 t16 u50 u1 u2 u4 u8 u16 vdd 0 dac

* second element's outputs into a matching load
Vu u50 0 {vdd-0.5}
Vu1 u1 0 {vdd-0.5}
Vu2 u2 0 {vdd-0.5}
Vu4 u4 0 {vdd-0.5}
Vu8 u8 0 {vdd-0.5}
Vu16 u16 0 {vdd-0.5}

* p through 30 kOhm at AC only, z shorted to vcm
Vs src 0 dc 1.35 ac 1
Cs src srcb 1
Rs srcb p 30k
Vip p pi 0
XDUT pi z wp wn vcm t50 t1 t2 t4 t8 t16 iset ibias vdd 0 cfdoba
Vz z 0 1.35

.control
echo "blaw: B at 10 kHz over codes 0 to 31"
let bvec = vector(32)
let n = 50 + vector(32)
let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alter v4 dc = $&b4*vsup
  alter v3 dc = $&b3*vsup
  alter v2 dc = $&b2*vsup
  alter v1 dc = $&b1*vsup
  alter v0 dc = $&b0*vsup
  echo "code $&code"
  ac lin 1 10k 10k
  let bvec[code] = real(i(vz)/i(vip))
  destroy
  let code = code + 1
end
let b_code16 = bvec[16]
let b_code0 = bvec[0]
let b_code31 = bvec[31]
print b_code0 b_code16 b_code31
let relative = 100*(bvec/bvec[16]/(n/66) - 1)
let blaw_rel_err_pct = vecmax(abs(relative))
print blaw_rel_err_pct
let blaw_abs_err_pct = vecmax(abs(100*(bvec/(n/66) - 1)))
print blaw_abs_err_pct
print relative
.endc
.end
