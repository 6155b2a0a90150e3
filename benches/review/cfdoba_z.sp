CG-CFDOBA z admittance with its buffer loaded
.include circuits/cgcf.spice
.include circuits/buffer.spice
.include circuits/cfdoba.spice
* supply and bench bias
Vdd vdd 0 {vdd}
Vcm vcm 0 1.35
Inb 0 nb 10u
Iiset 0 iset 16.5u

* group tails at code 16, from their own supply
Vddt vddt 0 {vdd}
It50 vddt t50 12.5u
It1 vddt t1 0
It2 vddt t2 0
It4 vddt t4 0
It8 vddt t8 0
It16 vddt t16 4u

* p through R1, open at DC so that p sits at its own level, z driven
Rs vcm pr 30k
Cr pr p 1
X1 p z wp wn vcm t50 t1 t2 t4 t8 t16 iset nb vdd 0 cfdoba

* product loads of the buffer
Cp wp 0 2p
Cn wn 0 2p
Rwp wp mid 20k
Rwn wn mid 20k
R2 wn vcm 30k
Vz z 0 dc 1.35 ac 1
.control
op
let iz_off_na = 1e9*i(vz)
let vp_off_mv = 1e3*(v(p) - 1.35)
let idd_ua = -1e6*i(vdd)
print iz_off_na vp_off_mv idd_ua

* z admittance at 2.5 MHz
ac lin 1 2.5meg 2.5meg
let y = -i(vz)
let cz_ff = 1e15*imag(y)/(2*pi*2.5e6)
let rz_mohm = 1e-6/real(y)
print cz_ff rz_mohm
.endc
.end
