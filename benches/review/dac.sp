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

XDUT code4 code3 code2 code1 code0 ibias ao a0 a1 a2 a3 a4 bo b0 b1 b2 b3 b4 vdd 0 dac

* every output held where the gain cell's tails sit, 0.45 V below vdd
.param vout={vdd-0.45}
VAO ao 0 {vout}
VA0 a0 0 {vout}
VA1 a1 0 {vout}
VA2 a2 0 {vout}
VA3 a3 0 {vout}
VA4 a4 0 {vout}
VBO bo 0 {vout}
VB0 b0 0 {vout}
VB1 b1 0 {vout}
VB2 b2 0 {vout}
VB3 b3 0 {vout}
VB4 b4 0 {vout}

.control
echo "dac: sweeping codes 0 to 31"
let ib1v = vector(32)
let ib2v = vector(32)
let idd = vector(32)
let n = 50 + vector(32)
let gu = vector(12)
let mg = vector(10)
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
  let ib1v[code] = (i(vao)+i(va0)+i(va1)+i(va2)+i(va3)+i(va4))
  let ib2v[code] = (i(vbo)+i(vb0)+i(vb1)+i(vb2)+i(vb3)+i(vb4))
  let idd[code] = -i(vdd)
  if code = 31
    let gu[0] = i(vao)/50
    let gu[1] = i(va0)
    let gu[2] = i(va1)/2
    let gu[3] = i(va2)/4
    let gu[4] = i(va3)/8
    let gu[5] = i(va4)/16
    let gu[6] = i(vbo)/50
    let gu[7] = i(vb0)
    let gu[8] = i(vb1)/2
    let gu[9] = i(vb2)/4
    let gu[10] = i(vb3)/8
    let gu[11] = i(vb4)/16
    let mg[0] = abs(@n.xdut.xmcr.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmcr.nsg13_hv_pmos[vdss])
    let mg[1] = abs(@n.xdut.xmpr.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmpr.nsg13_hv_pmos[vdss])
    let mg[2] = abs(@n.xdut.xmp1o.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmp1o.nsg13_hv_pmos[vdss])
    let mg[3] = abs(@n.xdut.xmc1o.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmc1o.nsg13_hv_pmos[vdss])
    let mg[4] = abs(@n.xdut.xmnrc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmnrc.nsg13_hv_nmos[vdss])
    let mg[5] = abs(@n.xdut.xmnr.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmnr.nsg13_hv_nmos[vdss])
    let mg[6] = abs(@n.xdut.xmnbc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmnbc.nsg13_hv_nmos[vdss])
    let mg[7] = abs(@n.xdut.xmnb1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmnb1.nsg13_hv_nmos[vdss])
    let mg[8] = abs(@n.xdut.xmnac.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmnac.nsg13_hv_nmos[vdss])
    let mg[9] = abs(@n.xdut.xmna.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmna.nsg13_hv_nmos[vdss])
  end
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
let r1 = 100*abs(ib1v/ib1v[16]/(n/66) - 1)
let r2 = 100*abs(ib2v/ib2v[16]/(n/66) - 1)
let dac_rel_err_pct = vecmax(r1) + 0
let dac_rel_err2_pct = vecmax(r2) + 0
print dac_rel_err_pct dac_rel_err2_pct
let dac_match_pct = 100*vecmax(abs(ib1v/ib2v - 1))
print dac_match_pct
let ib_code0_ua = ib1v[0]*1e6
let ib_code16_ua = ib1v[16]*1e6
let ib_code31_ua = ib1v[31]*1e6
print ib_code0_ua ib_code16_ua ib_code31_ua
* unit current of each group at code 31 (offset, bits 0 to 4; element 1 then 2)
let group_unit_na = 1e9*gu
print group_unit_na
let idd_ua = idd[16]*1e6
let idd_max_ua = idd[31]*1e6
print idd_ua idd_max_ua
let worst_step = vecmax(abs((ib1v[1,31]-ib1v[0,30])/iu_fit - 1))
print worst_step
* saturation margin at code 31: reference cascode and main, unit main and cascode,
* sink cascode and main, ibias cascode and diode, pbc sink cascode and main
let margin_v = mg
print margin_v
.endc
.end
