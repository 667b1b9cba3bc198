kokmod_ota1 in the first integrator network, loop gain and DC gain

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vrp vrps 0 0.6
rrp vrps vrefp 10
vcm vcms 0 0.35
rcm vcms vcm 10
vrn vrns 0 0.1
rrn vrns vrefn 10
vic vics 0 {vdd/2}
ric vics vicm 100

* BIAS BLOCK
* The other bias output is loaded by a diode like the one in the other OTA. The nodesets
* keep the operating point off a second state of the bias block found at ff_85C_1v98.
.param trimcode=3
vt0 t0s 0 {vdd*(trimcode-2*floor(trimcode/2))}
vt1 t1s 0 {vdd*(floor(trimcode/2)-2*floor(trimcode/4))}
vt2 t2s 0 {vdd*floor(trimcode/4)}
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k
xbias vddb 0 trim0 trim1 trim2 ib1 ib2 vcmo kokmod_bias
.nodeset v(xbias.vn)=0.55 v(xbias.pg)={vdd-0.7} v(xbias.vc)={vdd-1.2} v(xbias.vcn)=0.75 v(xbias.sx)=0
vib ib1 ib 0
xload ib2 ib2 vddb vddb sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vimon imon 0 0

* PHASES HELD STATIC, C1 HIGH
vc1 c1s 0 {vdd}
rc1 c1s c1 200
vc1b c1bs 0 0
rc1b c1bs c1b 200
vc2 c2s 0 0
rc2 c2s c2 200
vc2b c2bs 0 {vdd}
rc2b c2bs c2b 200

* DUT
xdut inp inn outp outn ib vcmo imon c1 c1b c2 c2b vdda 0 kokmod_ota1

* LOOP PROBES AT THE OUTPUTS
vprp outp outpb dc 0 ac 0
vprn outn outnb dc 0 ac 0
iprp 0 outpb dc 0 ac 0
iprn 0 outnb dc 0 ac 0

* FEEDBACK CAPACITORS
xcfp outpb inn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=134
xcfn outnb inp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=134

* SUMMING NODE LOADS
xcsp inp vicm sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=31
xcsn inn vicm sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=31
xdp1 inp vrefp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=6
xdp2 inp vcm sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=6
xdp3 inp vcm sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=6
xdp4 inp vrefn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=6
xdn1 inn vrefp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=6
xdn2 inn vcm sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=6
xdn3 inn vcm sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=6
xdn4 inn vrefn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=6
xgp inp vcm sky130_fd_pr__cap_mim_m3_1 w=2.4 l=3.6 m=1
xgn inn vcm sky130_fd_pr__cap_mim_m3_1 w=2.4 l=3.6 m=1
cjp inp 0 10f
cjn inn 0 10f

* OUTPUT LOAD, INT2 SAMPLING THROUGH ITS SWITCH
rswp outpb s2p 1k
rswn outnb s2n 1k
xs2p s2p vcm sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=23
xs2n s2n vcm sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=23
cwop outpb 0 30f
cwon outnb 0 30f

* OPERATING POINT HOLDERS
* The summing nodes and the CMFB control node are floating in DC. Gigaohm resistors
* to behavioural targets give the operating point that the switched circuit settles to:
* inputs at vcm with the output difference servoed to vdiff, and the control node at
* vbref shifted by the output common-mode error. They are inert above a few kHz.
vdiff vdiff 0 0
bsp sp 0 v = v(vcm) - 0.5*(v(outpb) - v(outnb) - v(vdiff))
bsn sn 0 v = v(vcm) + 0.5*(v(outpb) - v(outnb) - v(vdiff))
rsp inp sp 1g
rsn inn sn 1g
bct ct 0 v = v(xdut.vbref) + 0.5*(v(outpb) + v(outnb)) - v(vcmo)
rct xdut.ctl ct 1g

* CM BREAK AT THE CONTROL NODE
* Each forcing source is coupled through 1 F and switched in by altering the capacitor.
vfc vfc 0 dc 0 ac 1
cfc xdut.ctl vfc 1e-21
vfo vfo 0 dc 0 ac 1
cfop outp vfo 1e-21
cfon outn vfo 1e-21

.save i(vib) v(outp) v(outn) v(outpb) v(outnb) v(inp) v(inn) v(xdut.ctl) i(vprp) i(vprn) i(vdda) i(vimon)

.control
set noaskquit

* OPERATING POINT
op
let idd_ua = -i(vdda)*1e6
let imon_ua = i(vimon)*1e6
let ib_ua = -i(vib)*1e6
echo "ib_ua = $&ib_ua"
let outcm_v = 0.5*(v(outp) + v(outn))
let ctl_v = v(xdut.ctl)
echo "idd_ua = $&idd_ua"
echo "imon_ua = $&imon_ua"
echo "outcm_v = $&outcm_v"
echo "ctl_v = $&ctl_v"

* INPUT OFFSET
* With vdiff at zero the holders close a unity-gain loop at DC, so the input difference
* that balances the outputs is the offset, referred to inp minus inn.
let offset_mv = 1000*(v(inp) - v(inn))
echo "offset_mv = $&offset_mv"

* OUTPUT RANGE
* The range is the largest excursion per side around the common mode over which
* the incremental differential gain stays within 6 dB of its peak.
option reltol=1e-6 vntol=1e-9
dc vdiff -1.2 1.2 0.01
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
let ginc = abs(deriv(vo)/deriv(vi))
let gpk = vecmax(ginc)
let inrange = ginc ge 0.5*gpk
let vhi = vecmax(vo*inrange)
let vlo = -vecmin(vo*inrange)
let swing_v = 0.5*vhi
if vlo < vhi
  let swing_v = 0.5*vlo
end
echo "swing_v = $&swing_v"
option reltol=1e-3 vntol=1e-6

* DIFFERENTIAL LOOP, VOLTAGE INJECTION
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 20 10 10g
let tv = -(v(outp) - v(outn))/(v(outpb) - v(outnb))
let av = (v(outp) - v(outn))/(v(inp) - v(inn))
let avdb = db(av)
let beta = abs((v(inp) - v(inn))/(v(outpb) - v(outnb)))
meas ac beta_net find beta at=1e6

* DIFFERENTIAL LOOP, CURRENT INJECTION
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 20 10 10g
let ti = -(i(vprp) - i(vprn))/(i(vprp) - i(vprn) + 2)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
set wr_singlescale
set wr_vecnames
wrdata loop.dat t
let beta = ac1.beta_net
echo "beta = $&beta"

* CM LOOP, CONTROL NODE FORCED
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter cfc = 1
ac dec 20 10 10g
let g1 = 0.5*(v(outp) + v(outn))/v(xdut.ctl)

* CM LOOP, OUTPUTS FORCED
alter cfc = 1e-21
alter cfop = 1
alter cfon = 1
ac dec 20 10 10g
let kc = v(xdut.ctl)/(0.5*(v(outp) + v(outn)))
let tc = -ac3.g1*kc
wrdata cmloop.dat tc

* DC GAIN
setplot ac1
let gain_db = avdb[0]
echo "gain_db = $&gain_db"
.endc
.end
