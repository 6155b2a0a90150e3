CG-CFDOBA z admittance with its buffer loaded
.include circuits/cgcf.spice
.include circuits/buffer.spice
.include circuits/cfdoba.spice
* supply and bench bias
Vdd vdd 0 {vdd}
Vcm vcm 0 1.35
Inb 0 nb 10u
Iib 0 ib 16.5u
Iiset 0 iset 16.5u

* p through R1 from vcm, z driven
Rs vcm p 30k
X1 p z wp wn vcm ib iset nb vdd 0 cfdoba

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
let idd_ua = -1e6*i(vdd)
print iz_off_na idd_ua

* z admittance at 2.5 MHz
ac lin 1 2.5meg 2.5meg
let y = -i(vz)
let cz_ff = 1e15*imag(y)/(2*pi*2.5e6)
let rz_mohm = 1e-6/real(y)
print cz_ff rz_mohm
.endc
.end
