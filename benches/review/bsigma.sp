B of both elements at code 16 from the real bias and DAC
.include circuits/cgcf.spice
.include circuits/dac.spice
.include circuits/bias.spice
.options rshunt=1e12

* supplies and references, enabled
Vdd vdd 0 {vdd}
Vcm vcm 0 1.35
Iiref 0 iref dc 10u
Riref iref 0 20Meg
Vvref vref 0 1.2
Xbias vdd iref vref iset1 iset2 ibias_cf ibias_bc ibias_agc ibias_dac ibias_ref vdd 0 bias
XMNAGC ibias_agc ibias_agc 0 0 sg13_hv_nmos w=4u l=2u
XMNREF ibias_ref ibias_ref 0 0 sg13_hv_nmos w=4u l=2u
XMNCF ibias_cf ibias_cf 0 0 sg13_hv_nmos w=4u l=2u
XMNBC ibias_bc ibias_bc 0 0 sg13_hv_nmos w=4u l=2u

* DAC at code 16
XDAC vdd 0 0 0 0 ibias_dac a50 a1 a2 a4 a8 a16 b50 b1 b2 b4 b8 b16 vdd 0 dac

* both gain cells, p through 30 kOhm at AC only, z held at vcm
Vs src 0 dc 1.35 ac 1
Cs1 src s1 1
Rs1 s1 p1 30k
Vip1 p1 pi1 0
X1 pi1 z1 vcm a50 a1 a2 a4 a8 a16 iset1 ibias_cf vdd 0 cgcf
Vz1 z1 0 1.35
Cs2 src s2 1
Rs2 s2 p2 30k
Vip2 p2 pi2 0
X2 pi2 z2 vcm b50 b1 b2 b4 b8 b16 iset2 ibias_bc vdd 0 cgcf
Vz2 z2 0 1.35

.control
ac lin 1 10k 10k
let b1 = real(i(vz1)/i(vip1))
let b2 = real(i(vz2)/i(vip2))
print b1 b2
.endc
.end
