AGC operating points
.include circuits/agc.spice
.options method=gear reltol=1e-4

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 1.35
vcmp vcmp 0 1.425
vcmn vcmn 0 1.275
ven en 0 {vdd}
ib2 vdd ibias 10u

* agc on four phases of 100 mV, its output held
vip outip 0 sin(1.35 0.1 2meg 0 0 0)
vqp outqp 0 sin(1.35 0.1 2meg 0 0 90)
vin outin 0 sin(1.35 0.1 2meg 0 0 180)
vqn outqn 0 sin(1.35 0.1 2meg 0 0 270)
XAGC outip outin outqp outqn vcmp vcmn vcm en vagc ibias vdd 0 agc
vagc vagc 0 0.85

.control
echo "agc_op: headroom Vds - Vdsat at the end of a short transient"
tran 5n 1.125u
let m = @n.xagc.xmnref.nsg13_hv_nmos[vds] - @n.xagc.xmnref.nsg13_hv_nmos[vdss]
echo "headroom_xagc_xmnref = $&m"
let m = @n.xagc.xmr1.nsg13_hv_nmos[vds] - @n.xagc.xmr1.nsg13_hv_nmos[vdss]
echo "headroom_xagc_xmr1 = $&m"
let m = @n.xagc.xmr2.nsg13_hv_nmos[vds] - @n.xagc.xmr2.nsg13_hv_nmos[vdss]
echo "headroom_xagc_xmr2 = $&m"
let m = @n.xagc.xmr3.nsg13_hv_nmos[vds] - @n.xagc.xmr3.nsg13_hv_nmos[vdss]
echo "headroom_xagc_xmr3 = $&m"
let m = @n.xagc.xmr4.nsg13_hv_nmos[vds] - @n.xagc.xmr4.nsg13_hv_nmos[vdss]
echo "headroom_xagc_xmr4 = $&m"
let m = @n.xagc.xmrt.nsg13_hv_nmos[vds] - @n.xagc.xmrt.nsg13_hv_nmos[vdss]
echo "headroom_xagc_xmrt = $&m"
let m = @n.xagc.xmp1.nsg13_hv_nmos[vds] - @n.xagc.xmp1.nsg13_hv_nmos[vdss]
echo "headroom_xagc_xmp1 = $&m"
let m = @n.xagc.xmp2.nsg13_hv_nmos[vds] - @n.xagc.xmp2.nsg13_hv_nmos[vdss]
echo "headroom_xagc_xmp2 = $&m"
let m = @n.xagc.xmp3.nsg13_hv_nmos[vds] - @n.xagc.xmp3.nsg13_hv_nmos[vdss]
echo "headroom_xagc_xmp3 = $&m"
let m = @n.xagc.xmp4.nsg13_hv_nmos[vds] - @n.xagc.xmp4.nsg13_hv_nmos[vdss]
echo "headroom_xagc_xmp4 = $&m"
let m = @n.xagc.xmpt.nsg13_hv_nmos[vds] - @n.xagc.xmpt.nsg13_hv_nmos[vdss]
echo "headroom_xagc_xmpt = $&m"
let m = @n.xagc.xmno.nsg13_hv_nmos[vds] - @n.xagc.xmno.nsg13_hv_nmos[vdss]
echo "headroom_xagc_xmno = $&m"
let m = @n.xagc.xmel1.nsg13_hv_nmos[vds] - @n.xagc.xmel1.nsg13_hv_nmos[vdss]
echo "headroom_xagc_xmel1 = $&m"
let m = @n.xagc.xmel2.nsg13_hv_nmos[vds] - @n.xagc.xmel2.nsg13_hv_nmos[vdss]
echo "headroom_xagc_xmel2 = $&m"
let m = @n.xagc.xmpo.nsg13_hv_pmos[vds] - @n.xagc.xmpo.nsg13_hv_pmos[vdss]
echo "headroom_xagc_xmpo = $&m"
let m = @n.xagc.xmpot.nsg13_hv_pmos[vds] - @n.xagc.xmpot.nsg13_hv_pmos[vdss]
echo "headroom_xagc_xmpot = $&m"
let m = @n.xagc.xme1.nsg13_hv_pmos[vds] - @n.xagc.xme1.nsg13_hv_pmos[vdss]
echo "headroom_xagc_xme1 = $&m"
let m = @n.xagc.xme2.nsg13_hv_pmos[vds] - @n.xagc.xme2.nsg13_hv_pmos[vdss]
echo "headroom_xagc_xme2 = $&m"
.endc
.end
