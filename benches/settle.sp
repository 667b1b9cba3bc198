First integrator settling to 0.05 % of a 0.5 V differential step
* The last phase 1 of the reset samples a 1.5 V differential input. Phase 2 then dumps it with
* the DAC held at -1, which steps v1 by 0.50 V. That phase 2 is stretched to 250 ns so the final
* value is known, and the time counts from its 50 % point at the pin.

.param trimcode=3

vsup vdd 0 {vdd}
vrp vrefp_src 0 0.6
vcm vcm_src 0 0.35
vrn vrefn_src 0 0.1
rrp vrefp_src vrefp 10
rcm vcm_src vcm 10
rrn vrefn_src vrefn 10

* INPUT 0.8 +- 0.75 V FROM 100 OHM
vinp inp_src 0 1.55
vinn inn_src 0 0.05
rinp inp_src inp 100
rinn inn_src inn 100

* PHASES, 200 OHM
* Ten clock periods with the reset held let the common-mode feedback and the bias settle.
vc1 c1_src 0 pwl(0n {vdd} 45n {vdd} 45.3n 0 100n 0 100.3n {vdd} 145n {vdd} 145.3n 0 200n 0 200.3n {vdd} 245n {vdd} 245.3n 0 300n 0 300.3n {vdd} 345n {vdd} 345.3n 0 400n 0 400.3n {vdd} 445n {vdd} 445.3n 0 500n 0 500.3n {vdd} 545n {vdd} 545.3n 0 600n 0 600.3n {vdd} 645n {vdd} 645.3n 0 700n 0 700.3n {vdd} 745n {vdd} 745.3n 0 800n 0 800.3n {vdd} 845n {vdd} 845.3n 0 900n 0 900.3n {vdd} 945n {vdd} 945.3n 0 1000n 0 1000.3n {vdd} 1045n {vdd} 1045.3n 0)
rc1 c1_src c1 200
vc1b c1b_src 0 pwl(0n 0 45n 0 45.3n {vdd} 100n {vdd} 100.3n 0 145n 0 145.3n {vdd} 200n {vdd} 200.3n 0 245n 0 245.3n {vdd} 300n {vdd} 300.3n 0 345n 0 345.3n {vdd} 400n {vdd} 400.3n 0 445n 0 445.3n {vdd} 500n {vdd} 500.3n 0 545n 0 545.3n {vdd} 600n {vdd} 600.3n 0 645n 0 645.3n {vdd} 700n {vdd} 700.3n 0 745n 0 745.3n {vdd} 800n {vdd} 800.3n 0 845n 0 845.3n {vdd} 900n {vdd} 900.3n 0 945n 0 945.3n {vdd} 1000n {vdd} 1000.3n 0 1045n 0 1045.3n {vdd})
rc1b c1b_src c1b 200
vc1e c1e_src 0 pwl(0n {vdd} 44n {vdd} 44.3n 0 100n 0 100.3n {vdd} 144n {vdd} 144.3n 0 200n 0 200.3n {vdd} 244n {vdd} 244.3n 0 300n 0 300.3n {vdd} 344n {vdd} 344.3n 0 400n 0 400.3n {vdd} 444n {vdd} 444.3n 0 500n 0 500.3n {vdd} 544n {vdd} 544.3n 0 600n 0 600.3n {vdd} 644n {vdd} 644.3n 0 700n 0 700.3n {vdd} 744n {vdd} 744.3n 0 800n 0 800.3n {vdd} 844n {vdd} 844.3n 0 900n 0 900.3n {vdd} 944n {vdd} 944.3n 0 1000n 0 1000.3n {vdd} 1044n {vdd} 1044.3n 0)
rc1e c1e_src c1e 200
vc1eb c1eb_src 0 pwl(0n 0 44n 0 44.3n {vdd} 100n {vdd} 100.3n 0 144n 0 144.3n {vdd} 200n {vdd} 200.3n 0 244n 0 244.3n {vdd} 300n {vdd} 300.3n 0 344n 0 344.3n {vdd} 400n {vdd} 400.3n 0 444n 0 444.3n {vdd} 500n {vdd} 500.3n 0 544n 0 544.3n {vdd} 600n {vdd} 600.3n 0 644n 0 644.3n {vdd} 700n {vdd} 700.3n 0 744n 0 744.3n {vdd} 800n {vdd} 800.3n 0 844n 0 844.3n {vdd} 900n {vdd} 900.3n 0 944n 0 944.3n {vdd} 1000n {vdd} 1000.3n 0 1044n 0 1044.3n {vdd})
rc1eb c1eb_src c1eb 200
vc2 c2_src 0 pwl(0n 0 50n 0 50.3n {vdd} 95n {vdd} 95.3n 0 150n 0 150.3n {vdd} 195n {vdd} 195.3n 0 250n 0 250.3n {vdd} 295n {vdd} 295.3n 0 350n 0 350.3n {vdd} 395n {vdd} 395.3n 0 450n 0 450.3n {vdd} 495n {vdd} 495.3n 0 550n 0 550.3n {vdd} 595n {vdd} 595.3n 0 650n 0 650.3n {vdd} 695n {vdd} 695.3n 0 750n 0 750.3n {vdd} 795n {vdd} 795.3n 0 850n 0 850.3n {vdd} 895n {vdd} 895.3n 0 950n 0 950.3n {vdd} 995n {vdd} 995.3n 0 1050n 0 1050.3n {vdd} 1300n {vdd} 1300.3n 0)
rc2 c2_src c2 200
vc2b c2b_src 0 pwl(0n {vdd} 50n {vdd} 50.3n 0 95n 0 95.3n {vdd} 150n {vdd} 150.3n 0 195n 0 195.3n {vdd} 250n {vdd} 250.3n 0 295n 0 295.3n {vdd} 350n {vdd} 350.3n 0 395n 0 395.3n {vdd} 450n {vdd} 450.3n 0 495n 0 495.3n {vdd} 550n {vdd} 550.3n 0 595n 0 595.3n {vdd} 650n {vdd} 650.3n 0 695n 0 695.3n {vdd} 750n {vdd} 750.3n 0 795n 0 795.3n {vdd} 850n {vdd} 850.3n 0 895n 0 895.3n {vdd} 950n {vdd} 950.3n 0 995n 0 995.3n {vdd} 1050n {vdd} 1050.3n 0 1300n 0 1300.3n {vdd})
rc2b c2b_src c2b 200
vc2e c2e_src 0 pwl(0n 0 50n 0 50.3n {vdd} 94n {vdd} 94.3n 0 150n 0 150.3n {vdd} 194n {vdd} 194.3n 0 250n 0 250.3n {vdd} 294n {vdd} 294.3n 0 350n 0 350.3n {vdd} 394n {vdd} 394.3n 0 450n 0 450.3n {vdd} 494n {vdd} 494.3n 0 550n 0 550.3n {vdd} 594n {vdd} 594.3n 0 650n 0 650.3n {vdd} 694n {vdd} 694.3n 0 750n 0 750.3n {vdd} 794n {vdd} 794.3n 0 850n 0 850.3n {vdd} 894n {vdd} 894.3n 0 950n 0 950.3n {vdd} 994n {vdd} 994.3n 0 1050n 0 1050.3n {vdd} 1300n {vdd} 1300.3n 0)
rc2e c2e_src c2e 200
vc2eb c2eb_src 0 pwl(0n {vdd} 50n {vdd} 50.3n 0 94n 0 94.3n {vdd} 150n {vdd} 150.3n 0 194n 0 194.3n {vdd} 250n {vdd} 250.3n 0 294n 0 294.3n {vdd} 350n {vdd} 350.3n 0 394n 0 394.3n {vdd} 450n {vdd} 450.3n 0 494n 0 494.3n {vdd} 550n {vdd} 550.3n 0 594n 0 594.3n {vdd} 650n {vdd} 650.3n 0 694n 0 694.3n {vdd} 750n {vdd} 750.3n 0 794n 0 794.3n {vdd} 850n {vdd} 850.3n 0 894n 0 894.3n {vdd} 950n {vdd} 950.3n 0 994n 0 994.3n {vdd} 1050n {vdd} 1050.3n 0 1300n 0 1300.3n {vdd})
rc2eb c2eb_src c2eb 200
vap ap_src 0 pwl(0n 0 50n 0 50.3n {vdd} 95n {vdd} 95.3n 0 150n 0 150.3n {vdd} 195n {vdd} 195.3n 0 250n 0 250.3n {vdd} 295n {vdd} 295.3n 0 350n 0 350.3n {vdd} 395n {vdd} 395.3n 0 450n 0 450.3n {vdd} 495n {vdd} 495.3n 0 550n 0 550.3n {vdd} 595n {vdd} 595.3n 0 650n 0 650.3n {vdd} 695n {vdd} 695.3n 0 750n 0 750.3n {vdd} 795n {vdd} 795.3n 0 850n 0 850.3n {vdd} 895n {vdd} 895.3n 0 950n 0 950.3n {vdd} 995n {vdd} 995.3n 0 1050n 0 1050.3n {vdd} 1300n {vdd} 1300.3n 0)
rap ap_src ap 200
van an_src 0 pwl(0n {vdd} 45n {vdd} 45.3n 0 100n 0 100.3n {vdd} 145n {vdd} 145.3n 0 200n 0 200.3n {vdd} 245n {vdd} 245.3n 0 300n 0 300.3n {vdd} 345n {vdd} 345.3n 0 400n 0 400.3n {vdd} 445n {vdd} 445.3n 0 500n 0 500.3n {vdd} 545n {vdd} 545.3n 0 600n 0 600.3n {vdd} 645n {vdd} 645.3n 0 700n 0 700.3n {vdd} 745n {vdd} 745.3n 0 800n 0 800.3n {vdd} 845n {vdd} 845.3n 0 900n 0 900.3n {vdd} 945n {vdd} 945.3n 0 1000n 0 1000.3n {vdd} 1045n {vdd} 1045.3n 0)
ran an_src an 200
vrstph rstph_src 0 pwl(0n {vdd} 45n {vdd} 45.3n 0 50n 0 50.3n {vdd} 95n {vdd} 95.3n 0 100n 0 100.3n {vdd} 145n {vdd} 145.3n 0 150n 0 150.3n {vdd} 195n {vdd} 195.3n 0 200n 0 200.3n {vdd} 245n {vdd} 245.3n 0 250n 0 250.3n {vdd} 295n {vdd} 295.3n 0 300n 0 300.3n {vdd} 345n {vdd} 345.3n 0 350n 0 350.3n {vdd} 395n {vdd} 395.3n 0 400n 0 400.3n {vdd} 445n {vdd} 445.3n 0 450n 0 450.3n {vdd} 495n {vdd} 495.3n 0 500n 0 500.3n {vdd} 545n {vdd} 545.3n 0 550n 0 550.3n {vdd} 595n {vdd} 595.3n 0 600n 0 600.3n {vdd} 645n {vdd} 645.3n 0 650n 0 650.3n {vdd} 695n {vdd} 695.3n 0 700n 0 700.3n {vdd} 745n {vdd} 745.3n 0 750n 0 750.3n {vdd} 795n {vdd} 795.3n 0 800n 0 800.3n {vdd} 845n {vdd} 845.3n 0 850n 0 850.3n {vdd} 895n {vdd} 895.3n 0 900n 0 900.3n {vdd} 945n {vdd} 945.3n 0 950n 0 950.3n {vdd} 995n {vdd} 995.3n 0 1000n 0 1000.3n {vdd} 1045n {vdd} 1045.3n 0)
rrstph rstph_src rstph 200
raz az 0 200

