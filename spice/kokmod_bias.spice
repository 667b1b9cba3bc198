.subckt kokmod_bias vdd vss trim0 trim1 trim2 ib1 ib2 vcmo

* CORE
xmn1 x1 vn vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn1c vn vcn x1 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2a x2 vn deg vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2b x2 vn deg vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2c x2 vn deg vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2d x2 vn deg vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2e x2 vn deg vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2f x2 vn deg vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2g x2 vn deg vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2h x2 vn deg vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2ca pg vcn x2 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2cb pg vcn x2 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2cc pg vcn x2 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2cd pg vcn x2 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2ce pg vcn x2 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2cf pg vcn x2 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2cg pg vcn x2 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2ch pg vcn x2 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmp3 a3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmp4 a4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmc3 vn vc a3 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmc4 pg vc a4 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* CASCODE BIAS
xrpc vdd a5 vss sky130_fd_pr__res_high_po w=0.35 l=40
xmpr vc vc a5 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmnb x5 vn vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmnbc vc vcn x5 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmp6 a6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmc6 vcn vc a6 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmnr vcn vcn x6 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xrnc x6 vss vss sky130_fd_pr__res_high_po w=0.35 l=40

* START-UP
xmsp a7 pg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmspc sg vc a7 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmsn1 sg vdd sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsn2 sn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsip st sg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsin st sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsg pg st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsc vc st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUTS
xmo1 y1 vn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xmo1c ib1 vcn y1 vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xmo2 y2 vn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xmo2c ib2 vcn y2 vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

* TRIM STRING
xrbase deg tap7 vss sky130_fd_pr__res_high_po w=1.41 l=41.88
xrseg6 tap7 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=2.55
xrseg5 tap6 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=2.86
xrseg4 tap5 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=3.21
xrseg3 tap4 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=3.58
xrseg2 tap3 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=3.98
xrseg1 tap2 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=4.42
xrseg0 tap1 tap0 vss sky130_fd_pr__res_high_po w=1.41 l=4.9

* TRIM SELECT
xmip0 trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin0 trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip1 trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin1 trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip2 trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin2 trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms0_0 tap0 trim0b n0_0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms0_1 tap1 trim0 n0_0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms0_2 tap2 trim0b n0_1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms0_3 tap3 trim0 n0_1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms0_4 tap4 trim0b n0_2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms0_5 tap5 trim0 n0_2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms0_6 tap6 trim0b n0_3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms0_7 tap7 trim0 n0_3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1_0 n0_0 trim1b n1_0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1_1 n0_1 trim1 n1_0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1_2 n0_2 trim1b n1_1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1_3 n0_3 trim1 n1_1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2_0 n1_0 trim2b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2_1 n1_1 trim2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT COMMON MODE
xrcm0 vdd cm1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrcm1 cm1 cm2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrcm2 cm2 cm3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrcm3 cm3 cm4 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrcm4 cm4 cm5 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrcm5 cm5 vcmo vss sky130_fd_pr__res_high_po w=0.35 l=50
xrcm6 vcmo cm7 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrcm7 cm7 cm8 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrcm8 cm8 cm9 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrcm9 cm9 cm10 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrcm10 cm10 cm11 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrcm11 cm11 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
xccm vcmo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends kokmod_bias
