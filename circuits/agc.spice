* Amplitude control loop

.subckt agc outip outin outqp outqn vcmp vcmn vcm en vctl ibias vdd vss
* bias reference, 10 uA
XMNREF ibias ibias vss vss sg13_hv_nmos w=4u l=2u   ; 10 uA reference diode

* rectifier: soft maximum of the four phases, 5 uA tail
XMR1 vdd outip rs vss sg13_hv_nmos w=40u l=2.5u     ; 100 um2 for follower matching
XMR2 vdd outin rs vss sg13_hv_nmos w=40u l=2.5u     ; matched to XMR1
XMR3 vdd outqp rs vss sg13_hv_nmos w=40u l=2.5u     ; matched to XMR1
XMR4 vdd outqn rs vss sg13_hv_nmos w=40u l=2.5u     ; matched to XMR1
XMRT rs ibias vss vss sg13_hv_nmos w=2u l=2u        ; 5 uA tail, half of XMNREF

* replica of the rectifier at the target amplitude
XMP1 vdd vcmp rp vss sg13_hv_nmos w=40u l=2.5u      ; replica of XMR1
XMP2 vdd vcmp rp vss sg13_hv_nmos w=40u l=2.5u      ; replica of XMR1
XMP3 vdd vcmn rp vss sg13_hv_nmos w=40u l=2.5u      ; replica of XMR1
XMP4 vdd vcmn rp vss sg13_hv_nmos w=40u l=2.5u      ; replica of XMR1
XMPT rp ibias vss vss sg13_hv_nmos w=2u l=2u        ; 5 uA, equal to XMRT

* envelope filter, 160 kOhm and 3 pF
XRF rs rf vss rppd w=0.5u l=300u b=0                ; 160 kOhm, 330 kHz pole with XCF
XCF rf vss cap_cmim w=45u l=45u                     ; 3 pF

* 0.6 uA error OTA tail from a mirror
XMNO po ibias vss vss sg13_hv_nmos w=0.5u l=4u      ; 1:16 of XMNREF, 0.6 uA so cz slews fast enough
XMPO po po vdd vdd sg13_hv_pmos w=1u l=4u           ; long for mirror matching
XMPOT ot po vdd vdd sg13_hv_pmos w=1u l=4u          ; 1:1 tail copy

* error OTA: vctl falls when the envelope rises above the replica
XME1 od rp ot ot sg13_hv_pmos w=5u l=125u           ; long pair, 0.85 uS and wide linear range
XME2 vctl rf ot ot sg13_hv_pmos w=5u l=125u         ; matched to XME1
XMEL1 od od vss vss sg13_hv_nmos w=2u l=4u          ; long mirror load for gain
XMEL2 vctl od vss vss sg13_hv_nmos w=2u l=4u        ; matched to XMEL1

* loop filter: 250 kOhm zero resistor and 8 pF, zero at 80 kHz
XRZ vctl cz vss rppd w=0.5u l=480u b=0              ; 250 kOhm zero resistor
XCL cz vss cap_cmim w=73u l=73u                     ; 8 pF, integrator with the OTA gm

* enable inverter
XMIP enb en vdd vdd sg13_hv_pmos w=1u l=0.4u        ; minimum-length logic
XMIN enb en vss vss sg13_hv_nmos w=1u l=0.45u       ; minimum-length logic

* start-up preset: divider on only while en is low, about 0.27 vdd
XMSP pt en vdd vdd sg13_hv_pmos w=2u l=0.4u         ; short switch, small beside the divider
XRP1 pt pm vss rppd w=0.5u l=400u b=0               ; upper leg, 12 uA only in reset
XRP2 pm vss vss rppd w=0.5u l=148u b=0              ; 148u of 548u sets 0.27 vdd
XMSN vctl enb pm vss sg13_hv_nmos w=2u l=0.45u      ; short switch onto vctl
.ends agc
