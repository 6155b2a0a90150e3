* refgen: vcm reference from vref

* core with the OTA feedback input on its own pin for loop-gain benches
.subckt refgen_core vref fb tap vcm vcmp vcmn ibias vdd vss

* bias reference
XMNREF ibias ibias vss vss sg13_hv_nmos w=4u l=2u   ; 10 uA reference diode
* OTA tail, 5 uA
XMNT tail ibias vss vss sg13_hv_nmos w=2u l=2u      ; half of XMNREF

* OTA input pair, wide so it runs in weak inversion and leaves the tail headroom.
* The source resistors lower gm for the loop bandwidth while the tail keeps the slew rate.
XMN1 da fb s1 vss sg13_hv_nmos w=10u l=1u           ; wide for weak inversion
XMN2 gp vref s2 vss sg13_hv_nmos w=10u l=1u         ; matched to XMN1
XRS1 s1 tail vss rppd w=1u l=150u b=0               ; 39 kOhm, lowers pair gm
XRS2 s2 tail vss rppd w=1u l=150u b=0               ; matched to XRS1
* PMOS mirror load, same current density as the pass device to null the systematic offset
XMP3 da da vdd vdd sg13_hv_pmos w=20u l=2u          ; 2.5 uA at the pass-device density
XMP4 gp da vdd vdd sg13_hv_pmos w=20u l=2u          ; matched to XMP3

* pass device, 10 uA into the string, wide for gm (second pole near gm/10 pF)
XMPASS vcmp gp vdd vdd sg13_hv_pmos w=40u l=1u      ; 10 uA, wide for gm

* Miller compensation with a nulling resistor (zero sits in the left half plane near 2 MHz)
XRZ gp gpz vss rppd w=1u l=60u b=0                  ; 15 kOhm nulling resistor
XCC gpz vcm cap_cmim w=45u l=45u                    ; 3 pF Miller capacitor

* Hold the pass device off while ibias is absent, so vcm falls instead of floating up.
* The weak load draws about 1 uA once ibias is on.
XMPW off vss vdd vdd sg13_hv_pmos w=0.5u l=40u      ; weak pull-up, about 1 uA
XMNS off ibias vss vss sg13_hv_nmos w=1u l=2u       ; 2.5 uA sink overrides XMPW
XMPI on off vdd vdd sg13_hv_pmos w=1u l=0.4u        ; minimum-length inverter
XMNI on off vss vss sg13_hv_nmos w=1u l=0.45u       ; minimum-length inverter
XMPU gp on vdd vdd sg13_hv_pmos w=1u l=0.4u         ; minimum-length pull-up on gp

* string of 19 equal units, vcmp at 19/16, vcm at 18/16, vcmn at 17/16 of the tap
XRU1 vcmp vcm vss rppd w=1u l=29u b=0               ; 7.5 kOhm unit, 10 uA string
XRU2 vcm vcmn vss rppd w=1u l=29u b=0               ; string unit
XRU3 vcmn tap vss rppd w=1u l=29u b=0               ; string unit
XRT1 tap t1 vss rppd w=1u l=29u b=0                 ; string unit
XRT2 t1 t2 vss rppd w=1u l=29u b=0                  ; string unit
XRT3 t2 t3 vss rppd w=1u l=29u b=0                  ; string unit
XRT4 t3 t4 vss rppd w=1u l=29u b=0                  ; string unit
XRT5 t4 t5 vss rppd w=1u l=29u b=0                  ; string unit
XRT6 t5 t6 vss rppd w=1u l=29u b=0                  ; string unit
XRT7 t6 t7 vss rppd w=1u l=29u b=0                  ; string unit
XRT8 t7 t8 vss rppd w=1u l=29u b=0                  ; string unit
XRT9 t8 t9 vss rppd w=1u l=29u b=0                  ; string unit
XRT10 t9 t10 vss rppd w=1u l=29u b=0                ; string unit
XRT11 t10 t11 vss rppd w=1u l=29u b=0               ; string unit
XRT12 t11 t12 vss rppd w=1u l=29u b=0               ; string unit
XRT13 t12 t13 vss rppd w=1u l=29u b=0               ; string unit
XRT14 t13 t14 vss rppd w=1u l=29u b=0               ; string unit
XRT15 t14 t15 vss rppd w=1u l=29u b=0               ; string unit
XRT16 t15 vss vss rppd w=1u l=29u b=0               ; string unit

* vcm decoupling, about 20 pF
* The drawn core couples about 0.15 uA of its 2 MHz signals into vcm, which
* one 10 pF unit turned into 0.59 mV at the fast corner.
XCVCM vcm vss cap_cmim w=80u l=80u                  ; 10 pF decoupling
XCVCM2 vcm vss cap_cmim w=80u l=80u                 ; second 10 pF unit, 2 MHz pickup under 0.5 mV
.ends refgen_core

.subckt refgen vref vcm vcmp vcmn ibias vdd vss
XCORE vref tap tap vcm vcmp vcmn ibias vdd vss refgen_core
.ends refgen
