kokmod_quantizer comparator offsets, full scale and decision time

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vrp vrps 0 0.6
rrp vrps vrefp 10
vcm vcms 0 0.35
rcm vcms vcm 10
vrn vrns 0 0.1
rrn vrns vrefn 10

* OTA2 OUTPUTS, ONE DIFFERENTIAL LEVEL A PHASE
.param s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0 s7=0 s8=0 s9=0 s10=0 s11=0 s12=0 s13=0 s14=0 s15=0 s16=0 s17=0
vsig sig 0 pwl(0 {s0}
+ 48n {s0} 49n {s1}
+ 98n {s1} 99n {s2}
+ 148n {s2} 149n {s3}
+ 198n {s3} 199n {s4}
+ 248n {s4} 249n {s5}
+ 298n {s5} 299n {s6}
+ 348n {s6} 349n {s7}
+ 398n {s7} 399n {s8}
+ 448n {s8} 449n {s9}
+ 498n {s9} 499n {s10}
+ 548n {s10} 549n {s11}
+ 598n {s11} 599n {s12}
+ 648n {s12} 649n {s13}
+ 698n {s13} 699n {s14}
+ 748n {s14} 749n {s15}
+ 798n {s15} 799n {s16}
+ 848n {s16} 849n {s17}
+ )
bp v2ps 0 v = {vdd/2} + 0.5*v(sig)
bn v2ns 0 v = {vdd/2} - 0.5*v(sig)
rv2p v2ps v2p 1k
rv2n v2ns v2n 1k

* PHASES
vc1 c1s 0 pulse(0 {vdd} 0n 0.3n 0.3n 44.55n 100n)
rc1 c1s c1 200
vc1b c1bs 0 pulse({vdd} 0 0n 0.3n 0.3n 44.55n 100n)
rc1b c1bs c1b 200
vc2 c2s 0 pulse(0 {vdd} 50n 0.3n 0.3n 44.55n 100n)
rc2 c2s c2 200
vc2b c2bs 0 pulse({vdd} 0 50n 0.3n 0.3n 44.55n 100n)
rc2b c2bs c2b 200
vc1e c1es 0 pulse(0 {vdd} 0n 0.3n 0.3n 43.55n 100n)
rc1e c1es c1e 200
vc1eb c1ebs 0 pulse({vdd} 0 0n 0.3n 0.3n 43.55n 100n)
rc1eb c1ebs c1eb 200
vc2e c2es 0 pulse(0 {vdd} 50n 0.3n 0.3n 43.55n 100n)
rc2e c2es c2e 200
vc2eb c2ebs 0 pulse({vdd} 0 50n 0.3n 0.3n 43.55n 100n)
rc2eb c2ebs c2eb 200

* UNIT SELECTS, EVERY UNIT AT VCM
vz1 z1s 0 pulse(0 {vdd} 0n 0.3n 0.3n 44.55n 100n)
vud1 ud1s 0 0
rz1_1 z1s z1_1 200
ru1_1 ud1s u1_1 200
rd1_1 ud1s d1_1 200
rz1_2 z1s z1_2 200
ru1_2 ud1s u1_2 200
rd1_2 ud1s d1_2 200
rz1_3 z1s z1_3 200
ru1_3 ud1s u1_3 200
rd1_3 ud1s d1_3 200
rz1_4 z1s z1_4 200
ru1_4 ud1s u1_4 200
rd1_4 ud1s d1_4 200
vz2 z2s 0 pulse(0 {vdd} 50n 0.3n 0.3n 44.55n 100n)
vud2 ud2s 0 0
rz2_1 z2s z2_1 200
ru2_1 ud2s u2_1 200
rd2_1 ud2s d2_1 200
rz2_2 z2s z2_2 200
ru2_2 ud2s u2_2 200
rd2_2 ud2s d2_2 200
rz2_3 z2s z2_3 200
ru2_3 ud2s u2_3 200
rd2_3 ud2s d2_3 200
rz2_4 z2s z2_4 200
ru2_4 ud2s u2_4 200
rd2_4 ud2s d2_4 200

