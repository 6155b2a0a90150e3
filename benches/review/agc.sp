AGC settled amplitude and start-up margin
.include circuits/agc.spice
.options method=gear reltol=1e-4
.param amp=0.1

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 1.35
vcmp vcmp 0 1.425
vcmn vcmn 0 1.275
ven en 0 {vdd}
ib vdd ibias 10u

* four-phase source through the buffer output resistance
vip sip 0 sin(1.35 {amp} 2meg 0 0 0)
vqp sqp 0 sin(1.35 {amp} 2meg 0 0 90)
vin sin 0 sin(1.35 {amp} 2meg 0 0 180)
vqn sqn 0 sin(1.35 {amp} 2meg 0 0 270)
rip sip outip 100
rqp sqp outqp 100
rin sin outin 100
rqn sqn outqn 100

* vctl held below the clamp at every corner, so the OTA inputs can be compared open loop
XDUT outip outin outqp outqn vcmp vcmn vcm en vctl ibias vdd 0 agc
vhold vctl 0 0.6
.save v(xdut.rf) v(xdut.rp) v(xdut.rs) v(xdut.cz) vdd#branch vhold#branch

.control
echo "agc: rectifier against replica over amplitude"
let amps = vector(9)*0.01 + 0.06
let diffs = amps*0
let k = 0
foreach a 0.06 0.07 0.08 0.09 0.10 0.11 0.12 0.13 0.14
  alterparam amp = $a
  reset
  tran 5n 20u 15u
  let d = 1000*(mean(v(xdut.rf)) - mean(v(xdut.rp)))
  let ua = -mean(vdd#branch)*1e6 - 10
  let boost = 1e6*mean(v(xdut.cz) - 0.6)/250k
  let sink = 1e6*mean(vhold#branch)
  echo "agc_amp_$a: rect_minus_repl_mv = $&d  idd_ua = $&ua  boost_ua = $&boost  vctl_sink_ua = $&sink"
  let diffs[k] = d
  let k = k + 1
end
let kk = 0
let found = 0
repeat 8
  if found = 0
    if diffs[kk] < 0
      if diffs[kk+1] >= 0
        let agc_amp_mvpp = 4000*(amps[kk] - diffs[kk]*(amps[kk+1]-amps[kk])/(diffs[kk+1]-diffs[kk]))
        let found = 1
      end
    end
  end
  let kk = kk + 1
end
print agc_amp_mvpp

* zero amplitude margin
alterparam amp = 0
reset
op
let agc_margin_mv = 1000*(v(xdut.rp) - v(xdut.rs))
print agc_margin_mv
.endc
.end
