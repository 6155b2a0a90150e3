* I-pair squarer with hysteresis

.subckt squarer inp inn out en nbias vdd vss

* enable inverter
XMPE enb en vdd vdd sg13_hv_pmos w=1u l=0.4u          ; minimum-length logic
XMNE enb en vss vss sg13_hv_nmos w=0.5u l=0.45u       ; minimum-length logic

* bias, 1.25 uA from the iref diode through an enable switch
XMNB nb1 nbias vss vss sg13_hv_nmos w=1u l=8u         ; 1:8 of the two 2u/4u iref diodes
XMSB pb en nb1 vss sg13_hv_nmos w=1u l=0.45u          ; short switch, off while en is low
XMPB pb pb vdd vdd sg13_hv_pmos w=2u l=4u             ; long reference for the tail

* input pair, PMOS so that vcm at 1.35 V leaves the tail headroom at slow
XMPT tail pb vdd vdd sg13_hv_pmos w=4u l=4u           ; 2.5 uA tail, twice the reference
XMP1 a inp tail tail sg13_hv_pmos w=4u l=1u           ; 4 um2, a few fF of gate; well on tail
XMP2 b inn tail tail sg13_hv_pmos w=4u l=1u           ; matched to XMP1

* loads: diodes with a cross-coupled pair of 1.2 times their size
* A side trips once its current exceeds 1.2 times the other's, about 20 mV
* either way at 1.25 uA a side. The drains move by part of a diode's Vgs
* only, so little charge kicks back into the gates.
XMN3 a a vss vss sg13_hv_nmos w=2u l=2u               ; 4 um2 diode for matching
XMN4 b b vss vss sg13_hv_nmos w=2u l=2u               ; matched to XMN3
XMN5 a b vss vss sg13_hv_nmos w=2.4u l=2u             ; 1.2 times XMN3, sets the hysteresis
XMN6 b a vss vss sg13_hv_nmos w=2.4u l=2u             ; matched to XMN5

* second stage: each side mirrors its diode, the PMOS mirror turns b into out
XMN7 c b vss vss sg13_hv_nmos w=2u l=2u               ; copy of XMN4, the whole tail once b wins
XMN8 o2 a vss vss sg13_hv_nmos w=2u l=2u              ; copy of XMN3, equal pull-down
XMP9 c c vdd vdd sg13_hv_pmos w=4u l=1u               ; mirror diode
XMP10 o2 c vdd vdd sg13_hv_pmos w=4u l=1u             ; equal pull-up, for a 50 % duty

* output inverters
XMP11 o3 o2 vdd vdd sg13_hv_pmos w=1u l=0.4u          ; small, o2 moves at a few uA
XMN11 o3 o2 vss vss sg13_hv_nmos w=0.5u l=0.45u       ; small, o2 moves at a few uA
XMP12 out o3 vdd vdd sg13_hv_pmos w=2u l=0.4u         ; drives the down-shifter and its wire
XMN12 out o3 vss vss sg13_hv_nmos w=1u l=0.45u        ; drives the down-shifter and its wire

* disabled state: reference at vdd, every inner node at vss, out low
XMPD pb en vdd vdd sg13_hv_pmos w=1u l=0.4u           ; minimum-length pull-up
XMDA a enb vss vss sg13_hv_nmos w=0.5u l=0.45u        ; minimum-length pull-down
XMDB b enb vss vss sg13_hv_nmos w=0.5u l=0.45u        ; minimum-length pull-down
XMDO o2 enb vss vss sg13_hv_nmos w=0.5u l=0.45u       ; minimum-length pull-down
.ends squarer