* DUT AND ENCODER LOAD
xdut v2p v2n vrefp vcm vrefn c1 c1b c2 c2b c1e c1eb c2e c2eb u1_1 u1_2 u1_3 u1_4 d1_1 d1_2 d1_3 d1_4 z1_1 z1_2 z1_3 z1_4 u2_1 u2_2 u2_3 u2_4 d2_1 d2_2 d2_3 d2_4 z2_1 z2_2 z2_3 z2_4 t1 t2 t3 t4 t5 t6 t7 t8 vdda 0 kokmod_quantizer
cload1 t1 0 5f
cload2 t2 0 5f
cload3 t3 0 5f
cload4 t4 0 5f
cload5 t5 0 5f
cload6 t6 0 5f
cload7 t7 0 5f
cload8 t8 0 5f

.option method=gear

.control
* Slot k holds one input level for 50 ns. Even slots are read through network A
* at the end of c1 and odd slots through network B at the end of c2. Slots 0 and 1
* only warm up the networks.
setplot const
let vq = 0.16
let zero = unitvec(16)*0
let slope = unitvec(16)*0
let level = unitvec(112)*0
let sd = unitvec(18)*0
let trip = unitvec(4)*0
let tripv = unitvec(4)*0
let tap = unitvec(4)*0
let failed = 0
let decision = 0
let quant_ua = 0
save v(vdda) v(c1) v(c2) v(t5) v(xdut.spa) v(xdut.sna) v(xdut.spb) v(xdut.snb) v(xdut.r1p)
save v(xdut.r1n) v(xdut.r3p) v(xdut.r3n) v(xdut.r5p) v(xdut.r5n) v(xdut.r7p) v(xdut.r7n) v(xdut.opa1)
save v(xdut.ona1) v(xdut.opb1) v(xdut.onb1) v(xdut.opa2) v(xdut.ona2) v(xdut.opb2) v(xdut.onb2)
save v(xdut.opa3) v(xdut.ona3) v(xdut.opb3) v(xdut.onb3) v(xdut.opa4) v(xdut.ona4) v(xdut.opb4)
save v(xdut.onb4) v(xdut.opa5) v(xdut.ona5) v(xdut.opb5) v(xdut.onb5) v(xdut.opa6) v(xdut.ona6)
save v(xdut.opb6) v(xdut.onb6) v(xdut.opa7) v(xdut.ona7) v(xdut.opb7) v(xdut.onb7) v(xdut.opa8)
save v(xdut.ona8) v(xdut.opb8) v(xdut.onb8) i(vdda)

* OFFSETS WITH THE LADDER COLLAPSED ONTO VCM
* Every comparator then sits at its own zero, so one run of seven input levels
* serves all sixteen. Each trip is interpolated from the early latch imbalance.
let k = 0
while k < 18
  let s = 0
  if k > 3
    let s = (floor((k - 4)/2) - 3)*0.02
  end
  alterparam s$&k = $&s
  let k = k + 1
end
reset
alter vrp dc = 0.35
alter vrn dc = 0.35
tran 0.5n 900n
let sda = v(xdut.spa) - v(xdut.sna)
let sdb = v(xdut.spb) - v(xdut.snb)
let k = 4
while k < 18
  let at = 50e-9*k + 44.8e-9
  if k - 2*floor(k/2) = 0
    meas tran sdk find sda at=$&at
  else
    meas tran sdk find sdb at=$&at
  end
  let const.sd[k] = sdk
  let k = k + 1
end
let c = 1
while c < 9
  let n = 0
  foreach net a b
    let cm = (v(xdut.op$net$&c) + v(xdut.on$net$&c))/2
    let dm = v(xdut.op$net$&c) - v(xdut.on$net$&c)
    let p = 0
    while p < 7
      let k = 4 + 2*p + n
      let from = 50e-9*k + 44.8e-9
      let tc = 0
      meas tran tc when cm=0.2 rise=1 td=$&from
      if tc < from
        let const.failed = const.failed + 1
      end
      meas tran dmk find dm at=$&tc
      let index = 14*(c - 1) + 7*n + p
      let const.level[index] = dmk
      let p = p + 1
    end
    let n = n + 1
  end
  let c = c + 1
