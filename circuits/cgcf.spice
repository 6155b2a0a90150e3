* Controlled-gain current follower

.subckt cgcf p z vcm t50 t1 t2 t4 t8 t16 iset nb vdd vss

* nb references
XMNBP pb nb vss vss sg13_hv_nmos w=2u l=2u            ; 5 uA from the 4u/2u nb diode
XMPBP pb pb vdd vdd sg13_hv_pmos w=4u l=1u            ; PMOS reference of the follower source
XMNCN vcn vcn vss vss sg13_hv_nmos w=1u l=12u         ; weak diode, vcn near 1.45 V for the wide-swing cascodes
XMPCN vcn pb vdd vdd sg13_hv_pmos w=2u l=1u           ; 2.5 uA into the vcn diode

* iset mirror, wide-swing cascoded, diode taken at the cascode drain
XMNSET ns iset vss vss sg13_hv_nmos w=16u l=8u        ; 128 um2 for matching, strong inversion
XMNSETC iset vcn ns vss sg13_hv_nmos w=16u l=1u       ; cascode, copies see the same Vds
XMNSC nsc iset vss vss sg13_hv_nmos w=18.6u l=8u      ; 1.16 iset, B = 1 at code 16 and ib = iset
XMNSCC ps vcn nsc vss sg13_hv_nmos w=18.6u l=1u       ; copy cascode
XMNSS nss iset vss vss sg13_hv_nmos w=2u l=8u         ; iset/8 out of the shift diode
XMNSSC g vcn nss vss sg13_hv_nmos w=2u l=1u           ; copy cascode
XMNSV nsv iset vss vss sg13_hv_nmos w=2u l=8u         ; iset/8 out of the vcp diode
XMNSVC vcp vcn nsv vss sg13_hv_nmos w=2u l=1u         ; copy cascode

* s source, 1.16 iset; the replica's drain x sits at s, so both see one Vsd
XMPSD x ps vdd vdd sg13_hv_pmos w=30u l=4u            ; 120 um2, Vdsat under 0.25 V
XMPSR ps g x x sg13_hv_pmos w=20u l=1u                ; ten shift diodes, x follows s
XMPS s ps vdd vdd sg13_hv_pmos w=30u l=4u             ; s source, matched to XMPSD
XMSS s g g s sg13_hv_pmos w=2u l=1u                   ; shift diode, g one Vsg below s
XMSV s vcp vcp s sg13_hv_pmos w=0.6u l=3u             ; dense diode, d3 and d4 sit about 0.4 V below s

* J sources take the push-pull current above iset/2 from each diode
* The loop through g holds D1 + D2 at the s source less the two shift
* currents, about 0.95 iset; s is its integrating node.
XMJ1 d1 g vdd vdd sg13_hv_pmos w=10u l=2u ng=2        ; 20 um2, sets the offset share of J
XMJ2 d2 g vdd vdd sg13_hv_pmos w=10u l=2u ng=2        ; matched to XMJ1
XCS s vdd cap_cmim w=20u l=20u                        ; 0.6 pF, dominant pole of the s loop

* translinear followers from vcm, 5 uA each
XMN1 vdd vcm a vss sg13_hv_nmos w=20u l=0.45u         ; wide, low Vgs matches the PMOS push-pull device
XMN1S a nb vss vss sg13_hv_nmos w=2u l=2u             ; 5 uA sink
XMP1 vss vcm b b sg13_hv_pmos w=0.9u l=0.4u           ; narrow, its Vsg matches the body-affected NMOS
XMP1S b pb vdd vdd sg13_hv_pmos w=4u l=1u             ; 5 uA source

* push-pull at p
XMN2 d1 b p vss sg13_hv_nmos w=40u l=0.45u ng=4       ; least l for speed
XMP2 dp a p p sg13_hv_pmos w=60u l=0.4u ng=4          ; well on p removes its body effect
XMNPD dpc dp vss vss sg13_hv_nmos w=5u l=1u ng=2      ; cascoded diode, strong inversion for B matching
XMNPDC dp vcn dpc vss sg13_hv_nmos w=12u l=0.8u ng=2  ; cascode equalises Vds with the copy
XMNPO dpo dp vss vss sg13_hv_nmos w=5u l=1u ng=2      ; 1:1 copy into D2
XMNPOC d2 vcn dpo vss sg13_hv_nmos w=12u l=0.8u ng=2  ; copy cascode

