* Amplitude control loop

.subckt agc outip outin outqp outqn vcmp vcmn vcm en vctl ibias vdd vss
* bias reference, 10 uA
XMNREF ibias ibias vss vss sg13_hv_nmos w=4u l=2u   ; 10 uA reference diode

* rectifier: soft maximum of the four phases, 5 uA tail
XMR1 vdd outip rs vss sg13_hv_nmos w=40u l=2.5u     ; 100 um2 for follower matching
XMR2 vdd outin rs vss sg13_hv_nmos w=40u l=2.5u     ; matched to XMR1
XMR3 vdd outqp rs vss sg13_hv_nmos w=40u l=2.5u     ; matched to XMR1
XMR4 vdd outqn rs vss sg13_hv_nmos w=40u l=2.5u     ; matched to XMR1
XMRT rs ibias vss vss sg13_hv_nmos w=6u l=6u        ; 5 uA tail, long for matching to XMPT

* replica of the rectifier at the target amplitude
XMP1 vdd vcmp rp vss sg13_hv_nmos w=40u l=2.5u      ; replica of XMR1
XMP2 vdd vcmp rp vss sg13_hv_nmos w=40u l=2.5u      ; replica of XMR1
XMP3 vdd vcmn rp vss sg13_hv_nmos w=40u l=2.5u      ; replica of XMR1
XMP4 vdd vcmn rp vss sg13_hv_nmos w=40u l=2.5u      ; replica of XMR1
XMPT rp ibias vss vss sg13_hv_nmos w=6u l=6u        ; 5 uA, equal to XMRT

* envelope filter, 160 kOhm and 3 pF
XRF rs rf vss rppd w=0.5u l=100u b=0                ; 53 kOhm, 1 MHz pole with XCF, little lag at the loop crossover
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
XCL cz vss cap_cmim w=126u l=126u                   ; 24 pF, zero near 27 kHz, a third of the least crossover

* wind-up clamp: a copy of the A2 control device compared with Ik
* Once the copy carries more than Ik, the excess lifts rf to the replica level,
* so the OTA stops integrating. Below the clamp cx sits near vss and XMCX is
* reverse biased, which leaves no leakage on rf or vctl.
XMCR cd vctl cs vss sg13_hv_nmos w=2u l=1u          ; copy of the A2 control device XMC
XRCR cs vss vss rppd w=0.5u l=38u b=0               ; copy of XRC, 19 kOhm
XMCD cd cd vdd vdd sg13_hv_pmos w=2u l=2u           ; diode of the copied current
XMCM cx cd vdd vdd sg13_hv_pmos w=2u l=2u           ; 1:1 copy into the comparison node
XMKS cx ibias vss vss sg13_hv_nmos w=1.6u l=2u     ; Ik about 4.6 uA from XMNREF, sets the clamp
XMCX cx cx rf vss sg13_hv_nmos w=2u l=1u            ; passes only the excess into rf

* boost pair, weak inversion
XMPA oa po vdd vdd sg13_hv_pmos w=0.5u l=4u         ; 0.3 uA tail, half of XMPO
XMB1 bb rp oa oa sg13_hv_pmos w=20u l=2u            ; wide for weak inversion and matching
XMB2 ba rf oa oa sg13_hv_pmos w=20u l=2u            ; matched to XMB1

* boost: sources into the loop capacitor once rf is about 6 mV below rp (0.9 of the target)
XMBL1 bb bb vss vss sg13_hv_nmos w=5u l=4u          ; 5 of the 6:5 threshold ratio
XMBL2 ba bb vss vss sg13_hv_nmos w=6u l=4u          ; 6:5 puts the trip about 6 mV below rp
XMBD ba ba vss vss sg13_hv_nmos w=2u l=4u           ; takes the excess over the threshold
XMBN bp ba vss vss sg13_hv_nmos w=2u l=4u           ; 1:1 copy of the excess
XMBP bp bp vdd vdd sg13_hv_pmos w=2u l=4u           ; diode of the copied excess
XMBS cz bp vdd vdd sg13_hv_pmos w=2u l=4u           ; 1:1 source, about 0.1 uA at zero amplitude

* attack detector: the rectifier through its own 3 MHz pole
XRA rs ra vss rppd w=0.5u l=100u b=0                ; 53 kOhm, as XRF
XCA ra vss cap_cmim w=26u l=26u                     ; 1 pF, 3 MHz with XRA, so the 8 MHz ripple stays under the trip

