* three fingers of one device, one of them turned round, and a lone device
.subckt pair a b g vdd vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.5u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=3p pd=8u as=5p ps=12u w=1u l=0.5u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=7p pd=16u as=11p ps=20u w=1u l=0.5u pre_layout=0
X3 a g vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.4u pre_layout=0
X4 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
C0 a vss 1.5f
.ends pair