end
destroy all

* ZERO CROSSINGS
let sxy = 0
let sxx = 0
let k = 4
while k < 18
  let s = (floor((k - 4)/2) - 3)*0.02
  let sxy = sxy + s*sd[k]
  let sxx = sxx + s*s
  let k = k + 1
end
let gain = sxy/sxx
let j = 0
while j < 16
  let n = j - 2*floor(j/2)
  let p = 0
  let q = 5
  while p < 6
    let a = level[7*j + p]
    let b = level[7*j + p + 1]
    if a <= 0
      if b > 0
        let q = p
      end
    end
    let p = p + 1
  end
  if level[7*j] > 0
    let q = 0
  end
  let a = level[7*j + q]
  let b = level[7*j + q + 1]
  let sa = sd[4 + 2*q + n]
  let sb = sd[6 + 2*q + n]
  let slope[j] = (b - a)/(sb - sa)
  let zero[j] = sa - a/slope[j]
  let j = j + 1
end

* FULL SCALE WITH THE LADDER IN PLACE
* Comparators 8 and 1 are read on both networks, 8 mV below and above their
* expected trips.
let target = unitvec(4)*0
let target[0] = 7/8*vq + zero[14]
let target[1] = -7/8*vq + zero[1]
let target[2] = -7/8*vq + zero[0]
let target[3] = 7/8*vq + zero[15]
let k = 0
while k < 4
  alterparam s$&k = 0
  let k = k + 1
end
while k < 12
  let u = k - 4 - 4*floor((k - 4)/4)
  let s = (target[u] + 0.008*(2*floor((k - 4)/4) - 1))/gain
  alterparam s$&k = $&s
  let k = k + 1
end
reset
tran 0.5n 600n
meas tran idd avg i(vdda) from=200n to=600n
let const.quant_ua = -idd*1e6
meas tran tapp find v(xdut.r1p) at=244n
meas tran tapn find v(xdut.r1n) at=244n
let const.tap[0] = tapp - tapn - const.vq*1/8
meas tran tapp find v(xdut.r3p) at=244n
meas tran tapn find v(xdut.r3n) at=244n
let const.tap[1] = tapp - tapn - const.vq*3/8
meas tran tapp find v(xdut.r5p) at=244n
meas tran tapn find v(xdut.r5n) at=244n
let const.tap[2] = tapp - tapn - const.vq*5/8
meas tran tapp find v(xdut.r7p) at=244n
meas tran tapn find v(xdut.r7n) at=244n
let const.tap[3] = tapp - tapn - const.vq*7/8
let sda = v(xdut.spa) - v(xdut.sna)
let sdb = v(xdut.spb) - v(xdut.snb)

meas tran sdlo find sda at=244.8n
meas tran sdhi find sda at=444.8n
let cm = (v(xdut.opa8) + v(xdut.ona8))/2
let dm = v(xdut.opa8) - v(xdut.ona8)
let tc = 0
meas tran tc when cm=0.2 rise=1 td=244.8n
meas tran mlo find dm at=$&tc
let tc = 0
meas tran tc when cm=0.2 rise=1 td=444.8n
meas tran mhi find dm at=$&tc
let const.trip[0] = sdlo - mlo*(sdhi - sdlo)/(mhi - mlo)
let const.tripv[0] = const.trip[0]/const.gain

meas tran sdlo find sdb at=294.8n
meas tran sdhi find sdb at=494.8n
let cm = (v(xdut.opb1) + v(xdut.onb1))/2
let dm = v(xdut.opb1) - v(xdut.onb1)
let tc = 0
meas tran tc when cm=0.2 rise=1 td=294.8n
meas tran mlo find dm at=$&tc
let tc = 0
meas tran tc when cm=0.2 rise=1 td=494.8n
meas tran mhi find dm at=$&tc
let const.trip[1] = sdlo - mlo*(sdhi - sdlo)/(mhi - mlo)
let const.tripv[1] = const.trip[1]/const.gain

