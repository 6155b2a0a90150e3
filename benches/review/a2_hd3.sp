A2 stage gain, distortion and bandwidth
.include circuits/buffer.spice
.include circuits/a2stage.spice
.options method=gear reltol=1e-4

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 1.35
ib vdd nb 10u
XMNREF nb nb 0 0 sg13_hv_nmos w=4u l=2u

* stage under test, w into 30 kOhm to a vcm-biased node
vz z 0 dc 1.35 ac 1 sin(1.35 0.1 2meg)
vctl vctl 0 1.1
XDUT z w vcm vctl nb vdd 0 a2stage
rload w wl 30k
vl wl 0 1.35
.save v(w) v(z) v(xdut.x) v(xdut.lv) v(xdut.sn) v(xdut.tail) v(xdut.pb) v(xdut.pc) vdd#branch

.control
echo "a2_hd3: operating point at vctl = 1.1 V"
op
print v(w) v(xdut.x) v(xdut.lv) v(xdut.sn) v(xdut.tail) v(xdut.pb) v(xdut.pc) -i(vdd)

* sweep vctl, gain, HD2 and HD3 from a DFT of the last two periods
foreach vc 0.6 0.7 0.75 0.8 0.85 0.9 1.0 1.1 1.2 1.4 1.6
  alter vctl dc = $vc
  tran 1n 3u 1.5u 1n
  linearize v(w) v(z) vdd#branch
  let ph = 2*pi*2e6*time
  let n1 = length(time)-1
  let wa = v(w)[0,n1-1]
  let pa = ph[0,n1-1]
  let za = v(z)[0,n1-1]
  let w1 = sqrt(mean(wa*cos(pa))^2 + mean(wa*sin(pa))^2)
  let z1 = sqrt(mean(za*cos(pa))^2 + mean(za*sin(pa))^2)
  let w2 = sqrt(mean(wa*cos(2*pa))^2 + mean(wa*sin(2*pa))^2)
  let w3 = sqrt(mean(wa*cos(3*pa))^2 + mean(wa*sin(3*pa))^2)
  let gain = w1/z1
  let hd2 = 100*w2/w1
  let hd3 = 100*w3/w1
  let hd23 = hd2 + hd3
  let wdc = mean(wa)
  let idd = -mean(vdd#branch)*1e6
  echo "a2_vctl_$vc = $&gain   hd2_pct = $&hd2   hd3_pct = $&hd3   hd23_pct = $&hd23   w_dc = $&wdc   idd_ua = $&idd"
end

* small-signal bandwidth at vctl = 0.8 V
alter vctl dc = 0.8
ac dec 40 100k 3g
let gac = mag(v(w))
let g0 = gac[0]
meas ac a2_bw_hz when gac = g0/sqrt(2) fall=1
let a2_bw_mhz = a2_bw_hz/1e6
print a2_bw_mhz g0
.endc
.end
