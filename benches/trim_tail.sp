* SUPPLY
vdd vdd 0 {vtrim}

* TRIM PINS
vt0 t0s 0 {vtrim*(trimcode-2*floor(trimcode/2))}
vt1 t1s 0 {vtrim*(floor(trimcode/2)-2*floor(trimcode/4))}
vt2 t2s 0 {vtrim*floor(trimcode/4)}
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k

* BIAS
xbias vdd 0 trim0 trim1 trim2 ib1 ib2 vcmo kokmod_bias
xd2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second OTA's bias diode

* FIRST OTA, INPUTS AT VCM, PHASES RUNNING FOR THE CMFB
vcm vcms 0 0.35
rinp vcms inp 1k
rinn vcms inn 1k
vc1 c1s 0 pulse(0 {vtrim} 0 0.5n 0.5n 44.5n 100n)
vc1b c1bs 0 pulse({vtrim} 0 0 0.5n 0.5n 44.5n 100n)
vc2 c2s 0 pulse(0 {vtrim} 50n 0.5n 0.5n 44.5n 100n)
vc2b c2bs 0 pulse({vtrim} 0 50n 0.5n 0.5n 44.5n 100n)
rc1 c1s c1 200
rc1b c1bs c1b 200
rc2 c2s c2 200
rc2b c2bs c2b 200
xota1 inp inn outp outn ib1 vcmo itest c1 c1b c2 c2b vdd 0 kokmod_ota1
cop outp 0 300f
con outn 0 300f

* TESTER SOURCE ON THE ITEST PIN
vtest itest 0 {vforce}

.nodeset v(xbias.vn)=0.55 v(xbias.pg)={vtrim-0.7} v(xbias.vc)={vtrim-1.2} v(xbias.vcn)=0.75 v(xbias.sx)=0
