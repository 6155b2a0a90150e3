B over temperature at code 16, ib/iset held
.include circuits/cgcf.spice
.include circuits/buffer.spice
.include circuits/cfdoba.spice
.include circuits/dac.spice
.options rshunt=1e12

* supplies and bench bias
Vdd vdd 0 {vdd}
Vcm vcm 0 1.35
Iibias 0 ibias 10u
Iiset 0 iset 16.5u
Iidac vdd ibias_dac 10u

* code 16
XDAC vdd 0 0 0 0 ibias_dac t50 t1 t2 t4 t8 t16 u50 u1 u2 u4 u8 u16 vdd 0 dac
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
echo "btemp: B at 10 kHz from -40 to 125 C"
let temps = vector(6)
let temps[0] = -40
let temps[1] = 0
let temps[2] = 27
let temps[3] = 60
let temps[4] = 95
let temps[5] = 125
let bvec = vector(6)
let k = 0
while k < 6
  let t = temps[k]
  option temp = $&t
  ac lin 1 10k 10k
  let bvec[k] = real(i(vz)/i(vip))
  let bk = bvec[k]
  echo "temp $&t b = $&bk"
  destroy
  let k = k + 1
end
let b_27 = bvec[2]
let b_drift_pct = 100*(vecmax(bvec) - vecmin(bvec))/b_27
print b_27 b_drift_pct
.endc
.end
