A2 stage operating points
.include circuits/a2stage.spice
.options method=gear reltol=1e-4

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 1.35
ib vdd nb 10u
XMNREF nb nb 0 0 sg13_hv_nmos w=4u l=2u

* stage near A2 = 2 with z at its peak swing, w into 30 kOhm
vz z 0 sin(1.35 0.1 2meg)
vctl vctl 0 0.85
XDUT z w vcm vctl nb vdd 0 a2stage
rload w wl 30k
vwl wl 0 1.35

.control
echo "a2_op: headroom Vds - Vdsat at the peak of z, PMOS in NMOS sign convention"
tran 5n 1.125u
print v(z) v(w)
* disable node, which must stay near vss while nb carries current
let dis = v(xdut.dis)[length(time)-1]
echo "dis_v = $&dis"
let vdsat_tail = @n.xdut.xmt1.nsg13_hv_pmos[vdss]
echo "tail_vdsat = $&vdsat_tail"
let m = @n.xdut.xmb1.nsg13_hv_nmos[vds] - @n.xdut.xmb1.nsg13_hv_nmos[vdss]
echo "headroom_xmb1 = $&m"
let m = @n.xdut.xmc.nsg13_hv_nmos[vds] - @n.xdut.xmc.nsg13_hv_nmos[vdss]
echo "headroom_xmc = $&m"
let m = @n.xdut.xmkb.nsg13_hv_nmos[vds] - @n.xdut.xmkb.nsg13_hv_nmos[vdss]
echo "headroom_xmkb = $&m"
let m = @n.xdut.xmn1.nsg13_hv_nmos[vds] - @n.xdut.xmn1.nsg13_hv_nmos[vdss]
echo "headroom_xmn1 = $&m"
let m = @n.xdut.xmk1.nsg13_hv_nmos[vds] - @n.xdut.xmk1.nsg13_hv_nmos[vdss]
echo "headroom_xmk1 = $&m"
let m = @n.xdut.xmn2.nsg13_hv_nmos[vds] - @n.xdut.xmn2.nsg13_hv_nmos[vdss]
echo "headroom_xmn2 = $&m"
let m = @n.xdut.xmk2.nsg13_hv_nmos[vds] - @n.xdut.xmk2.nsg13_hv_nmos[vdss]
echo "headroom_xmk2 = $&m"
let m = @n.xdut.xmly.nsg13_hv_nmos[vds] - @n.xdut.xmly.nsg13_hv_nmos[vdss]
echo "headroom_xmly = $&m"
let m = @n.xdut.xml2.nsg13_hv_nmos[vds] - @n.xdut.xml2.nsg13_hv_nmos[vdss]
echo "headroom_xml2 = $&m"
let m = @n.xdut.xmvd.nsg13_hv_nmos[vds] - @n.xdut.xmvd.nsg13_hv_nmos[vdss]
echo "headroom_xmvd = $&m"
let m = @n.xdut.xmvm.nsg13_hv_nmos[vds] - @n.xdut.xmvm.nsg13_hv_nmos[vdss]
echo "headroom_xmvm = $&m"
let m = @n.xdut.xmds.nsg13_hv_nmos[vds] - @n.xdut.xmds.nsg13_hv_nmos[vdss]
echo "headroom_xmds = $&m"
let m = @n.xdut.xmdc.nsg13_hv_nmos[vds] - @n.xdut.xmdc.nsg13_hv_nmos[vdss]
echo "headroom_xmdc = $&m"
let m = @n.xdut.xmoy.nsg13_hv_nmos[vds] - @n.xdut.xmoy.nsg13_hv_nmos[vdss]
echo "headroom_xmoy = $&m"
let m = @n.xdut.xmo2.nsg13_hv_nmos[vds] - @n.xdut.xmo2.nsg13_hv_nmos[vdss]
echo "headroom_xmo2 = $&m"
let m = @n.xdut.xmpb.nsg13_hv_pmos[vds] - @n.xdut.xmpb.nsg13_hv_pmos[vdss]
echo "headroom_xmpb = $&m"
let m = @n.xdut.xmpc.nsg13_hv_pmos[vds] - @n.xdut.xmpc.nsg13_hv_pmos[vdss]
echo "headroom_xmpc = $&m"
let m = @n.xdut.xmt1.nsg13_hv_pmos[vds] - @n.xdut.xmt1.nsg13_hv_pmos[vdss]
echo "headroom_xmt1 = $&m"
let m = @n.xdut.xm1.nsg13_hv_pmos[vds] - @n.xdut.xm1.nsg13_hv_pmos[vdss]
echo "headroom_xm1 = $&m"
let m = @n.xdut.xm2.nsg13_hv_pmos[vds] - @n.xdut.xm2.nsg13_hv_pmos[vdss]
echo "headroom_xm2 = $&m"
let m = @n.xdut.xmkp.nsg13_hv_pmos[vds] - @n.xdut.xmkp.nsg13_hv_pmos[vdss]
echo "headroom_xmkp = $&m"
let m = @n.xdut.xml1.nsg13_hv_pmos[vds] - @n.xdut.xml1.nsg13_hv_pmos[vdss]
echo "headroom_xml1 = $&m"
let m = @n.xdut.xmls.nsg13_hv_pmos[vds] - @n.xdut.xmls.nsg13_hv_pmos[vdss]
echo "headroom_xmls = $&m"
let m = @n.xdut.xmvt.nsg13_hv_pmos[vds] - @n.xdut.xmvt.nsg13_hv_pmos[vdss]
echo "headroom_xmvt = $&m"
let m = @n.xdut.xmv1.nsg13_hv_pmos[vds] - @n.xdut.xmv1.nsg13_hv_pmos[vdss]
echo "headroom_xmv1 = $&m"
let m = @n.xdut.xmv2.nsg13_hv_pmos[vds] - @n.xdut.xmv2.nsg13_hv_pmos[vdss]
echo "headroom_xmv2 = $&m"
let m = @n.xdut.xmd.nsg13_hv_pmos[vds] - @n.xdut.xmd.nsg13_hv_pmos[vdss]
echo "headroom_xmd = $&m"
let m = @n.xdut.xmo1.nsg13_hv_pmos[vds] - @n.xdut.xmo1.nsg13_hv_pmos[vdss]
echo "headroom_xmo1 = $&m"
let m = @n.xdut.xmos.nsg13_hv_pmos[vds] - @n.xdut.xmos.nsg13_hv_pmos[vdss]
echo "headroom_xmos = $&m"
.endc
.end
