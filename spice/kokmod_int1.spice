.subckt kokmod_int1 inp inn v1p v1n v2p v2n vcm vrefp vrefn ib vcmo imon ap1 ap2 ap3 ap4 an1 an2 an3 an4 az1 az2 az3 az4 c1 c1b c2 c2b c1e c1eb c2e c2eb rstph vdd vss

* AMPLIFIER AND INTEGRATING CAPACITORS
xota xp xn v1p v1n ib vcmo imon c1 c1b c2 c2b vdd vss kokmod_ota1
xcfp xn v1p sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=140 mult=140 $ Cf1, 140 units, 1.81 pF
xcfn xp v1n sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=140 mult=140

* INPUT BRANCH, PATH A SAMPLES IN PHASE 1, PATH B IN PHASE 2
* In the other phase each plate takes the other input rather than a short to its partner. A short
* would charge its boosted nodes from the floating plates and pull the summing nodes below ground.
xsampap inp lap c1 vdd vss kokmod_bootsw $ mid-rail input
xsampan inn lan c1 vdd vss kokmod_bootsw
xcsap rap lap sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=15 mult=15 $ Cs1, 15.5 units, swings between the two inputs
xcsaph rap hap sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ half unit as a series pair
xcsaph2 hap lap sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcsan ran lan sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=15 mult=15
xcsanh ran han sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcsanh2 han lan sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcrossap inn lap c2 vdd vss kokmod_bootsw $ plate takes the other input, so its common mode is kept
xcrossan inp lan c2 vdd vss kokmod_bootsw
xbotap rap c1e vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bottom plate, opens first
xbotan ran c1e vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsumap rap c2e xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 400 ohm at 0.35 V, ss
xsuman ran c2e xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwirelap lap vss 5f
Cwirelan lan vss 5f

xsampbp inp lbp c2 vdd vss kokmod_bootsw $ mid-rail input
xsampbn inn lbn c2 vdd vss kokmod_bootsw
xcsbp rbp lbp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=15 mult=15
xcsbph rbp hbp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcsbph2 hbp lbp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcsbn rbn lbn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=15 mult=15
xcsbnh rbn hbn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcsbnh2 hbn lbn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcrossbp inn lbp c1 vdd vss kokmod_bootsw
xcrossbn inp lbn c1 vdd vss kokmod_bootsw
xbotbp rbp c2e vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bottom plate, opens first
xbotbn rbn c2e vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsumbp rbp c1e xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 400 ohm at 0.35 V, ss
xsumbn rbn c1e xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwirelbp lbp vss 5f
Cwirelbn lbn vss 5f

* RESONATOR FROM THE SECOND INTEGRATOR, ONE UNIT AND A SERIES PAIR OF UNITS
xgsampap v2p gap c1 vdd vss kokmod_bootsw
xgsampan v2n gan c1 vdd vss kokmod_bootsw
xcgap1 grap gap sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ 1.5 units keep g on the unit grid
xcgap2 grap gmap sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcgap3 gmap gap sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcgan1 gran gan sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcgan2 gran gman sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcgan3 gman gan sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xgshorta gap gan c2 vdd vss kokmod_bootsw
xgbotap grap c1e vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgbotan gran c1e vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgsumap grap c2e xp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ opposite sign to the input
xgsuman gran c2e xn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xgsampbp v2p gbp c2 vdd vss kokmod_bootsw
xgsampbn v2n gbn c2 vdd vss kokmod_bootsw
xcgbp1 grbp gbp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcgbp2 grbp gmbp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcgbp3 gmbp gbp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcgbn1 grbn gbn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcgbn2 grbn gmbn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcgbn3 gmbn gbn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xgshortb gbp gbn c1 vdd vss kokmod_bootsw
xgbotbp grbp c2e vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgbotbn grbn c2e vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgsumbp grbp c1e xp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ opposite sign to the input
xgsumbn grbn c1e xn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FLOATING BILINEAR DAC, FOUR CA/CB PAIRS
* CA takes the unit's positive level in phase 1 and its negative level in phase 2, CB the reverse,
* so one capacitor of each pair enters each summing node in every phase.
xca1 dar1 dal1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=6 mult=6 $ Cu1, 6 units, 77 fF
xdap1 dal1 ap1 vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 kohm at 0.6 V, ss
xdan1 dal1 an1 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdaz1 dal1 az1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda11 dar1 c1e xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda21 dar1 c2e xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb1 dbr1 dbl1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=6 mult=6
xdbp1 dbl1 an1 vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbn1 dbl1 ap1 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbz1 dbl1 az1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb11 dbr1 c1e xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb21 dbr1 c2e xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca2 dar2 dal2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=6 mult=6
xdap2 dal2 ap2 vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdan2 dal2 an2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdaz2 dal2 az2 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda12 dar2 c1e xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda22 dar2 c2e xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb2 dbr2 dbl2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=6 mult=6
xdbp2 dbl2 an2 vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbn2 dbl2 ap2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbz2 dbl2 az2 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb12 dbr2 c1e xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb22 dbr2 c2e xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca3 dar3 dal3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=6 mult=6
xdap3 dal3 ap3 vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdan3 dal3 an3 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdaz3 dal3 az3 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda13 dar3 c1e xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda23 dar3 c2e xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb3 dbr3 dbl3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=6 mult=6
xdbp3 dbl3 an3 vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbn3 dbl3 ap3 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbz3 dbl3 az3 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb13 dbr3 c1e xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb23 dbr3 c2e xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca4 dar4 dal4 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=6 mult=6
xdap4 dal4 ap4 vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdan4 dal4 an4 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdaz4 dal4 az4 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda14 dar4 c1e xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda24 dar4 c2e xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb4 dbr4 dbl4 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=6 mult=6
xdbp4 dbl4 an4 vrefp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbn4 dbl4 ap4 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbz4 dbl4 az4 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb14 dbr4 c1e xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb24 dbr4 c2e xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
* The summing nodes are held at vcm and the outputs shorted, so both integrating capacitors hold the same charge.
xrstp xp rstph vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstn xn rstph vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstout v1p v1n rstph vdd vss kokmod_bootsw $ boost refreshed in every gap

* WIRING
Cwirexp xp vss 10f
Cwirexn xn vss 10f
Cwireoutp v1p vss 20f
Cwireoutn v1n vss 20f
.ends kokmod_int1
