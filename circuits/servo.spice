* Output offset servo

.subckt servo ina inb out vcm nb vdd vss

* bias, 1.25 uA into the PMOS reference
XMNB pb nb vss vss sg13_hv_nmos w=1u l=4u           ; 1:8 of the 4u/2u nb diode
XMPB pb pb vdd vdd sg13_hv_pmos w=4u l=4u           ; low density, so every tail keeps headroom at slow

* integrator: 0.34 uS into 9.4 pF, current into a follows ina - inb
XMT1 t1 pb vdd vdd sg13_hv_pmos w=0.5u l=6.5u       ; 0.09 uA tail, low gm on the pair; 0.5 um wide for the contacts
XM1 d1 ina t1 t1 sg13_hv_pmos w=1u l=24u            ; 24 um2 for offset, short enough that its 2 MHz feedthrough stays small
XM2 a inb t1 t1 sg13_hv_pmos w=1u l=24u             ; matched to XM1
XML1 d1 d1 vss vss sg13_hv_nmos w=2u l=16u          ; 32 um2 mirror for low offset
XML2 a d1 vss vss sg13_hv_nmos w=2u l=16u           ; matched to XML1
XCI1 a vss cap_cmim w=30u l=30u                     ; seven 1.35 pF units, crossover near 12 kHz
XCI2 a vss cap_cmim w=30u l=30u                     ; integrator unit
XCI3 a vss cap_cmim w=30u l=30u                     ; integrator unit
XCI4 a vss cap_cmim w=30u l=30u                     ; integrator unit
XCI5 a vss cap_cmim w=30u l=30u                     ; integrator unit
XCI6 a vss cap_cmim w=30u l=30u                     ; integrator unit
XCI7 a vss cap_cmim w=30u l=30u                     ; integrator unit

* follower pole near 150 kHz
* The pole turns the integrator's 2 MHz ripple away from the loss axis, so
* the servo adds almost no phase error to the integrator that it feeds.
XMT2 t2 pb vdd vdd sg13_hv_pmos w=2u l=4u           ; 0.6 uA tail
XM3 d3 a t2 t2 sg13_hv_pmos w=1u l=10u              ; low Vsg, so its tail keeps headroom at slow
XM4 g g t2 t2 sg13_hv_pmos w=1u l=10u               ; gate on its own output
XML3 d3 d3 vss vss sg13_hv_nmos w=1u l=8u           ; long mirror
XML4 g d3 vss vss sg13_hv_nmos w=1u l=8u            ; matched to XML3
XCPA g vss cap_cmim w=18.25u l=18.25u               ; four 0.5 pF units, 2 pF with the follower's 2 uS
XCPB g vss cap_cmim w=18.25u l=18.25u               ; follower unit
XCPC g vss cap_cmim w=18.25u l=18.25u               ; follower unit
XCPD g vss cap_cmim w=18.25u l=18.25u               ; follower unit

* transconductor: 5 uA pair, each side mirrored 1:4 to out, 20 uA either way
XMT3 t3 pb vdd vdd sg13_hv_pmos w=16u l=4u          ; 5 uA tail
XM5 d5 g t3 t3 sg13_hv_pmos w=3u l=4u               ; 10 uS, steered fully within the follower's swing at slow
XM6 d6 vcm t3 t3 sg13_hv_pmos w=3u l=4u             ; vcm sees a gate only
XML5 d5 d5 vss vss sg13_hv_nmos w=2u l=4u           ; diode of the sinking mirror
XML6 y d5 vss vss sg13_hv_nmos w=8u l=4u            ; 1:4, sinks from out
XMNC out vcm y vss sg13_hv_nmos w=8u l=2u           ; cascode on vcm, high output resistance at z
XML7 d6 d6 vss vss sg13_hv_nmos w=2u l=4u           ; diode of the sourcing path
XML8 pd d6 vss vss sg13_hv_nmos w=8u l=4u           ; 1:4 into the PMOS mirror
XMP7 pd pd vdd vdd sg13_hv_pmos w=8u l=4u           ; PMOS mirror diode
XMP8 x pd vdd vdd sg13_hv_pmos w=8u l=4u            ; matched to XMP7, sources into out
XMPC out vcm x x sg13_hv_pmos w=16u l=2u            ; cascode on vcm, well on its source for headroom at slow

* disabled state and release
* While en is low off rises and holds a, g and z at vcm, where the
* transconductor is balanced. Once the bias appears XMNS pulls off down, and
* XCO delays the release until vcm has settled, at slow too.
XMPW off vss vdd vdd sg13_hv_pmos w=0.5u l=40u      ; weak pull-up, about 1 uA

* fast reset of off once the bias has gone
* XMPW alone takes about 15 us to lift the release capacitors, so an en
* pulse of a few microseconds would restart the servo from a state that is
* no longer neutral.
XMRP u vss vdd vdd sg13_hv_pmos w=0.5u l=40u        ; weak load, u high without bias
XMRN u nb vss vss sg13_hv_nmos w=1u l=1u            ; pulls u low while nb is biased
XMIP ub u vdd vdd sg13_hv_pmos w=1u l=0.4u          ; minimum-length inverter
XMIN ub u vss vss sg13_hv_nmos w=1u l=0.45u         ; minimum-length inverter
XMRU off ub vdd vdd sg13_hv_pmos w=2u l=0.4u        ; lifts off to vdd within 1 us
XMNV off vcm s vss sg13_hv_nmos w=2u l=1u           ; lets off fall only once vcm is up
XMNS s nb vss vss sg13_hv_nmos w=2u l=4u            ; 2.5 uA sink overrides XMPW while biased
XCOA off vss cap_cmim w=30u l=30u                   ; four 1.35 pF units delay the release
XCOB off vss cap_cmim w=30u l=30u                   ; release delay unit
XCOC off vss cap_cmim w=30u l=30u                   ; release delay unit
XCOD off vss cap_cmim w=30u l=30u                   ; release delay unit
XMDA a off vcm vss sg13_hv_nmos w=1u l=1u           ; small, off in operation
XMDG g off vcm vss sg13_hv_nmos w=1u l=1u           ; small, off in operation
XMDZ out off vcm vss sg13_hv_nmos w=1u l=1u         ; small, light load on z
.ends servo
