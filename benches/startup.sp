kokmod_bias start-up from a 10 us supply ramp, loaded by both OTAs

.param trimcode=3
.param tramp=10u
.option method=gear

* SUPPLY
* The op takes the dc value and the transient the ramp, which starts with every node at 0 V.
vsup vsups 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup vsups vdda 1
vbias vdda vddb 0
cdec vdda 0 100p

* REFERENCES
vcm vcms 0 0.35
rcm vcms vcm 100

* TRIM PINS, STATIC LOGIC THAT RAMPS WITH THE SUPPLY
vt0 t0s 0 dc {vdd*(trimcode-2*floor(trimcode/2))} pwl(0 0 {tramp} {vdd*(trimcode-2*floor(trimcode/2))})
vt1 t1s 0 dc {vdd*(floor(trimcode/2)-2*floor(trimcode/4))} pwl(0 0 {tramp} {vdd*(floor(trimcode/2)-2*floor(trimcode/4))})
vt2 t2s 0 dc {vdd*floor(trimcode/4)} pwl(0 0 {tramp} {vdd*floor(trimcode/4)})
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k

* DUT
xdut vddb 0 trim0 trim1 trim2 ib1 ib2 vcmo kokmod_bias
vib1 ib1o ib1 0
vib2 ib2o ib2 0

* FIRST OTA, PHASE 1 HELD
vc1 c1 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vc2b c2b 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rinp vcm inp 1k
rinn vcm inn 1k
xota1 inp inn outp1 outn1 ib1o vcmo 0 c1 0 0 c2b vdda 0 kokmod_ota1
cl1p outp1 0 300f
cl1n outn1 0 300f

* SECOND OTA, PHASE 1 HELD
rinp2 vcm inp2 1k
rinn2 vcm inn2 1k
xota2 inp2 inn2 outp2 outn2 ib2o vcmo c1 0 0 c2b vdda 0 kokmod_ota2
cl2p outp2 0 300f
cl2n outn2 0 300f

.nodeset v(xdut.vn)=0.55 v(xdut.pg)={vdd-0.7} v(xdut.vc)={vdd-1.2} v(xdut.vcn)=0.75 v(xdut.sx)=0
.save i(vib1) i(vbias) v(vdda) v(vddb) v(xdut.pg) v(xdut.vn) v(xdut.sx) v(ib1o)

.control
set noaskquit

* CONDUCTING OPERATING POINT AT FULL SUPPLY
op
let ifinal = i(vib1)
let stack_v = v(vddb) - v(xdut.pg) + v(xdut.vn)
let outstack_v = v(vddb) - v(ib1o) + v(xdut.vn)
echo "stack_v = $&stack_v"
echo "outstack_v = $&outstack_v"

* KICK LEFT ON IN THE CONDUCTING STATE
let kick_na = 1e9*(@m.xdut.xmsg.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmsc.msky130_fd_pr__nfet_01v8[id])
let sx_v = v(xdut.sx)
echo "kick_na = $&kick_na"
echo "sx_v = $&sx_v"
if ifinal < 2e-6
  echo "Error: the operating point is not the conducting state (ib1 = $&ifinal A)"
  quit 1
end
set ifin = "$&ifinal"
let vfull = @vsup[dc]
set vfull = "$&vfull"

* SUPPLY RAMP FROM ZERO
tran 20n 30u uic
meas tran isettled avg i(vib1) from=25u to=30u
meas tran ibias avg i(vbias) from=25u to=30u
let settled_ratio = isettled/$ifin
echo "settled_ratio = $&settled_ratio"
if abs(settled_ratio - 1) > 0.05
  echo "Error: the settled current is not the operating point's (ratio $&settled_ratio)"
  quit 1
end
let ibias_ua = ibias*1e6
set wr_singlescale
set wr_vecnames
wrdata startup.dat i(vib1)
echo "$ifin" > startup.final
echo "ibias_ua = $&ibias_ua"

* SLOW SUPPLY SWEEP FROM ZERO
dc vsup 0 $vfull 0.005
let dev = abs(i(vib1)/$ifin - 1)
let last = length(dev) - 1
if dev[last] > 0.05
  echo "Error: the supply sweep ends away from the operating point (deviation $&dev[$&last])"
  quit 1
end
meas dc vmin_v when dev=0.05 cross=last
.endc

.end
