* Controlled-gain current follower

.subckt cgcf p z vcm ib iset nb vdd vss

* iset and ib references
XMNSET iset iset vss vss sg13_hv_nmos w=6.6u l=2u     ; 16.5 uA diode, l=2u for mirror matching
XMNIB ib ib vss vss sg13_hv_nmos w=6.6u l=2u          ; same diode as iset, so B = ib/iset in the mirrors

* PMOS references from iset and ib
XMNSP pset iset vss vss sg13_hv_nmos w=1.65u l=2u     ; iset/4 copy, saves current
XMPSP pset pset vdd vdd sg13_hv_pmos w=2u l=1u        ; PMOS reference, Vsd headroom for followers
XMNBP pib ib vss vss sg13_hv_nmos w=1.65u l=2u        ; ib/4 copy
XMPBP pib pib vdd vdd sg13_hv_pmos w=2u l=1u          ; PMOS reference of the gain-cell tail

* cascode gate voltages
XMNCN vcn vcn vss vss sg13_hv_nmos w=1u l=4u          ; weak diode puts vcn one Vdsat above the mirror Vgs
XMPCN vcn pset vdd vdd sg13_hv_pmos w=4u l=1u         ; 8 uA into the vcn diode
XMNCP vcp nb vss vss sg13_hv_nmos w=4u l=2u           ; 10 uA from nb
XMPCP vcp vcp vdd vdd sg13_hv_pmos w=1u l=4u          ; weak diode, vcp near 1 V leaves the pair 0.6 V

* translinear followers from vcm, iset/2 each
XMN1 vdd vcm a vss sg13_hv_nmos w=30u l=0.45u         ; wide, low Vgs matches the PMOS push-pull device
XMN1S a iset vss vss sg13_hv_nmos w=3.3u l=2u         ; iset/2 sink
XMP1 vss vcm b b sg13_hv_pmos w=1.64u l=0.4u          ; narrow, its Vsg matches the body-affected NMOS push-pull device; sets p = vcm at tt
XMP1S b pset vdd vdd sg13_hv_pmos w=4u l=1u           ; iset/2 source

* push-pull at p, about 29 uA quiescent at tt
XMN2 d1 b p vss sg13_hv_nmos w=30u l=0.45u            ; least l for speed, moderate inversion for Rp
XMP2 dp a p p sg13_hv_pmos w=40u l=0.4u               ; well on p removes its body effect

* gain cell diodes on a common source
* D1 carries the NMOS push-pull current itself and D2 a cascoded copy of the
* PMOS one, so each signal half crosses two nodes on its way to z.
XRS vdd s vss rppd w=1u l=30u b=0                     ; 7.8 kOhm drops s 0.45 V at tt, the tail's headroom at slow
XMD1 d1 d1 s s sg13_hv_pmos w=20u l=0.4u              ; gain-cell diode, same density as the pair
XMD2 d2 d2 s s sg13_hv_pmos w=20u l=0.4u              ; gain-cell diode
XMNPD dpc dp vss vss sg13_hv_nmos w=10u l=0.45u       ; PMOS push-pull current into a cascoded diode
XMNPDC dp vcn dpc vss sg13_hv_nmos w=10u l=0.45u      ; cascode equalises Vds with the copy
XMNPO dpo dp vss vss sg13_hv_nmos w=10u l=0.45u       ; 1:1 copy into D2
XMNPOC d2 vcn dpo vss sg13_hv_nmos w=10u l=0.45u      ; copy cascode

* gain cell pair with its tail from ib
XMPT t pib vdd vdd sg13_hv_pmos w=30.5u l=1u          ; 3.8 ib, sized so that B = 1 at ib = iset (tt)
XMP3 d3 d1 t t sg13_hv_pmos w=20u l=0.4u              ; pair in moderate inversion, wells on the tail
XMP4 d4 d2 t t sg13_hv_pmos w=20u l=0.4u

* z output: sources I4, sinks a cascoded copy of I3
XMPC4 z vcp d4 vdd sg13_hv_pmos w=20u l=1u            ; l=1u cascode holds Rz above 6 MOhm
XMP3C n3 vcp d3 vdd sg13_hv_pmos w=20u l=1u           ; same drain voltage on the other half
XMN3DC n3 vcn n3s vss sg13_hv_nmos w=10u l=1u         ; wide-swing cascoded diode
XMN3D n3s n3 vss vss sg13_hv_nmos w=10u l=0.45u
XMN3O z3s n3 vss vss sg13_hv_nmos w=10.08u l=0.45u    ; 0.8 % wider cancels the systematic z offset at tt
XMN3OC z vcn z3s vss sg13_hv_nmos w=10.08u l=1u

.ends cgcf