* BIAS AND NEXT STAGE
* v2 comes from the second integrator, as in the macro. Tied to vcmo, the resonator samplers drained
* the bias divider's tap and pulled both common-mode references down.
vt0 trim0 0 {vdd*(trimcode - 2*floor(trimcode/2))}
vt1 trim1 0 {vdd*(floor(trimcode/2) - 2*floor(trimcode/4))}
vt2 trim2 0 {vdd*floor(trimcode/4)}
xbias vdd 0 trim0 trim1 trim2 ib1 ib2 vcmo kokmod_bias
xdut inp inn v1p v1n v2p v2n vcm vrefp vrefn ib1 vcmo 0 ap ap ap ap an an an an az az az az c1 c1b c2 c2b c1e c1eb c2e c2eb rstph vdd 0 kokmod_int1
xload v1p v1n v2p v2n vcm vrefp vrefn ib2 vcmo az az az az az az az az az az az az c1 c1b c2 c2b c1e c1eb c2e c2eb rstph vdd 0 kokmod_int2

.control
save v(v1p) v(v1n)
tran 0.05n 1300n 0 0.1n
let vd = v(v1p) - v(v1n)
set wr_singlescale
set wr_vecnames
wrdata settle.dat vd
echo "1050.15e-9" > settle.start
.endc
.end
