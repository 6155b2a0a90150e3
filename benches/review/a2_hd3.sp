A2 stage gain, distortion, bandwidth and offset
.include circuits/a2stage.spice
.options method=gear reltol=1e-4

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 1.35
ib vdd nb 10u
XMNREF nb nb 0 0 sg13_hv_nmos w=4u l=2u

* stage under test, w into 30 kOhm to a vcm-biased node
vz z 0 dc 1.35 ac 1 sin(1.35 0.1 2meg)
vctl vctl 0 0.8
XDUT z w vcm vctl nb vdd 0 a2stage
rload w wl 30k
vl wl 0 1.35

.control
echo "a2_hd3: vctl sweep, 200 mV peak at w, harmonics from the last period"
setplot const
let worst = 0
let worst_a2 = 0
let a2_lo = 100
let a2_hi = 0
let a2_prev = 0
let monotonic = 1
let near2 = 100
let vctl_a2 = 0
let cur_a2 = 0
let off_max = 0
let offv = 0
let idd = 0
let tail = 0
let a2v = 0

foreach vc 0.1 0.3 0.5 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.2
  alter vctl dc = $vc
  op
  let const.offv = 1000*(v(w) - 1.35)
  let const.idd = -i(vdd)*1e6 - 10
  let const.tail = 4*@n.xdut.xmt1.nsg13_hv_pmos[ids]*1e6

  * gain at 2 MHz, then a transient with 200 mV peak at w
  ac lin 1 2meg 2meg
  let const.a2v = mag(v(w))
  let amp = 0.2/const.a2v
  alter @vz[sin] = [ 1.35 $&amp 2meg ]
  tran 1n 3u 2u 1n
  linearize v(w)
  let ph = 2*pi*2e6*time
  let n1 = length(time)-1
  let wa = v(w)[0,n1-1]
  let pa = ph[0,n1-1]
  let w1 = sqrt(mean(wa*cos(pa))^2 + mean(wa*sin(pa))^2)
  let w2 = sqrt(mean(wa*cos(2*pa))^2 + mean(wa*sin(2*pa))^2)
  let w3 = sqrt(mean(wa*cos(3*pa))^2 + mean(wa*sin(3*pa))^2)
  let hd2 = 100*w2/w1
  let hd3 = 100*w3/w1
  let hd23 = hd2 + hd3
  let a2v = const.a2v
  let offv = const.offv
  echo "vctl = $vc   a2 = $&a2v   hd2_pct = $&hd2   hd3_pct = $&hd3   hd23_pct = $&hd23   w_offset_mv = $&offv   tail_ua = $&const.tail   stage_ua = $&const.idd"

  * worst figure over the A2 range the loop may settle in
  if (a2v >= 1.5) & (a2v <= 2.5) & (hd23 > const.worst)
    let const.worst = hd23
    let const.worst_a2 = a2v
  end
  if a2v < const.a2_lo
    let const.a2_lo = a2v
  end
  if a2v > const.a2_hi
    let const.a2_hi = a2v
  end
  if (a2v > 0.05) & (a2v < const.a2_prev)
    let const.monotonic = 0
  end
  let const.a2_prev = a2v
  if abs(a2v - 2) < const.near2
    let const.near2 = abs(a2v - 2)
    let const.vctl_a2 = $vc
    let const.cur_a2 = const.idd
  end
  if (a2v >= 1.3) & (abs(offv) > const.off_max)
    let const.off_max = abs(offv)
  end
end

* bandwidth from z to w near A2 = 2
alter vctl dc = const.vctl_a2
ac dec 40 100k 3g
let g = mag(v(w))
meas ac a2_bw_hz when g = g[0]/sqrt(2) fall=1
let a2_bw_mhz = a2_bw_hz/1e6
echo "hd23_worst_pct = $&const.worst at a2 = $&const.worst_a2 (1.5 to 2.5)"
echo "a2_min = $&const.a2_lo   a2_max = $&const.a2_hi   monotonic = $&const.monotonic (from a2 = 0.05)"
echo "vctl_at_a2_2 = $&const.vctl_a2   stage_ua_at_a2_2 = $&const.cur_a2"
echo "w_offset_max_mv = $&const.off_max (a2 from 1.3)"
echo "a2_bw_mhz = $&a2_bw_mhz"
.endc
.end
