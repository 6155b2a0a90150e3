* Output buffer pair
.subckt buffer in vcm op on nb vdd vss

* bias branch, 2.5 uA into the pmos reference diode
XMNB pb nb vss vss sg13_hv_nmos w=1u l=2u             ; 2.5 uA from the 4u/2u nb diode
XMPB pb pb vdd vdd sg13_hv_pmos w=1u l=1u             ; PMOS reference of both stages

* follower amplifier: op = in
XMPT1 t1 pb vdd vdd sg13_hv_pmos w=4u l=1u            ; 10 uA tail
XMPI1A m1 op t1 t1 sg13_hv_pmos w=10u l=1u            ; wide pair, low offset; well on tail
XMPI1B o1 in t1 t1 sg13_hv_pmos w=10u l=1u            ; in sees one gate, bootstrapped
XMNM1A m1 m1 vss vss sg13_hv_nmos w=4u l=2u           ; l=2u mirror for low systematic offset
XMNM1B o1 m1 vss vss sg13_hv_nmos w=4u l=2u           ; matched to XMNM1A
XMNO1 op o1 vss vss sg13_hv_nmos w=30u l=0.5u         ; short l for gm2 against the 2 pF load
XMPO1 op pb vdd vdd sg13_hv_pmos w=10u l=1u           ; 25 uA output source
XRC1 o1 c1 vss rppd w=1u l=16u b=0                    ; 4 kOhm nulling resistor, near 1/gm2
XCC1 c1 op cap_cmim w=14u l=14u                       ; 300 fF Miller cap, 60 deg margin

* inverter amplifier: on = 2 vcm - op
XRA op x vss rppd w=1u l=150u b=0                     ; 39 kOhm, light load on op
XRB x on vss rppd w=1u l=150u b=0                     ; equal to XRA for a gain of -1
XMPT2 t2 pb vdd vdd sg13_hv_pmos w=4u l=1u            ; 10 uA tail
XMPI2A m2 x t2 t2 sg13_hv_pmos w=10u l=1u             ; as the follower pair
XMPI2B o2 vcm t2 t2 sg13_hv_pmos w=10u l=1u           ; vcm sees a gate only
XMNM2A m2 m2 vss vss sg13_hv_nmos w=4u l=2u           ; l=2u mirror for low systematic offset
XMNM2B o2 m2 vss vss sg13_hv_nmos w=4u l=2u           ; matched to XMNM2A
XMNO2 on o2 vss vss sg13_hv_nmos w=36u l=0.5u         ; drives 12 kOhm and 2 pF
XMPO2 on pb vdd vdd sg13_hv_pmos w=20u l=1u           ; 50 uA, sources the pair load with op at a rail
XRC2 o2 c2 vss rppd w=1u l=8u b=0                     ; 2 kOhm nulling resistor
XCC2 c2 on cap_cmim w=10u l=10u                       ; 150 fF Miller cap
.ends
