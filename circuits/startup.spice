* Integrator hold at start-up

.subckt startup z1 z2 vcm en ibias vdd vss

* release ramp: a bias sink discharges XCT from vdd after the enable edge
XMTR t en vdd vdd sg13_hv_pmos w=1u l=0.4u          ; precharge while en is low
XMTS t ibias vss vss sg13_hv_nmos w=0.5u l=4u       ; 1:16 of the 4u/2u ibias diode, 0.6 uA
XCT t vss cap_cmim w=36u l=36u                      ; 2 pF, t falls at 0.3 V/us

* z1 and z2 to vcm through equal switches driven by the ramp
* The gates follow t, so the hold fades out over about 1 us as t nears
* vcm plus a threshold. The current that the hold carried then moves into
* the loop slowly and does not kick it. Both integrators see the same switch.
XMH1 z1 t vcm vss sg13_hv_nmos w=1u l=0.45u         ; small beside C1, a few fF of junction
XMH2 z2 t vcm vss sg13_hv_nmos w=1u l=0.45u         ; copy of XMH1
.ends startup
