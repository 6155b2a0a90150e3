Offset servo loop with a resistor for the oscillator
.include circuits/servo.spice
.options method=gear reltol=1e-4

* supplies and references
Vdd vdd 0 {vdd}
Vcm vcm 0 1.35
Iibias 0 nb 10u
XMNREF nb nb 0 0 sg13_hv_nmos w=4u l=2u

* The oscillator turns a current into z into a pair offset of 2 R/B, 60 kOhm
* at B = 1. The pair is made from z around vcm, with an offset source in
* series that the servo must null.
XDUT ina inb z vcm nb vdd 0 servo
Rplant z vcm 60k
Eplus inb plus z vcm 0.5
Eminus ina minus z vcm -0.5
Voffset plus vcm dc 40m ac 1
Vbase minus vcm 0

* second copy for the output admittance at z
* Its pair follows z through a filter that passes DC only, so that the AC
* source across its output sees the output stage alone.
XOUT inag inbg zo vcm nb vdd 0 servo
Vzac zo zg dc 0 ac 1
Rplantg zg vcm 60k
Rhold zg zf 1g
Chold zf vcm 1
Eplusg inbg plusg zf vcm 0.5
Eminusg inag minusg zf vcm -0.5
Voffsetg plusg vcm dc 40m
Vbaseg minusg vcm 0

.control
op
let residual_mv = 1e3*(v(inb) - v(ina))
let offset_mv = abs(residual_mv)
let iout_ua = 1e6*(v(z) - 1.35)/60e3
print offset_mv residual_mv iout_ua v(xdut.a) v(xdut.g) v(xdut.t1) v(xdut.t3) v(xdut.x) v(xdut.y)
let gm1_us = 1e6*@n.xdut.xm1.nsg13_hv_pmos[gm]
let gm3_us = 1e6*@n.xdut.xm3.nsg13_hv_pmos[gm]
let gm5_us = 1e6*@n.xdut.xm5.nsg13_hv_pmos[gm]
print gm1_us gm3_us gm5_us

* saturation margin of every transistor in the signal path
let margin_xmt1 = abs(@n.xdut.xmt1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmt1.nsg13_hv_pmos[vdss])
let margin_xm1 = abs(@n.xdut.xm1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xm1.nsg13_hv_pmos[vdss])
let margin_xm2 = abs(@n.xdut.xm2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xm2.nsg13_hv_pmos[vdss])
let margin_xml2 = abs(@n.xdut.xml2.nsg13_hv_nmos[vds]) - abs(@n.xdut.xml2.nsg13_hv_nmos[vdss])
let margin_xmt2 = abs(@n.xdut.xmt2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmt2.nsg13_hv_pmos[vdss])
let margin_xm3 = abs(@n.xdut.xm3.nsg13_hv_pmos[vds]) - abs(@n.xdut.xm3.nsg13_hv_pmos[vdss])
let margin_xml4 = abs(@n.xdut.xml4.nsg13_hv_nmos[vds]) - abs(@n.xdut.xml4.nsg13_hv_nmos[vdss])
let margin_xmt3 = abs(@n.xdut.xmt3.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmt3.nsg13_hv_pmos[vdss])
let margin_xm5 = abs(@n.xdut.xm5.nsg13_hv_pmos[vds]) - abs(@n.xdut.xm5.nsg13_hv_pmos[vdss])
let margin_xm6 = abs(@n.xdut.xm6.nsg13_hv_pmos[vds]) - abs(@n.xdut.xm6.nsg13_hv_pmos[vdss])
let margin_xml6 = abs(@n.xdut.xml6.nsg13_hv_nmos[vds]) - abs(@n.xdut.xml6.nsg13_hv_nmos[vdss])
let margin_xmnc = abs(@n.xdut.xmnc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmnc.nsg13_hv_nmos[vdss])
let margin_xml8 = abs(@n.xdut.xml8.nsg13_hv_nmos[vds]) - abs(@n.xdut.xml8.nsg13_hv_nmos[vdss])
let margin_xmp8 = abs(@n.xdut.xmp8.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmp8.nsg13_hv_pmos[vdss])
let margin_xmpc = abs(@n.xdut.xmpc.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmpc.nsg13_hv_pmos[vdss])
print margin_xmt1 margin_xm1 margin_xm2 margin_xml2 margin_xmt2 margin_xm3 margin_xml4
print margin_xmt3 margin_xm5 margin_xm6 margin_xml6 margin_xmnc margin_xml8 margin_xmp8 margin_xmpc
let margin_least = min(min(min(margin_xmt1, margin_xm1), min(margin_xm2, margin_xml2)), min(min(margin_xmt2, margin_xm3), min(margin_xml4, margin_xmt3)))
let margin_least = min(margin_least, min(min(min(margin_xm5, margin_xm6), min(margin_xml6, margin_xmnc)), min(min(margin_xml8, margin_xmp8), margin_xmpc)))
print margin_least

* offset sensitivity: |pair / offset| rises to one above the crossover
ac dec 40 100 10meg
let sens = mag(v(inb) - v(ina))
meas ac servo_fc_hz when sens = 0.7071 cross=1
let servo_peak = vecmax(sens)
print servo_peak

* 2 MHz current into z per volt of pair, and the loss that it puts on the integrator it feeds
* The output conductance at z costs 1/(2 pi f C R) on the same integrator,
* with C = 2.4 pF.
ac lin 1 2meg 2meg
let y2 = (v(z) - 1.35)/60e3/(v(inb) - v(ina))
let loss = abs(2*imag(y2))/(2*pi*2e6*2.5e-12)
let servo_loss_deg = 180/pi*loss
let yout = -i(vzac)/v(zo)
let gout_ns = 1e9*real(yout)
let cout_ff = 1e15*imag(yout)/(2*pi*2e6)
let gout_loss_deg = 180/pi*abs(real(yout))/(2*pi*2e6*2.4e-12)
print servo_loss_deg gout_ns cout_ff gout_loss_deg
.endc
.end
