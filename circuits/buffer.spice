* Output buffer pair
.subckt buffer in vcm op on nb vdd vss

* bias branch, 2.5 uA into the pmos reference diode
XMNB pb nb vss vss sg13_hv_nmos w=1u l=2u
XMPB pb pb vdd vdd sg13_hv_pmos w=1u l=1u

* follower amplifier: op = in
XMPT1 t1 pb vdd vdd sg13_hv_pmos w=4u l=1u
XMPI1A m1 op t1 t1 sg13_hv_pmos w=10u l=1u
XMPI1B o1 in t1 t1 sg13_hv_pmos w=10u l=1u
XMNM1A m1 m1 vss vss sg13_hv_nmos w=4u l=2u
XMNM1B o1 m1 vss vss sg13_hv_nmos w=4u l=2u
XMNO1 op o1 vss vss sg13_hv_nmos w=30u l=0.5u
XMPO1 op pb vdd vdd sg13_hv_pmos w=10u l=1u
XRC1 o1 c1 vss rppd w=1u l=16u b=0
XCC1 c1 op cap_cmim w=14u l=14u

* inverter amplifier: on = 2 vcm - op
XRA op x vss rppd w=1u l=150u b=0
XRB x on vss rppd w=1u l=150u b=0
XMPT2 t2 pb vdd vdd sg13_hv_pmos w=4u l=1u
XMPI2A m2 x t2 t2 sg13_hv_pmos w=10u l=1u
XMPI2B o2 vcm t2 t2 sg13_hv_pmos w=10u l=1u
XMNM2A m2 m2 vss vss sg13_hv_nmos w=4u l=2u
XMNM2B o2 m2 vss vss sg13_hv_nmos w=4u l=2u
XMNO2 on o2 vss vss sg13_hv_nmos w=36u l=0.5u
XMPO2 on pb vdd vdd sg13_hv_pmos w=20u l=1u
XRC2 o2 c2 vss rppd w=1u l=8u b=0
XCC2 c2 on cap_cmim w=10u l=10u
.ends
