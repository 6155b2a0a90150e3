A2 stage and AGC operating points
.include circuits/buffer.spice
.include circuits/a2stage.spice
.include circuits/agc.spice
.options method=gear reltol=1e-4

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 1.35
vcmp vcmp 0 1.425
vcmn vcmn 0 1.275
ven en 0 {vdd}
ib1 vdd nb 10u
ib2 vdd ibias 10u
XMNREF nb nb 0 0 sg13_hv_nmos w=4u l=2u

* a2 stage near A2 = 2 with z at its peak swing
vz z 0 sin(1.35 0.1 2meg)
vctl vctl 0 0.85
XA2 z w vcm vctl nb vdd 0 a2stage
rload w wl 30k
vwl wl 0 1.35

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
let m = @n.xa2.xmc.nsg13_hv_nmos[vds] - @n.xa2.xmc.nsg13_hv_nmos[vdss]
echo "headroom_xa2_xmc = $&m"
let m = @n.xa2.xmn1.nsg13_hv_nmos[vds] - @n.xa2.xmn1.nsg13_hv_nmos[vdss]
echo "headroom_xa2_xmn1 = $&m"
let m = @n.xa2.xmn2.nsg13_hv_nmos[vds] - @n.xa2.xmn2.nsg13_hv_nmos[vdss]
echo "headroom_xa2_xmn2 = $&m"
let m = @n.xa2.xmfn.nsg13_hv_nmos[vds] - @n.xa2.xmfn.nsg13_hv_nmos[vdss]
echo "headroom_xa2_xmfn = $&m"
let m = @n.xa2.xmfns.nsg13_hv_nmos[vds] - @n.xa2.xmfns.nsg13_hv_nmos[vdss]
echo "headroom_xa2_xmfns = $&m"
let m = @n.xa2.xvcm.xmnb.nsg13_hv_nmos[vds] - @n.xa2.xvcm.xmnb.nsg13_hv_nmos[vdss]
echo "headroom_xa2_xvcm_xmnb = $&m"
let m = @n.xa2.xvcm.xmno1.nsg13_hv_nmos[vds] - @n.xa2.xvcm.xmno1.nsg13_hv_nmos[vdss]
echo "headroom_xa2_xvcm_xmno1 = $&m"
let m = @n.xa2.xvcm.xmnm1a.nsg13_hv_nmos[vds] - @n.xa2.xvcm.xmnm1a.nsg13_hv_nmos[vdss]
echo "headroom_xa2_xvcm_xmnm1a = $&m"
let m = @n.xa2.xvcm.xmnm1b.nsg13_hv_nmos[vds] - @n.xa2.xvcm.xmnm1b.nsg13_hv_nmos[vdss]
echo "headroom_xa2_xvcm_xmnm1b = $&m"
let m = @n.xa2.xvcm.xmno2.nsg13_hv_nmos[vds] - @n.xa2.xvcm.xmno2.nsg13_hv_nmos[vdss]
echo "headroom_xa2_xvcm_xmno2 = $&m"
let m = @n.xa2.xvcm.xmnm2a.nsg13_hv_nmos[vds] - @n.xa2.xvcm.xmnm2a.nsg13_hv_nmos[vdss]
echo "headroom_xa2_xvcm_xmnm2a = $&m"
let m = @n.xa2.xvcm.xmnm2b.nsg13_hv_nmos[vds] - @n.xa2.xvcm.xmnm2b.nsg13_hv_nmos[vdss]
echo "headroom_xa2_xvcm_xmnm2b = $&m"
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
let m = @n.xa2.xmpc.nsg13_hv_pmos[vds] - @n.xa2.xmpc.nsg13_hv_pmos[vdss]
echo "headroom_xa2_xmpc = $&m"
let m = @n.xa2.xmt1.nsg13_hv_pmos[vds] - @n.xa2.xmt1.nsg13_hv_pmos[vdss]
echo "headroom_xa2_xmt1 = $&m"
let m = @n.xa2.xmt2.nsg13_hv_pmos[vds] - @n.xa2.xmt2.nsg13_hv_pmos[vdss]
echo "headroom_xa2_xmt2 = $&m"
let m = @n.xa2.xmt3.nsg13_hv_pmos[vds] - @n.xa2.xmt3.nsg13_hv_pmos[vdss]
echo "headroom_xa2_xmt3 = $&m"
let m = @n.xa2.xmt4.nsg13_hv_pmos[vds] - @n.xa2.xmt4.nsg13_hv_pmos[vdss]
echo "headroom_xa2_xmt4 = $&m"
let m = @n.xa2.xm1.nsg13_hv_pmos[vds] - @n.xa2.xm1.nsg13_hv_pmos[vdss]
echo "headroom_xa2_xm1 = $&m"
let m = @n.xa2.xm2.nsg13_hv_pmos[vds] - @n.xa2.xm2.nsg13_hv_pmos[vdss]
echo "headroom_xa2_xm2 = $&m"
let m = @n.xa2.xmfp.nsg13_hv_pmos[vds] - @n.xa2.xmfp.nsg13_hv_pmos[vdss]
echo "headroom_xa2_xmfp = $&m"
let m = @n.xa2.xmfs1.nsg13_hv_pmos[vds] - @n.xa2.xmfs1.nsg13_hv_pmos[vdss]
echo "headroom_xa2_xmfs1 = $&m"
let m = @n.xa2.xmfs2.nsg13_hv_pmos[vds] - @n.xa2.xmfs2.nsg13_hv_pmos[vdss]
echo "headroom_xa2_xmfs2 = $&m"
let m = @n.xa2.xvcm.xmpb.nsg13_hv_pmos[vds] - @n.xa2.xvcm.xmpb.nsg13_hv_pmos[vdss]
echo "headroom_xa2_xvcm_xmpb = $&m"
let m = @n.xa2.xvcm.xmpt1.nsg13_hv_pmos[vds] - @n.xa2.xvcm.xmpt1.nsg13_hv_pmos[vdss]
echo "headroom_xa2_xvcm_xmpt1 = $&m"
let m = @n.xa2.xvcm.xmpi1a.nsg13_hv_pmos[vds] - @n.xa2.xvcm.xmpi1a.nsg13_hv_pmos[vdss]
echo "headroom_xa2_xvcm_xmpi1a = $&m"
let m = @n.xa2.xvcm.xmpi1b.nsg13_hv_pmos[vds] - @n.xa2.xvcm.xmpi1b.nsg13_hv_pmos[vdss]
echo "headroom_xa2_xvcm_xmpi1b = $&m"
let m = @n.xa2.xvcm.xmpo1.nsg13_hv_pmos[vds] - @n.xa2.xvcm.xmpo1.nsg13_hv_pmos[vdss]
echo "headroom_xa2_xvcm_xmpo1 = $&m"
let m = @n.xa2.xvcm.xmpt2.nsg13_hv_pmos[vds] - @n.xa2.xvcm.xmpt2.nsg13_hv_pmos[vdss]
echo "headroom_xa2_xvcm_xmpt2 = $&m"
let m = @n.xa2.xvcm.xmpi2a.nsg13_hv_pmos[vds] - @n.xa2.xvcm.xmpi2a.nsg13_hv_pmos[vdss]
echo "headroom_xa2_xvcm_xmpi2a = $&m"
let m = @n.xa2.xvcm.xmpi2b.nsg13_hv_pmos[vds] - @n.xa2.xvcm.xmpi2b.nsg13_hv_pmos[vdss]
echo "headroom_xa2_xvcm_xmpi2b = $&m"
let m = @n.xa2.xvcm.xmpo2.nsg13_hv_pmos[vds] - @n.xa2.xvcm.xmpo2.nsg13_hv_pmos[vdss]
echo "headroom_xa2_xvcm_xmpo2 = $&m"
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
