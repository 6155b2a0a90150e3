* A2 gain stage and its input dummy

.subckt a2stage z w vcm vctl nb vdd vss
* local vcm copy for the load resistor
Xvcm vcm vcm lv lvn nb vdd vss buffer

* gain control: vctl sets ictl in its own degenerated device
XMC pc vctl sc vss sg13_hv_nmos w=2u l=1u
XRC sc vss vss rppd w=0.5u l=38u b=0
XMPC pc pc vdd vdd sg13_hv_pmos w=4u l=1u

* tail: eight times the control diode
XMT1 tail pc vdd vdd sg13_hv_pmos w=8u l=1u
XMT2 tail pc vdd vdd sg13_hv_pmos w=8u l=1u
XMT3 tail pc vdd vdd sg13_hv_pmos w=8u l=1u
XMT4 tail pc vdd vdd sg13_hv_pmos w=8u l=1u

* input pair, z on the diode side so that x follows z
XM1 d1 z s1 s1 sg13_hv_pmos w=6u l=0.5u
XM2 x vcm s2 s2 sg13_hv_pmos w=6u l=0.5u
XRS1 tail s1 vss rppd w=0.5u l=5u b=0
XRS2 tail s2 vss rppd w=0.5u l=5u b=0
XMN1 d1 d1 vss vss sg13_hv_nmos w=2u l=0.5u
XMN2 x d1 vss vss sg13_hv_nmos w=2u l=0.5u

* MOS equivalent load, A2 = Gm Req times the follower loss
* The NMOS and PMOS triode devices in parallel give about 55 kOhm. Their
* Vds^2 terms have opposite signs, and the PMOS length puts the HD2 null of
* w near A2 = 1.7, where the loop settles. Both are narrow because their
* gate area loads x.
XRN x vdd lv vss sg13_hv_nmos w=0.4u l=4.2u
XRP x vss lv lv sg13_hv_pmos w=0.4u l=1.95u

* nmos follower; its 10 uA also makes the pmos bias pb
XMFN pb x sn vss sg13_hv_nmos w=2u l=0.45u
XMFNS sn nb vss vss sg13_hv_nmos w=4u l=2u
XMPB pb pb vdd vdd sg13_hv_pmos w=4u l=1u

* pmos follower onto w, Vsg cancels the nmos Vgs
XMFP vss sn w w sg13_hv_pmos w=5u l=0.4u
XMFS1 w pb vdd vdd sg13_hv_pmos w=4u l=1u
XMFS2 w pb vdd vdd sg13_hv_pmos w=4u l=1u
.ends a2stage

.subckt a2dummy z vcm nb vdd vss
* tail bias from nb, about the 22 uA the stage draws at A2 = 2
XMNB pd nb vss vss sg13_hv_nmos w=2.2u l=2u
XMPD pd pd vdd vdd sg13_hv_pmos w=4u l=1u
XMT1 tail pd vdd vdd sg13_hv_pmos w=4u l=1u
XMT2 tail pd vdd vdd sg13_hv_pmos w=4u l=1u
XMT3 tail pd vdd vdd sg13_hv_pmos w=4u l=1u
XMT4 tail pd vdd vdd sg13_hv_pmos w=4u l=1u

* input pair and load as in a2stage, x into a diode
XM1 d1 z s1 s1 sg13_hv_pmos w=6u l=0.5u
XM2 x vcm s2 s2 sg13_hv_pmos w=6u l=0.5u
XRS1 tail s1 vss rppd w=0.5u l=5u b=0
XRS2 tail s2 vss rppd w=0.5u l=5u b=0
XMN1 d1 d1 vss vss sg13_hv_nmos w=2u l=0.5u
XMN2 x x vss vss sg13_hv_nmos w=2u l=0.5u
.ends a2dummy