* gain-cell diodes, 66 pair units each
XMD1 d1 d1 s s sg13_hv_pmos w=9.9u l=0.4u ng=66       ; about iset/2, fingers equal to the pair's
XMD2 d2 d2 s s sg13_hv_pmos w=9.9u l=0.4u ng=66       ; matched to XMD1

* output pair, one group of 0.15 um units for each DAC group
XMP3O d3 d1 t50 t50 sg13_hv_pmos w=7.5u l=0.4u ng=50  ; offset group, 50 units
XMP4O d4 d2 t50 t50 sg13_hv_pmos w=7.5u l=0.4u ng=50  ; fourth half
XMP30 d3 d1 t1 t1 sg13_hv_pmos w=0.15u l=0.4u ng=1    ; bit 0, one unit
XMP40 d4 d2 t1 t1 sg13_hv_pmos w=0.15u l=0.4u ng=1        ; matched to XMP30
XMP31 d3 d1 t2 t2 sg13_hv_pmos w=0.3u l=0.4u ng=2     ; bit 1
XMP41 d4 d2 t2 t2 sg13_hv_pmos w=0.3u l=0.4u ng=2         ; matched to XMP31
XMP32 d3 d1 t4 t4 sg13_hv_pmos w=0.6u l=0.4u ng=4     ; bit 2
XMP42 d4 d2 t4 t4 sg13_hv_pmos w=0.6u l=0.4u ng=4         ; matched to XMP32
XMP33 d3 d1 t8 t8 sg13_hv_pmos w=1.2u l=0.4u ng=8     ; bit 3
XMP43 d4 d2 t8 t8 sg13_hv_pmos w=1.2u l=0.4u ng=8         ; matched to XMP33
XMP34 d3 d1 t16 t16 sg13_hv_pmos w=2.4u l=0.4u ng=16  ; bit 4
XMP44 d4 d2 t16 t16 sg13_hv_pmos w=2.4u l=0.4u ng=16      ; matched to XMP34

* z output: sources I4, sinks a cascoded copy of I3
XMPC4 z vcp d4 vdd sg13_hv_pmos w=10u l=0.4u ng=2      ; cascode holds Rz above 6 MOhm
XMP3C n3 vcp d3 vdd sg13_hv_pmos w=10u l=0.4u ng=2     ; same drain voltage on the other half
XMN3DC n3 vcn n3s vss sg13_hv_nmos w=4u l=1u          ; wide-swing cascoded diode
XMN3D n3s n3 vss vss sg13_hv_nmos w=1u l=1.5u         ; strong inversion, its ratio error goes into B
XMN3O z3s n3 vss vss sg13_hv_nmos w=1u l=1.5u         ; matched to XMN3D
XMN3OC z vcn z3s vss sg13_hv_nmos w=4u l=1u         ; output cascode, matched to XMN3DC

* nb detector: while nb is absent the weak pull-up wins and every bias node goes to its off rail
XMPW off vss vdd vdd sg13_hv_pmos w=0.5u l=40u        ; weak pull-up, under 1 uA
XMNW off nb vss vss sg13_hv_nmos w=1u l=2u            ; 2.5 uA sink overrides XMPW
XMPO on off vdd vdd sg13_hv_pmos w=1u l=0.4u          ; minimum-length inverter
XMNO on off vss vss sg13_hv_nmos w=1u l=0.45u         ; minimum-length inverter
XMPUB pb on vdd vdd sg13_hv_pmos w=1u l=0.4u          ; follower source and vcn feed off
XMPUP ps on vdd vdd sg13_hv_pmos w=1u l=0.4u          ; s source off
XMPUS s on vdd vdd sg13_hv_pmos w=1u l=0.4u           ; s and the diodes' sources to vdd
XMPUG g on vdd vdd sg13_hv_pmos w=1u l=0.4u           ; J sources off
XMPUC vcp on vdd vdd sg13_hv_pmos w=1u l=0.4u         ; output cascodes off
XMPUA a on vdd vdd sg13_hv_pmos w=1u l=0.4u           ; PMOS push-pull device off
XMNDB b off vss vss sg13_hv_nmos w=1u l=0.45u         ; NMOS push-pull device off
XMNDN vcn off vss vss sg13_hv_nmos w=1u l=0.45u       ; NMOS cascodes off
XMNDP dp off vss vss sg13_hv_nmos w=1u l=0.45u        ; push-pull copy off
XMNDZ n3 off vss vss sg13_hv_nmos w=1u l=0.45u        ; output mirror off

.ends cgcf
