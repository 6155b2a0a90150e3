* Amplitude control loop

.subckt agc outip outin outqp outqn vcmp vcmn vcm en vctl ibias vdd vss
* bias reference, 10 uA
XMNREF ibias ibias vss vss sg13_hv_nmos w=4u l=2u

* rectifier: soft maximum of the four phases, 5 uA tail
XMR1 vdd outip rs vss sg13_hv_nmos w=40u l=2.5u
XMR2 vdd outin rs vss sg13_hv_nmos w=40u l=2.5u
XMR3 vdd outqp rs vss sg13_hv_nmos w=40u l=2.5u
XMR4 vdd outqn rs vss sg13_hv_nmos w=40u l=2.5u
XMRT rs ibias vss vss sg13_hv_nmos w=2u l=2u

* replica of the rectifier at the target amplitude
XMP1 vdd vcmp rp vss sg13_hv_nmos w=40u l=2.5u
XMP2 vdd vcmp rp vss sg13_hv_nmos w=40u l=2.5u
XMP3 vdd vcmn rp vss sg13_hv_nmos w=40u l=2.5u
XMP4 vdd vcmn rp vss sg13_hv_nmos w=40u l=2.5u
XMPT rp ibias vss vss sg13_hv_nmos w=2u l=2u

* envelope filter, 160 kOhm and 3 pF
XRF rs rf vss rppd w=0.5u l=300u b=0
XCF rf vss cap_cmim w=45u l=45u

* 0.6 uA error OTA tail from a mirror
XMNO po ibias vss vss sg13_hv_nmos w=0.5u l=4u
XMPO po po vdd vdd sg13_hv_pmos w=1u l=4u
XMPOT ot po vdd vdd sg13_hv_pmos w=1u l=4u

* error OTA: vctl falls when the envelope rises above the replica
XME1 od rp ot ot sg13_hv_pmos w=5u l=125u
XME2 vctl rf ot ot sg13_hv_pmos w=5u l=125u
XMEL1 od od vss vss sg13_hv_nmos w=2u l=4u
XMEL2 vctl od vss vss sg13_hv_nmos w=2u l=4u

* loop filter: 250 kOhm zero resistor and 8 pF, zero at 80 kHz
XRZ vctl cz vss rppd w=0.5u l=480u b=0
XCL cz vss cap_cmim w=73u l=73u

* enable inverter
XMIP enb en vdd vdd sg13_hv_pmos w=1u l=0.4u
XMIN enb en vss vss sg13_hv_nmos w=1u l=0.45u

* start-up preset: divider on only while en is low, about 0.27 vdd
XMSP pt en vdd vdd sg13_hv_pmos w=2u l=0.4u
XRP1 pt pm vss rppd w=0.5u l=400u b=0
XRP2 pm vss vss rppd w=0.5u l=148u b=0
XMSN vctl enb pm vss sg13_hv_nmos w=2u l=0.45u
.ends agc
