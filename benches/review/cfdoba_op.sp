CG-CFDOBA operating point bench
.include circuits/cgcf.spice
.include circuits/buffer.spice
.include circuits/cfdoba.spice

* supplies and bench bias
Vdd vdd 0 {vdd}
Vcm vcm 0 1.35
Iibias 0 ibias 10u
Iiset 0 iset 16.5u

* group tails at code 31, so that every pair group carries current
Vddt vddt 0 {vdd}
It50 vddt t50 12.5u
It1 vddt t1 0.25u
It2 vddt t2 0.5u
It4 vddt t4 1u
It8 vddt t8 2u
It16 vddt t16 4u

* p through 30 kOhm from vcm, z loaded by C1 and held at vcm through an inductor
Rs vcm p 30k
XDUT p z wp wn vcm t50 t1 t2 t4 t8 t16 iset ibias vdd 0 cfdoba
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
let cf_mnbp = abs(@n.xdut.xcf.xmnbp.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmnbp.nsg13_hv_nmos[vdss])
echo "cf_mnbp = $&cf_mnbp"
let cf_mpbp = abs(@n.xdut.xcf.xmpbp.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpbp.nsg13_hv_pmos[vdss])
echo "cf_mpbp = $&cf_mpbp"
let cf_mncn = abs(@n.xdut.xcf.xmncn.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmncn.nsg13_hv_nmos[vdss])
echo "cf_mncn = $&cf_mncn"
let cf_mpcn = abs(@n.xdut.xcf.xmpcn.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpcn.nsg13_hv_pmos[vdss])
echo "cf_mpcn = $&cf_mpcn"
let cf_mnset = abs(@n.xdut.xcf.xmnset.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmnset.nsg13_hv_nmos[vdss])
echo "cf_mnset = $&cf_mnset"
let cf_mnsetc = abs(@n.xdut.xcf.xmnsetc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmnsetc.nsg13_hv_nmos[vdss])
echo "cf_mnsetc = $&cf_mnsetc"
let cf_mnsc = abs(@n.xdut.xcf.xmnsc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmnsc.nsg13_hv_nmos[vdss])
echo "cf_mnsc = $&cf_mnsc"
let cf_mnscc = abs(@n.xdut.xcf.xmnscc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmnscc.nsg13_hv_nmos[vdss])
echo "cf_mnscc = $&cf_mnscc"
let cf_mnss = abs(@n.xdut.xcf.xmnss.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmnss.nsg13_hv_nmos[vdss])
echo "cf_mnss = $&cf_mnss"
let cf_mnssc = abs(@n.xdut.xcf.xmnssc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmnssc.nsg13_hv_nmos[vdss])
echo "cf_mnssc = $&cf_mnssc"
let cf_mnsv = abs(@n.xdut.xcf.xmnsv.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmnsv.nsg13_hv_nmos[vdss])
echo "cf_mnsv = $&cf_mnsv"
let cf_mnsvc = abs(@n.xdut.xcf.xmnsvc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmnsvc.nsg13_hv_nmos[vdss])
echo "cf_mnsvc = $&cf_mnsvc"
let cf_mpsd = abs(@n.xdut.xcf.xmpsd.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpsd.nsg13_hv_pmos[vdss])
echo "cf_mpsd = $&cf_mpsd"
let cf_mpsr = abs(@n.xdut.xcf.xmpsr.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpsr.nsg13_hv_pmos[vdss])
echo "cf_mpsr = $&cf_mpsr"
let cf_mps = abs(@n.xdut.xcf.xmps.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmps.nsg13_hv_pmos[vdss])
echo "cf_mps = $&cf_mps"
let cf_mss = abs(@n.xdut.xcf.xmss.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmss.nsg13_hv_pmos[vdss])
echo "cf_mss = $&cf_mss"
let cf_msv = abs(@n.xdut.xcf.xmsv.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmsv.nsg13_hv_pmos[vdss])
echo "cf_msv = $&cf_msv"
let cf_mj1 = abs(@n.xdut.xcf.xmj1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmj1.nsg13_hv_pmos[vdss])
echo "cf_mj1 = $&cf_mj1"
let cf_mj2 = abs(@n.xdut.xcf.xmj2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmj2.nsg13_hv_pmos[vdss])
echo "cf_mj2 = $&cf_mj2"
let cf_mn1 = abs(@n.xdut.xcf.xmn1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmn1.nsg13_hv_nmos[vdss])
echo "cf_mn1 = $&cf_mn1"
let cf_mn1s = abs(@n.xdut.xcf.xmn1s.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmn1s.nsg13_hv_nmos[vdss])
echo "cf_mn1s = $&cf_mn1s"
let cf_mp1 = abs(@n.xdut.xcf.xmp1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp1.nsg13_hv_pmos[vdss])
echo "cf_mp1 = $&cf_mp1"
let cf_mp1s = abs(@n.xdut.xcf.xmp1s.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp1s.nsg13_hv_pmos[vdss])
echo "cf_mp1s = $&cf_mp1s"
let cf_mn2 = abs(@n.xdut.xcf.xmn2.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmn2.nsg13_hv_nmos[vdss])
echo "cf_mn2 = $&cf_mn2"
let cf_mp2 = abs(@n.xdut.xcf.xmp2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp2.nsg13_hv_pmos[vdss])
echo "cf_mp2 = $&cf_mp2"
let cf_mnpd = abs(@n.xdut.xcf.xmnpd.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmnpd.nsg13_hv_nmos[vdss])
echo "cf_mnpd = $&cf_mnpd"
let cf_mnpdc = abs(@n.xdut.xcf.xmnpdc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmnpdc.nsg13_hv_nmos[vdss])
echo "cf_mnpdc = $&cf_mnpdc"
let cf_mnpo = abs(@n.xdut.xcf.xmnpo.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmnpo.nsg13_hv_nmos[vdss])
echo "cf_mnpo = $&cf_mnpo"
let cf_mnpoc = abs(@n.xdut.xcf.xmnpoc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmnpoc.nsg13_hv_nmos[vdss])
echo "cf_mnpoc = $&cf_mnpoc"
let cf_md1 = abs(@n.xdut.xcf.xmd1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmd1.nsg13_hv_pmos[vdss])
echo "cf_md1 = $&cf_md1"
let cf_md2 = abs(@n.xdut.xcf.xmd2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmd2.nsg13_hv_pmos[vdss])
echo "cf_md2 = $&cf_md2"
let cf_mp3o = abs(@n.xdut.xcf.xmp3o.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp3o.nsg13_hv_pmos[vdss])
echo "cf_mp3o = $&cf_mp3o"
let cf_mp4o = abs(@n.xdut.xcf.xmp4o.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp4o.nsg13_hv_pmos[vdss])
echo "cf_mp4o = $&cf_mp4o"
let cf_mp30 = abs(@n.xdut.xcf.xmp30.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp30.nsg13_hv_pmos[vdss])
echo "cf_mp30 = $&cf_mp30"
let cf_mp40 = abs(@n.xdut.xcf.xmp40.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp40.nsg13_hv_pmos[vdss])
echo "cf_mp40 = $&cf_mp40"
let cf_mp31 = abs(@n.xdut.xcf.xmp31.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp31.nsg13_hv_pmos[vdss])
echo "cf_mp31 = $&cf_mp31"
let cf_mp41 = abs(@n.xdut.xcf.xmp41.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp41.nsg13_hv_pmos[vdss])
echo "cf_mp41 = $&cf_mp41"
let cf_mp32 = abs(@n.xdut.xcf.xmp32.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp32.nsg13_hv_pmos[vdss])
echo "cf_mp32 = $&cf_mp32"
let cf_mp42 = abs(@n.xdut.xcf.xmp42.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp42.nsg13_hv_pmos[vdss])
echo "cf_mp42 = $&cf_mp42"
let cf_mp33 = abs(@n.xdut.xcf.xmp33.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp33.nsg13_hv_pmos[vdss])
echo "cf_mp33 = $&cf_mp33"
let cf_mp43 = abs(@n.xdut.xcf.xmp43.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp43.nsg13_hv_pmos[vdss])
echo "cf_mp43 = $&cf_mp43"
let cf_mp34 = abs(@n.xdut.xcf.xmp34.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp34.nsg13_hv_pmos[vdss])
echo "cf_mp34 = $&cf_mp34"
let cf_mp44 = abs(@n.xdut.xcf.xmp44.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp44.nsg13_hv_pmos[vdss])
echo "cf_mp44 = $&cf_mp44"
let cf_mpc4 = abs(@n.xdut.xcf.xmpc4.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpc4.nsg13_hv_pmos[vdss])
echo "cf_mpc4 = $&cf_mpc4"
let cf_mp3c = abs(@n.xdut.xcf.xmp3c.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmp3c.nsg13_hv_pmos[vdss])
echo "cf_mp3c = $&cf_mp3c"
let cf_mn3dc = abs(@n.xdut.xcf.xmn3dc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmn3dc.nsg13_hv_nmos[vdss])
echo "cf_mn3dc = $&cf_mn3dc"
let cf_mn3d = abs(@n.xdut.xcf.xmn3d.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmn3d.nsg13_hv_nmos[vdss])
echo "cf_mn3d = $&cf_mn3d"
let cf_mn3o = abs(@n.xdut.xcf.xmn3o.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmn3o.nsg13_hv_nmos[vdss])
echo "cf_mn3o = $&cf_mn3o"
let cf_mn3oc = abs(@n.xdut.xcf.xmn3oc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmn3oc.nsg13_hv_nmos[vdss])
echo "cf_mn3oc = $&cf_mn3oc"
let cf_mpw = abs(@n.xdut.xcf.xmpw.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpw.nsg13_hv_pmos[vdss])
echo "cf_mpw = $&cf_mpw"
let cf_mnw = abs(@n.xdut.xcf.xmnw.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmnw.nsg13_hv_nmos[vdss])
echo "cf_mnw = $&cf_mnw"
let cf_mpo = abs(@n.xdut.xcf.xmpo.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpo.nsg13_hv_pmos[vdss])
echo "cf_mpo = $&cf_mpo"
let cf_mno = abs(@n.xdut.xcf.xmno.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmno.nsg13_hv_nmos[vdss])
echo "cf_mno = $&cf_mno"
let cf_mpub = abs(@n.xdut.xcf.xmpub.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpub.nsg13_hv_pmos[vdss])
echo "cf_mpub = $&cf_mpub"
let cf_mpup = abs(@n.xdut.xcf.xmpup.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpup.nsg13_hv_pmos[vdss])
echo "cf_mpup = $&cf_mpup"
let cf_mpus = abs(@n.xdut.xcf.xmpus.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpus.nsg13_hv_pmos[vdss])
echo "cf_mpus = $&cf_mpus"
let cf_mpug = abs(@n.xdut.xcf.xmpug.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpug.nsg13_hv_pmos[vdss])
echo "cf_mpug = $&cf_mpug"
let cf_mpuc = abs(@n.xdut.xcf.xmpuc.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpuc.nsg13_hv_pmos[vdss])
echo "cf_mpuc = $&cf_mpuc"
let cf_mpua = abs(@n.xdut.xcf.xmpua.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcf.xmpua.nsg13_hv_pmos[vdss])
echo "cf_mpua = $&cf_mpua"
let cf_mndb = abs(@n.xdut.xcf.xmndb.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmndb.nsg13_hv_nmos[vdss])
echo "cf_mndb = $&cf_mndb"
let cf_mndn = abs(@n.xdut.xcf.xmndn.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmndn.nsg13_hv_nmos[vdss])
echo "cf_mndn = $&cf_mndn"
let cf_mndp = abs(@n.xdut.xcf.xmndp.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmndp.nsg13_hv_nmos[vdss])
echo "cf_mndp = $&cf_mndp"
let cf_mndz = abs(@n.xdut.xcf.xmndz.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcf.xmndz.nsg13_hv_nmos[vdss])
echo "cf_mndz = $&cf_mndz"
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