meas tran sdlo find sda at=344.8n
meas tran sdhi find sda at=544.8n
let cm = (v(xdut.opa1) + v(xdut.ona1))/2
let dm = v(xdut.opa1) - v(xdut.ona1)
let tc = 0
meas tran tc when cm=0.2 rise=1 td=344.8n
meas tran mlo find dm at=$&tc
let tc = 0
meas tran tc when cm=0.2 rise=1 td=544.8n
meas tran mhi find dm at=$&tc
let const.trip[2] = sdlo - mlo*(sdhi - sdlo)/(mhi - mlo)
let const.tripv[2] = const.trip[2]/const.gain

meas tran sdlo find sdb at=394.8n
meas tran sdhi find sdb at=594.8n
let cm = (v(xdut.opb8) + v(xdut.onb8))/2
let dm = v(xdut.opb8) - v(xdut.onb8)
let tc = 0
meas tran tc when cm=0.2 rise=1 td=394.8n
meas tran mlo find dm at=$&tc
let tc = 0
meas tran tc when cm=0.2 rise=1 td=594.8n
meas tran mhi find dm at=$&tc
let const.trip[3] = sdlo - mlo*(sdhi - sdlo)/(mhi - mlo)
let const.tripv[3] = const.trip[3]/const.gain
destroy all

* DECISION FOR 1 MV ON COMPARATOR 5
* The time runs from the phase edge to the first latch output at half supply,
* which holds for either sign of the residual trip error. The set-reset delay
* is taken from the large-input slots and added.
let k = 0
while k < 4
  alterparam s$&k = 0
  let k = k + 1
end
alterparam s4 = -0.6
alterparam s5 = 0.6
let s = (zero[8] + 0.001)/gain
alterparam s6 = $&s
let s = (zero[9] - 0.001)/gain
alterparam s7 = $&s
reset
alter vrp dc = 0.35
alter vrn dc = 0.35
tran 0.5n 400n
meas tran level find v(vdda) at=1n
let half = level/2
let da = abs(v(xdut.opa5) - v(xdut.ona5))
let db = abs(v(xdut.opb5) - v(xdut.onb5))
let ta = 0
let tb = 0
let tq = 0
let tl = 0
meas tran tb when db=$&half rise=1 td=290n
meas tran tl when v(t5)=$&half rise=1 td=290n
meas tran ta trig v(c1) val=$&half fall=1 td=340n targ da val=$&half rise=1 td=340n
meas tran tq trig v(c2) val=$&half fall=1 td=390n targ db val=$&half rise=1 td=390n
let const.decision = 1e9*(max(ta, tq) + tl - tb)
if min(ta, tq) <= 0
  let const.failed = const.failed + 1
end
if tl <= tb
  let const.failed = const.failed + 1
end
destroy all

* FIGURES
let worst = 0
let i = 1
while i < 9
  let m = abs(2*i - 9)
  let m = (m - 1)/2
  let sign = (2*i - 9)/abs(2*i - 9)
  let a = 1e3*(zero[2*i - 2] + sign*tap[m])
  let b = 1e3*(zero[2*i - 1] + sign*tap[m])
  echo "offset_mv_$&i = $&a"
  echo "offset_b_mv_$&i = $&b"
  if abs(a) > worst
    let worst = abs(a)
  end
  if abs(b) > worst
    let worst = abs(b)
  end
  let i = i + 1
end
let vqm = 1e3*(trip[0] - trip[2] + trip[3] - trip[1])/2/(7/4)
let c2m = 0.8*(7/4)*2/(tripv[0] - tripv[2] + tripv[3] - tripv[1])
echo "offset_max_mv = $&worst"
echo "vq_mv = $&vqm"
echo "c2_eff = $&c2m"
echo "gain_sd = $&gain"
echo "decision_ns = $&decision"
echo "quant_ua = $&quant_ua"
echo "failed_measures = $&failed"
.endc

.end

