Junction areas of the kit's hv devices
XMN d g 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
XMP d g vdd vdd sg13_hv_pmos w=10u l=0.4u
VDD vdd 0 {vdd}
VG g 0 1.65
VD d 0 1.65
.op
.control
run
let nmos_as_um2 = 1e12*@n.xmn.nsg13_hv_nmos[as]
let nmos_ad_um2 = 1e12*@n.xmn.nsg13_hv_nmos[ad]
let pmos_as_um2 = 1e12*@n.xmp.nsg13_hv_pmos[as]
let pmos_pd_um = 1e6*@n.xmp.nsg13_hv_pmos[pd]
print nmos_as_um2 nmos_ad_um2 pmos_as_um2 pmos_pd_um
.endc
.end
