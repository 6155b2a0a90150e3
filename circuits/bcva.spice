* CG-BCVA
* The gain cell and buffer are the cfdoba's own cells, so the two
* integrators differ only by the A2 stage, whose input load a2dummy copies
* onto z1.

.subckt bcva p z w bp bn vcm t50 t1 t2 t4 t8 t16 iset ibias vctl vdd vss

* bias reference, 10 uA
XMNREF ibias ibias vss vss sg13_hv_nmos w=4u l=2u     ; 10 uA reference diode, as in cfdoba

* current follower and gain cell
Xgain p z vcm t50 t1 t2 t4 t8 t16 iset ibias vdd vss cgcf

* voltage gain A2 onto w
Xgain2 z w vcm vctl ibias vdd vss a2stage

* output buffers b+ and b-
Xbuffer z vcm bp bn ibias vdd vss buffer

.ends bcva
