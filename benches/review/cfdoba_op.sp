CG-CFDOBA operating point bench
.include circuits/cgcf.spice
.include circuits/buffer.spice
.include circuits/cfdoba.spice

* supplies and bench bias
Vdd vdd 0 {vdd}
Vcm vcm 0 1.35
Iibias 0 ibias 10u
Iib 0 ib 16.5u
Iiset 0 iset 16.5u

* p through 30 kOhm from vcm, z loaded by C1 and held at vcm through an inductor
Rs vcm p 30k
XDUT p z wp wn vcm ib iset ibias vdd 0 cfdoba
XC1 z 0 cap_cmim w=40.82u l=40.82u
Vhold z zh 0
Lhold zh vcm 1e3

* product loads on wp, wn
Cp wp 0 2p
Cn wn 0 2p
Rwp wp mid 20k
Rwn wn mid 20k
R2 wn vcm 30k

.options method=gear reltol=1e-4
.control
tran 10n 2u
let vz_mv = (v(z)-1.35)*1e3
let vp_mv = (v(p)-1.35)*1e3
let iz_off_na = i(vhold)[length(vz_mv)-1]*1e9
let idd_ua = -i(vdd)[length(vz_mv)-1]*1e6
print idd_ua vp_mv[length(vp_mv)-1] iz_off_na
* print the saturation margin of every device, |Vds| - |Vdsat| in volts
let cf_mnpb = abs(@n.xdut.xcf.xmnpb.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmnpb.nsg13_hv_nmos[vdss])
echo "cf_mnpb = $&cf_mnpb"
let cf_mppb = abs(@n.xdut.xcf.xmppb.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmppb.nsg13_hv_pmos[vdss])
echo "cf_mppb = $&cf_mppb"
let cf_mpcn = abs(@n.xdut.xcf.xmpcn.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpcn.nsg13_hv_pmos[vdss])
echo "cf_mpcn = $&cf_mpcn"
let cf_mncn = abs(@n.xdut.xcf.xmncn.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmncn.nsg13_hv_nmos[vdss])
echo "cf_mncn = $&cf_mncn"
let cf_mncp = abs(@n.xdut.xcf.xmncp.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmncp.nsg13_hv_nmos[vdss])
echo "cf_mncp = $&cf_mncp"
let cf_mpcp = abs(@n.xdut.xcf.xmpcp.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpcp.nsg13_hv_pmos[vdss])
echo "cf_mpcp = $&cf_mpcp"
let cf_mn1 = abs(@n.xdut.xcf.xmn1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmn1.nsg13_hv_nmos[vdss])
echo "cf_mn1 = $&cf_mn1"
let cf_mn1s = abs(@n.xdut.xcf.xmn1s.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmn1s.nsg13_hv_nmos[vdss])
echo "cf_mn1s = $&cf_mn1s"
let cf_mp1 = abs(@n.xdut.xcf.xmp1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp1.nsg13_hv_pmos[vdss])
echo "cf_mp1 = $&cf_mp1"
let cf_mp1s = abs(@n.xdut.xcf.xmp1s.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp1s.nsg13_hv_pmos[vdss])
echo "cf_mp1s = $&cf_mp1s"
let cf_mn2a = abs(@n.xdut.xcf.xmn2a.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmn2a.nsg13_hv_nmos[vdss])
echo "cf_mn2a = $&cf_mn2a"
let cf_mn2b = abs(@n.xdut.xcf.xmn2b.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmn2b.nsg13_hv_nmos[vdss])
echo "cf_mn2b = $&cf_mn2b"
let cf_mn2c = abs(@n.xdut.xcf.xmn2c.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmn2c.nsg13_hv_nmos[vdss])
echo "cf_mn2c = $&cf_mn2c"
let cf_mp2a = abs(@n.xdut.xcf.xmp2a.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp2a.nsg13_hv_pmos[vdss])
echo "cf_mp2a = $&cf_mp2a"
let cf_mp2b = abs(@n.xdut.xcf.xmp2b.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp2b.nsg13_hv_pmos[vdss])
echo "cf_mp2b = $&cf_mp2b"
let cf_mp2c = abs(@n.xdut.xcf.xmp2c.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp2c.nsg13_hv_pmos[vdss])
echo "cf_mp2c = $&cf_mp2c"
let cf_mpdn1 = abs(@n.xdut.xcf.xmpdn1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpdn1.nsg13_hv_pmos[vdss])
echo "cf_mpdn1 = $&cf_mpdn1"
let cf_mpe2 = abs(@n.xdut.xcf.xmpe2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpe2.nsg13_hv_pmos[vdss])
echo "cf_mpe2 = $&cf_mpe2"
let cf_mndp = abs(@n.xdut.xcf.xmndp.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmndp.nsg13_hv_nmos[vdss])
echo "cf_mndp = $&cf_mndp"
let cf_mne2 = abs(@n.xdut.xcf.xmne2.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmne2.nsg13_hv_nmos[vdss])
echo "cf_mne2 = $&cf_mne2"
let cf_mpdn2 = abs(@n.xdut.xcf.xmpdn2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpdn2.nsg13_hv_pmos[vdss])
echo "cf_mpdn2 = $&cf_mpdn2"
let cf_mpdn2m = abs(@n.xdut.xcf.xmpdn2m.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpdn2m.nsg13_hv_pmos[vdss])
echo "cf_mpdn2m = $&cf_mpdn2m"
let cf_mndn3 = abs(@n.xdut.xcf.xmndn3.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmndn3.nsg13_hv_nmos[vdss])
echo "cf_mndn3 = $&cf_mndn3"
let cf_mne1 = abs(@n.xdut.xcf.xmne1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmne1.nsg13_hv_nmos[vdss])
echo "cf_mne1 = $&cf_mne1"
let cf_mnset = abs(@n.xdut.xcf.xmnset.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmnset.nsg13_hv_nmos[vdss])
echo "cf_mnset = $&cf_mnset"
let cf_mnsetm = abs(@n.xdut.xcf.xmnsetm.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmnsetm.nsg13_hv_nmos[vdss])
echo "cf_mnsetm = $&cf_mnsetm"
let cf_mpset = abs(@n.xdut.xcf.xmpset.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpset.nsg13_hv_pmos[vdss])
echo "cf_mpset = $&cf_mpset"
let cf_mps1 = abs(@n.xdut.xcf.xmps1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmps1.nsg13_hv_pmos[vdss])
echo "cf_mps1 = $&cf_mps1"
let cf_mps2 = abs(@n.xdut.xcf.xmps2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmps2.nsg13_hv_pmos[vdss])
echo "cf_mps2 = $&cf_mps2"
let cf_md1 = abs(@n.xdut.xcf.xmd1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmd1.nsg13_hv_pmos[vdss])
echo "cf_md1 = $&cf_md1"
let cf_md2 = abs(@n.xdut.xcf.xmd2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmd2.nsg13_hv_pmos[vdss])
echo "cf_md2 = $&cf_md2"
let cf_mnib = abs(@n.xdut.xcf.xmnib.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmnib.nsg13_hv_nmos[vdss])
echo "cf_mnib = $&cf_mnib"
let cf_mnibm = abs(@n.xdut.xcf.xmnibm.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmnibm.nsg13_hv_nmos[vdss])
echo "cf_mnibm = $&cf_mnibm"
let cf_mpib = abs(@n.xdut.xcf.xmpib.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpib.nsg13_hv_pmos[vdss])
echo "cf_mpib = $&cf_mpib"
let cf_mpt = abs(@n.xdut.xcf.xmpt.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpt.nsg13_hv_pmos[vdss])
echo "cf_mpt = $&cf_mpt"
let cf_mp3 = abs(@n.xdut.xcf.xmp3.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp3.nsg13_hv_pmos[vdss])
echo "cf_mp3 = $&cf_mp3"
let cf_mp4 = abs(@n.xdut.xcf.xmp4.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp4.nsg13_hv_pmos[vdss])
echo "cf_mp4 = $&cf_mp4"
let cf_mn3 = abs(@n.xdut.xcf.xmn3.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmn3.nsg13_hv_nmos[vdss])
echo "cf_mn3 = $&cf_mn3"
let cf_mn4 = abs(@n.xdut.xcf.xmn4.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmn4.nsg13_hv_nmos[vdss])
echo "cf_mn4 = $&cf_mn4"
let cf_mnz = abs(@n.xdut.xcf.xmnz.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmnz.nsg13_hv_nmos[vdss])
echo "cf_mnz = $&cf_mnz"
let cf_mnzc = abs(@n.xdut.xcf.xmnzc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmnzc.nsg13_hv_nmos[vdss])
echo "cf_mnzc = $&cf_mnzc"
let cf_mn4m = abs(@n.xdut.xcf.xmn4m.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmn4m.nsg13_hv_nmos[vdss])
echo "cf_mn4m = $&cf_mn4m"
let cf_mp4d = abs(@n.xdut.xcf.xmp4d.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp4d.nsg13_hv_pmos[vdss])
echo "cf_mp4d = $&cf_mp4d"
let cf_mpz = abs(@n.xdut.xcf.xmpz.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpz.nsg13_hv_pmos[vdss])
echo "cf_mpz = $&cf_mpz"
let cf_mpzc = abs(@n.xdut.xcf.xmpzc.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpzc.nsg13_hv_pmos[vdss])
echo "cf_mpzc = $&cf_mpzc"
let buf_mnb = abs(@n.xdut.xbuf.xmnb.nsg13_hv_nmos[vds]) - abs(@n.xdut.xbuf.xmnb.nsg13_hv_nmos[vdss])
echo "buf_mnb = $&buf_mnb"
let buf_mpb = abs(@n.xdut.xbuf.xmpb.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbuf.xmpb.nsg13_hv_pmos[vdss])
echo "buf_mpb = $&buf_mpb"
let buf_mpt1 = abs(@n.xdut.xbuf.xmpt1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbuf.xmpt1.nsg13_hv_pmos[vdss])
echo "buf_mpt1 = $&buf_mpt1"
let buf_mpi1a = abs(@n.xdut.xbuf.xmpi1a.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbuf.xmpi1a.nsg13_hv_pmos[vdss])
echo "buf_mpi1a = $&buf_mpi1a"
let buf_mpi1b = abs(@n.xdut.xbuf.xmpi1b.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbuf.xmpi1b.nsg13_hv_pmos[vdss])
echo "buf_mpi1b = $&buf_mpi1b"
let buf_mnm1a = abs(@n.xdut.xbuf.xmnm1a.nsg13_hv_nmos[vds]) - abs(@n.xdut.xbuf.xmnm1a.nsg13_hv_nmos[vdss])
echo "buf_mnm1a = $&buf_mnm1a"
let buf_mnm1b = abs(@n.xdut.xbuf.xmnm1b.nsg13_hv_nmos[vds]) - abs(@n.xdut.xbuf.xmnm1b.nsg13_hv_nmos[vdss])
echo "buf_mnm1b = $&buf_mnm1b"
let buf_mno1 = abs(@n.xdut.xbuf.xmno1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xbuf.xmno1.nsg13_hv_nmos[vdss])
echo "buf_mno1 = $&buf_mno1"
let buf_mpo1 = abs(@n.xdut.xbuf.xmpo1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbuf.xmpo1.nsg13_hv_pmos[vdss])
echo "buf_mpo1 = $&buf_mpo1"
let buf_mpt2 = abs(@n.xdut.xbuf.xmpt2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbuf.xmpt2.nsg13_hv_pmos[vdss])
echo "buf_mpt2 = $&buf_mpt2"
let buf_mpi2a = abs(@n.xdut.xbuf.xmpi2a.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbuf.xmpi2a.nsg13_hv_pmos[vdss])
echo "buf_mpi2a = $&buf_mpi2a"
let buf_mpi2b = abs(@n.xdut.xbuf.xmpi2b.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbuf.xmpi2b.nsg13_hv_pmos[vdss])
echo "buf_mpi2b = $&buf_mpi2b"
let buf_mnm2a = abs(@n.xdut.xbuf.xmnm2a.nsg13_hv_nmos[vds]) - abs(@n.xdut.xbuf.xmnm2a.nsg13_hv_nmos[vdss])
echo "buf_mnm2a = $&buf_mnm2a"
let buf_mnm2b = abs(@n.xdut.xbuf.xmnm2b.nsg13_hv_nmos[vds]) - abs(@n.xdut.xbuf.xmnm2b.nsg13_hv_nmos[vdss])
echo "buf_mnm2b = $&buf_mnm2b"
let buf_mno2 = abs(@n.xdut.xbuf.xmno2.nsg13_hv_nmos[vds]) - abs(@n.xdut.xbuf.xmno2.nsg13_hv_nmos[vdss])
echo "buf_mno2 = $&buf_mno2"
let buf_mpo2 = abs(@n.xdut.xbuf.xmpo2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbuf.xmpo2.nsg13_hv_pmos[vdss])
echo "buf_mpo2 = $&buf_mpo2"
.endc
.end
