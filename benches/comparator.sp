kokmod_quantizer thresholds from the latch decisions, decision time and current

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vrp vrps 0 0.6
rrp vrps vrefp 10
vcm vcms 0 0.35
rcm vcms vcm 10
vrn vrns 0 0.1
rrn vrns vrefn 10

* OTA2 OUTPUTS
* A slow ramp for the coarse search, and one differential level a phase for the fine one.
* Each level changes as the next phase starts, as v2 does in the loop, so it never moves under
* a decision that is still resolving.
.param ramp=0 span=0.6 periods=40
.param s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0 s7=0 s8=0 s9=0 s10=0 s11=0 s12=0 s13=0 s14=0 s15=0 s16=0 s17=0
vramp swing 0 pwl(0 {-span*ramp} 200n {-span*ramp} {200n + periods*100n} {span*ramp})
vsig sig swing pwl(0 {s0}
+ 50n {s0} 50.5n {s1}
+ 100n {s1} 100.5n {s2}
+ 150n {s2} 150.5n {s3}
+ 200n {s3} 200.5n {s4}
+ 250n {s4} 250.5n {s5}
+ 300n {s5} 300.5n {s6}
+ 350n {s6} 350.5n {s7}
+ 400n {s7} 400.5n {s8}
+ 450n {s8} 450.5n {s9}
+ 500n {s9} 500.5n {s10}
+ 550n {s10} 550.5n {s11}
+ 600n {s11} 600.5n {s12}
+ 650n {s12} 650.5n {s13}
+ 700n {s13} 700.5n {s14}
+ 750n {s14} 750.5n {s15}
+ 800n {s15} 800.5n {s16}
+ 850n {s16} 850.5n {s17}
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
* Every test writes one row to comparator_search.dat: round, network (0 for A, 1 for B),
* comparator, differential v2 level, final decision of the set-reset latch, and the bus
* voltage just before the strobe. Round 0 is the coarse ramp, rounds 1 to 6 halve each bracket.
* kokmod/comparator.py turns the rows into thresholds and checks them.
setplot const
let ladder_step = 0.5/22
let span = 0.6
let periods = 40
let rounds = 6
let lo = unitvec(16)*0 - span - 0.01
let hi = unitvec(16)*0 + span + 0.01
let found = unitvec(16)*0
let gain = unitvec(2)*0
let half = 0
echo "round network comparator level decision bus" > comparator_search.dat
echo "ladder_step $&ladder_step" > comparator_setup.dat
echo "periods $&periods" >> comparator_setup.dat
echo "rounds $&rounds" >> comparator_setup.dat
save v(vdda) v(c1) v(c2) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(xdut.qp) v(xdut.qn) i(vdda)

* COARSE RAMP
* Network A samples at the fall of c1e (44 ns into each period) and B at the fall of c2e.
alterparam ramp = 1
reset
let stop = (periods + 3)*100e-9
tran 0.5n $&stop 0 5n
let const.half = v(vdda)[0]/2
let sxy = unitvec(2)*0
let sxx = unitvec(2)*0
let m = 0
while m < periods
  let n = 0
  while n < 2
    let sampled = 100e-9*(m + 2) + 44e-9 + 50e-9*n
    let level = -span + 2*span*(sampled - 200e-9)/(periods*100e-9)
    let strobe = sampled + 0.8e-9
    let read = sampled + 36e-9
    let at = mean(time lt strobe)*length(time)
    let bus = v(xdut.qp)[at] - v(xdut.qn)[at]
    let sxy[n] = sxy[n] + level*bus
    let sxx[n] = sxx[n] + level*level
    let at = mean(time lt read)*length(time)
    let i = 1
    while i < 9
      let d = v(t$&i)[at] gt half
      let j = 2*(i - 1) + n
      if d
        if found[j] = 0
          let const.hi[j] = level
          let const.found[j] = 1
        end
      else
        let const.lo[j] = level
      end
      echo "0 $&n $&i $&level $&d $&bus" >> comparator_search.dat
      let i = i + 1
    end
    let n = n + 1
  end
  let m = m + 1
end
let const.gain = sxy/sxx
set wr_singlescale
set wr_vecnames
wrdata comparator_current.dat i(vdda)
destroy all

* BISECTION
* Slot 2 + 2(i - 1) tests comparator i on network A and the next slot tests it on B.
* Each bracket of the ramp is widened by half its width on each side, because a static
* level can trip a few mV away from the ramp. The post-processing fails any threshold that
* the search leaves open.
alterparam ramp = 0
let j = 0
while j < 16
  let width = abs(hi[j] - lo[j])
  let const.lo[j] = lo[j] - width/2
  let const.hi[j] = hi[j] + width/2
  let j = j + 1
end
let r = 1
while r <= rounds
  let j = 0
  while j < 16
    let mid = (lo[j] + hi[j])/2
    let k = j + 2
    alterparam s$&k = $&mid
    let j = j + 1
  end
  reset
  tran 0.5n 950n 0 5n
  let j = 0
  while j < 16
    let i = floor(j/2) + 1
    let n = j - 2*floor(j/2)
    let k = j + 2
    let mid = (lo[j] + hi[j])/2
    let strobe = 50e-9*k + 44.8e-9
    let read = 50e-9*(k + 1) + 30e-9
    let at = mean(time lt strobe)*length(time)
    let bus = v(xdut.qp)[at] - v(xdut.qn)[at]
    let at = mean(time lt read)*length(time)
    let d = v(t$&i)[at] gt half
    if d
      let const.hi[j] = mid
    else
      let const.lo[j] = mid
    end
    echo "$&r $&n $&i $&mid $&d $&bus" >> comparator_search.dat
    let j = j + 1
  end
  destroy all
  let r = r + 1
end

* DECISION FOR 1 MV ON COMPARATOR 5
* t5 is driven across by 1 mV at the comparator input in each direction on each network,
* after a large input of the other sign: B rises at 195 ns and falls at 295 ns, A rises at
* 345 ns and falls at 445 ns.
let over = unitvec(2)*0
let over[0] = 0.001/gain[0]
let over[1] = 0.001/gain[1]
let thr_a = (lo[8] + hi[8])/2
let thr_b = (lo[9] + hi[9])/2
let levels = unitvec(18)*0
let levels[2] = -0.4
let levels[3] = thr_b + over[1]
let levels[4] = 0.4
let levels[5] = thr_b - over[1]
let levels[6] = thr_a + over[0]
let levels[7] = 0.4
let levels[8] = thr_a - over[0]
let levels[9] = -0.4
let k = 0
while k < 18
  let level = levels[k]
  alterparam s$&k = $&level
  let k = k + 1
end
reset
tran 0.5n 500n 0 5n
wrdata comparator_decision.dat v(c1) v(c2) v(t5)
destroy all
.endc

.end
