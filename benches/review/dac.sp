dac review bench
.include circuits/dac.spice
.options reltol=1e-5

* supply, bias and code inputs through 1 kOhm
VDD vdd 0 {vdd}
.csparam vsup={vdd}
IBIAS vdd ibias 10u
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

XDUT code4 code3 code2 code1 code0 ibias ib1 ib2 vdd 0 dac

* loads, diodes scaled to 16.5 uA, with ammeters
VM1 ib1 l1 0
VM2 ib2 l2 0
XML1 l1 l1 0 0 sg13_hv_nmos w=6.6u l=2u
XML2 l2 l2 0 0 sg13_hv_nmos w=6.6u l=2u

.control
echo "dac: sweeping codes 0 to 31"
let ib1v = vector(32)
let ib2v = vector(32)
let idd = vector(32)
let vp1 = vector(32)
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
  op
  let ib1v[code] = i(vm1)
  let ib2v[code] = i(vm2)
  let idd[code] = -i(vdd)
  let vp1[code] = v(ib1)
  destroy
  let code = code + 1
end

* unit current, least-squares fit through the origin
let iu_fit = mean(n*(ib1v+ib2v))/(2*mean(n*n))
let iu_fit_na = iu_fit*1e9
print iu_fit_na
let e1 = abs(ib1v/(n*iu_fit) - 1)
let e2 = abs(ib2v/(n*iu_fit) - 1)
let m1 = vecmax(e1)
let m2 = vecmax(e2)
let dac_lin_err_pct = 50*(m1 + m2 + abs(m1 - m2))
print dac_lin_err_pct
let a1 = abs(ib1v/(n*0.25u) - 1)
let a2 = abs(ib2v/(n*0.25u) - 1)
let m1 = vecmax(a1)
let m2 = vecmax(a2)
let dac_abs_err_pct = 50*(m1 + m2 + abs(m1 - m2))
print dac_abs_err_pct
let dac_match_pct = 100*vecmax(abs(ib1v/ib2v - 1))
print dac_match_pct
let ib_code0_ua = ib1v[0]*1e6
let ib_code16_ua = ib1v[16]*1e6
let ib_code31_ua = ib1v[31]*1e6
print ib_code0_ua ib_code16_ua ib_code31_ua
let idd_ua = idd[16]*1e6
let idd_max_ua = idd[31]*1e6
print idd_ua idd_max_ua
let vpin_min = vecmin(vp1)
let vpin_max = vecmax(vp1)
print vpin_min vpin_max
let worst_step = vecmax(abs((ib1v[1,31]-ib1v[0,30])/iu_fit - 1))
print worst_step
.endc
.end