* attack pair: an takes the excess of the rp side over 1.1 times the ra side
XMPK okt po vdd vdd sg13_hv_pmos w=4u l=4u          ; 2.4 uA tail, four of XMPO, for speed
XMKW ok wt okt vdd sg13_hv_pmos w=4u l=0.4u         ; tail switch, on once wt has fallen

* start wait: preset held and no attack until the references have settled
* While vcm rises after the enable edge the outputs swing apart and the
* rectifier reads them as amplitude, so the error OTA and the attack would
* drain cz. The preset therefore holds vctl for about 3 us after the edge.
XMWP wt en vdd vdd sg13_hv_pmos w=1u l=0.4u         ; precharge while en is low
XMWN wt ibias vss vss sg13_hv_nmos w=0.5u l=4u      ; 1:16 of XMNREF, 0.6 uA
XCW wt vss cap_cmim w=30u l=30u                     ; 1.35 pF, wt falls 0.46 V/us after the edge
XMWIP wtb wt vdd vdd sg13_hv_pmos w=1u l=4u         ; weak pull-up, so wtb rises only once wt is near 1 V
XMWIN wtb wt vss vss sg13_hv_nmos w=4u l=0.45u      ; strong pull-down, XMSP turns off after XMSN and XMSC
XMK1 an rp ok ok sg13_hv_pmos w=20u l=2u            ; wide for weak inversion and matching
XMK2 ak ra ok ok sg13_hv_pmos w=20u l=2u            ; matched to XMK1
XMKL1 ak ak vss vss sg13_hv_nmos w=5u l=4u          ; 10 of the 11:10 threshold ratio
XMKL2 an ak vss vss sg13_hv_nmos w=5.5u l=4u        ; 11:10 puts the trip about 6 mV above rp

* attack sinks, proportional to the excess and bounded by the tail
* The vctl sink steps A2 down through XRZ at once. Alone it would hold the
* envelope above the trip while cz relaxes through XRZ (6 us), so the cz
* sink drains the loop capacitor alongside it.
XMAD an an vss vss sg13_hv_nmos w=2.5u l=4u         ; diode of the excess, low impedance so it acts within tens of ns
XMAS vctl an vss vss sg13_hv_nmos w=1u l=4u         ; 0.4 of the excess, at most about 1 uA, a step of 0.25 V
XMAC cz an vss vss sg13_hv_nmos w=1u l=4u           ; 0.4 of the excess into the loop capacitor

* enable inverter
XMIP enb en vdd vdd sg13_hv_pmos w=1u l=0.4u        ; minimum-length logic
XMIN enb en vss vss sg13_hv_nmos w=1u l=0.45u       ; minimum-length logic

* start-up preset: a 5:1 copy of the control device fed by XRP1 while en is
* low and during the start wait
* vctl starts where XMC carries 1/5 of the 12 uA, which tracks the threshold
* of the control device as the clamp does.
XMSP pt wtb vdd vdd sg13_hv_pmos w=2u l=0.4u        ; short switch, small beside XRP1
XRP1 pt pm vss rppd w=0.5u l=400u b=0               ; 213 kOhm, 12 uA only in reset
XMPR pm pm ps vss sg13_hv_nmos w=10u l=1u           ; five copies of XMC in width
XRPR ps vss vss rppd w=2.5u l=38u b=0               ; five copies of XRC in width, 3.8 kOhm
XMSN vctl wt pm vss sg13_hv_nmos w=2u l=0.45u       ; short switch onto vctl
XMSC cz wt pm vss sg13_hv_nmos w=2u l=0.45u         ; and onto cz, so that no current flows in XRZ at the release

* defined levels while en is low
XMZB ibias enb vss vss sg13_hv_nmos w=1u l=0.45u    ; holds the reference and every mirror off
XMZS rs enb vss vss sg13_hv_nmos w=1u l=0.45u       ; rectifier source and filter to vss
XMZP rp enb vss vss sg13_hv_nmos w=1u l=0.45u       ; replica source to vss
XMZO po en vdd vdd sg13_hv_pmos w=1u l=0.4u         ; OTA and attack tails off
XMZC cx enb vss vss sg13_hv_nmos w=1u l=0.45u       ; no clamp current into rf in reset
XMZA an enb vss vss sg13_hv_nmos w=1u l=0.45u       ; attack sinks off in reset
.ends agc
