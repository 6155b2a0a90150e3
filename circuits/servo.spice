* Output offset servo

.subckt servo ina inb out vcm nb vdd vss

* bias, 1.25 uA into the PMOS reference
XMNB pb nb vss vss sg13_hv_nmos w=1u l=4u           ; 1:8 of the 4u/2u nb diode
XMPB pb pb vdd vdd sg13_hv_pmos w=2u l=4u           ; long, shared by the three tails

* integrator: 1 uS into 1 pF, current into a follows ina - inb
XMT1 t1 pb vdd vdd sg13_hv_pmos w=0.5u l=4u         ; 0.3 uA tail, low Vsg on the pair for headroom at slow
XM1 d1 ina t1 t1 sg13_hv_pmos w=2u l=20u            ; 40 um2 for offset, low gm, 0.2 V of linear range
XM2 a inb t1 t1 sg13_hv_pmos w=2u l=20u             ; matched to XM1
XML1 d1 d1 vss vss sg13_hv_nmos w=2u l=16u          ; 32 um2 mirror for low offset
XML2 a d1 vss vss sg13_hv_nmos w=2u l=16u            ; matched to XML1
XCI a vss cap_cmim w=25.8u l=25.8u                  ; 1 pF, crossover near 15 kHz

* follower pole near 150 kHz
* The pole turns the integrator's 2 MHz ripple away from the loss axis, so
* the servo adds no phase error to the integrator that it feeds.
XMT2 t2 pb vdd vdd sg13_hv_pmos w=1u l=4u           ; 0.6 uA tail
XM3 d3 a t2 t2 sg13_hv_pmos w=1u l=10u              ; low Vsg, so its tail keeps headroom at slow
XM4 g g t2 t2 sg13_hv_pmos w=1u l=10u               ; gate on its own output
XML3 d3 d3 vss vss sg13_hv_nmos w=1u l=8u           ; long mirror
XML4 g d3 vss vss sg13_hv_nmos w=1u l=8u            ; matched to XML3
XCP g vss cap_cmim w=36.5u l=36.5u                  ; 2 pF with the follower's 2 uS

* transconductor into z, about 3 uS with a range of 1.2 uA either way
XMT3 t3 pb vdd vdd sg13_hv_pmos w=2u l=4u           ; 1.25 uA tail, sets the range
XM5 d5 g t3 t3 sg13_hv_pmos w=1u l=8u               ; about 3 uS
XM6 out vcm t3 t3 sg13_hv_pmos w=1u l=8u            ; vcm sees a gate only
XML5 d5 d5 vss vss sg13_hv_nmos w=1u l=8u           ; long, high output resistance at z
XML6 out d5 vss vss sg13_hv_nmos w=1u l=8u          ; matched to XML5

* disabled state: with no bias, off rises and holds a, g and z at vss
* Without it these nodes sit on leakage alone and the operating point with
* en low does not converge.
XMPW off vss vdd vdd sg13_hv_pmos w=0.5u l=40u      ; weak pull-up, about 1 uA
XMNS off nb vss vss sg13_hv_nmos w=2u l=4u          ; 2.5 uA sink overrides XMPW while biased
XMDA a off vss vss sg13_hv_nmos w=0.5u l=1u         ; small, off in operation
XMDG g off vss vss sg13_hv_nmos w=0.5u l=1u         ; small, off in operation
XMDZ out off vss vss sg13_hv_nmos w=0.5u l=1u       ; small, light load on z
.ends servo
