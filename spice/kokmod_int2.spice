.subckt kokmod_int2 v1p v1n v2p v2n vcm vrefp vrefn ib vcmo ap1 ap2 ap3 ap4 an1 an2 an3 an4 az1 az2 az3 az4 c1 c1b c2 c2b c1e c1eb c2e c2eb rstph vdd vss

* AMPLIFIER AND INTEGRATING CAPACITORS
xota xp xn v2p v2n ib vcmo c1 c1b c2 c2b vdd vss kokmod_ota2
xcfp xn v2p sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=25 mult=25 $ Cf2, 25 units, 323 fF
xcfn xp v2n sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=25 mult=25

* INPUT BRANCH, PATH A SAMPLES IN PHASE 1, PATH B IN PHASE 2
xsampap v1p lap c1 vdd vss kokmod_bootsw $ mid-rail input
xsampan v1n lan c1 vdd vss kokmod_bootsw
xcsap rap lap sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=37 mult=37 $ Cs2, 37 units, c1 = 37/25
xcsan ran lan sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=37 mult=37
xshorta lap lan c2 vdd vss kokmod_bootsw $ left plates meet at the input common mode
xbotap rap c1e vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom plate, opens first
xbotan ran c1e vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsumap rap c2e xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 800 ohm at 0.35 V, ss
xsuman ran c2e xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwirelap lap vss 5f
Cwirelan lan vss 5f

xsampbp v1p lbp c2 vdd vss kokmod_bootsw $ mid-rail input
xsampbn v1n lbn c2 vdd vss kokmod_bootsw
xcsbp rbp lbp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=37 mult=37
xcsbn rbn lbn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=37 mult=37
xshortb lbp lbn c1 vdd vss kokmod_bootsw $ left plates meet at the input common mode
xbotbp rbp c2e vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom plate, opens first
xbotbn rbn c2e vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsumbp rbp c1e xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 800 ohm at 0.35 V, ss
xsumbn rbn c1e xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwirelbp lbp vss 5f
Cwirelbn lbn vss 5f

* FLOATING BILINEAR DAC, FOUR CA/CB PAIRS
* CA takes the unit's positive level in phase 1 and its negative level in phase 2, CB the reverse,
* so one capacitor of each pair enters each summing node in every phase.
xca1 dar1 dal1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=4 mult=4 $ Cu2, 4 units, 52 fF
xdap1 dal1 ap1 vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 kohm at 0.6 V, ss
xdan1 dal1 an1 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdaz1 dal1 az1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda11 dar1 c1e xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda21 dar1 c2e xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb1 dbr1 dbl1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=4 mult=4
xdbp1 dbl1 an1 vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbn1 dbl1 ap1 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbz1 dbl1 az1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb11 dbr1 c1e xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb21 dbr1 c2e xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca2 dar2 dal2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=4 mult=4
xdap2 dal2 ap2 vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdan2 dal2 an2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdaz2 dal2 az2 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda12 dar2 c1e xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda22 dar2 c2e xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb2 dbr2 dbl2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=4 mult=4
xdbp2 dbl2 an2 vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbn2 dbl2 ap2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbz2 dbl2 az2 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb12 dbr2 c1e xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb22 dbr2 c2e xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca3 dar3 dal3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=4 mult=4
xdap3 dal3 ap3 vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdan3 dal3 an3 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdaz3 dal3 az3 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda13 dar3 c1e xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda23 dar3 c2e xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb3 dbr3 dbl3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=4 mult=4
xdbp3 dbl3 an3 vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbn3 dbl3 ap3 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbz3 dbl3 az3 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb13 dbr3 c1e xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb23 dbr3 c2e xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca4 dar4 dal4 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=4 mult=4
xdap4 dal4 ap4 vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdan4 dal4 an4 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdaz4 dal4 az4 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda14 dar4 c1e xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda24 dar4 c2e xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb4 dbr4 dbl4 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=4 mult=4
xdbp4 dbl4 an4 vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbn4 dbl4 ap4 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbz4 dbl4 az4 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb14 dbr4 c1e xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb24 dbr4 c2e xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
* The summing nodes are held at vcm and the outputs shorted, so both integrating capacitors hold the same charge.
xrstp xp rstph vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstn xn rstph vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstout v2p v2n rstph vdd vss kokmod_bootsw $ boost refreshed in every gap

* WIRING
Cwirexp xp vss 10f
Cwirexn xn vss 10f
Cwireoutp v2p vss 20f
Cwireoutn v2n vss 20f
.ends kokmod_int2
