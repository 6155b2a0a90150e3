bias review bench
.include circuits/bias.spice
.options method=gear reltol=1e-4

* supplies and references
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
VREF vref 0 1.2
IREF vddr iref 10u
RREF vddr iref 10Meg
VEN enr 0 pwl(0 0 2u 0 2.002u {vdd})
REN enr en 1k

XDUT en iref vref iset1 iset2 ibias_cf ibias_bc ibias_agc ibias_dac ibias_ref vdd 0 bias

* loads with ammeters
VMCF ibias_cf lcf 0
VMBC ibias_bc lbc 0
VMAGC ibias_agc lagc 0
VMDAC ibias_dac ldac 0
VMREF ibias_ref lref 0
VMS1 iset1 ls1 0
VMS2 iset2 ls2 0
XLCF lcf lcf 0 0 sg13_hv_nmos w=4u l=2u
XLBC lbc lbc 0 0 sg13_hv_nmos w=4u l=2u
XLAGC lagc lagc 0 0 sg13_hv_nmos w=4u l=2u
XLDAC ldac ldac 0 0 sg13_hv_nmos w=4u l=2u
XLREF lref lref 0 0 sg13_hv_nmos w=4u l=2u
XLS1 ls1 ls1 0 0 sg13_hv_nmos w=6.6u l=2u
XLS2 ls2 ls2 0 0 sg13_hv_nmos w=6.6u l=2u

.control
echo "bias: enable transient, en rises at 2 us"
tran 2n 8u
let iout = i(vmcf)+i(vmbc)+i(vmagc)+i(vmdac)+i(vmref)+i(vms1)+i(vms2)
meas tran ioff_sum find iout at=1.9u
let ioff_na = ioff_sum*1e9
print ioff_na
meas tran idd_off find i(vdd) at=1.9u
let idd_off_ua = -idd_off*1e6
print idd_off_ua

meas tran icf find i(vmcf) at=8u
meas tran ibc find i(vmbc) at=8u
meas tran iagc find i(vmagc) at=8u
meas tran idac find i(vmdac) at=8u
meas tran iref_out find i(vmref) at=8u
meas tran is1 find i(vms1) at=8u
meas tran is2 find i(vms2) at=8u
let ibias_cf_ua = icf*1e6
let ibias_bc_ua = ibc*1e6
let ibias_agc_ua = iagc*1e6
let ibias_dac_ua = idac*1e6
let ibias_ref_ua = iref_out*1e6
let iset1_ua = is1*1e6
let iset2_ua = is2*1e6
print ibias_cf_ua ibias_bc_ua ibias_agc_ua ibias_dac_ua ibias_ref_ua
print iset1_ua iset2_ua
let iset_match_pct = 100*(is1/is2 - 1)
print iset_match_pct

* own current: supply minus delivered outputs, plus the 10 uA of iref
meas tran idd_on find i(vdd) at=8u
meas tran iout_on find iout at=8u
meas tran iref_in find i(vddr) at=8u
let idd_ua = (-idd_on - iout_on - iref_in)*1e6
print idd_ua
meas tran vpin_cf_v find v(ibias_cf) at=8u
meas tran vpin_iset_v find v(iset1) at=8u

* settling to 1 % of the final value, from the en edge
let ecf = abs(i(vmcf)/icf - 1)
let es1 = abs(i(vms1)/is1 - 1)
meas tran t_cf when ecf=0.01 cross=last
meas tran t_s1 when es1=0.01 cross=last
let tsettle_cf_ns = (t_cf - 2u)*1e9
let tsettle_iset_ns = (t_s1 - 2u)*1e9
print tsettle_cf_ns tsettle_iset_ns

* saturation margin of the reference cascodes and outputs at the end of the run
let margin_xmprc = abs(@n.xdut.xmprc.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmprc.nsg13_hv_pmos[vdss])
let margin_xmpsc = abs(@n.xdut.xmpsc.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmpsc.nsg13_hv_pmos[vdss])
let margin_xmpr = abs(@n.xdut.xmpr.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmpr.nsg13_hv_pmos[vdss])
let margin_xmps = abs(@n.xdut.xmps.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmps.nsg13_hv_pmos[vdss])
let margin_xmpo1 = abs(@n.xdut.xmpo1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmpo1.nsg13_hv_pmos[vdss])
let margin_xmpc1 = abs(@n.xdut.xmpc1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmpc1.nsg13_hv_pmos[vdss])
let margin_xmpi1 = abs(@n.xdut.xmpi1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmpi1.nsg13_hv_pmos[vdss])
let margin_xmpic1 = abs(@n.xdut.xmpic1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmpic1.nsg13_hv_pmos[vdss])
print margin_xmprc margin_xmpsc margin_xmpr margin_xmps margin_xmpo1 margin_xmpc1 margin_xmpi1 margin_xmpic1
.endc
.end
