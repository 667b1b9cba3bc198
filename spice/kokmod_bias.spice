.subckt kokmod_bias vdd vss trim0 trim1 trim2 ib1 ib2 vcmo

* CORE
xmn1 x1 vn vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ unit device, 5 uA, weak inversion for the stack limit
xmn1c vn vcn x1 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode, keeps mn1 and mn2 at one drain voltage
xmn2a x2 vn deg vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ eight units against one sets the constant-gm ratio
xmn2b x2 vn deg vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2c x2 vn deg vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2d x2 vn deg vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2e x2 vn deg vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2f x2 vn deg vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2g x2 vn deg vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2h x2 vn deg vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2ca pg vcn x2 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascodes of the eight units
xmn2cb pg vcn x2 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2cc pg vcn x2 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2cd pg vcn x2 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2ce pg vcn x2 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2cf pg vcn x2 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2cg pg vcn x2 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmn2ch pg vcn x2 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmp3 a3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.25 ad=116 as=116 pd=800.6 ps=800.6 $ weak inversion keeps the stack under 1.5 V at ss; at 0.15 long, DIBL split the mirror at ff, 85 C
xmp4 a4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.25 ad=116 as=116 pd=800.6 ps=800.6 $ matches mp3
xmc3 vn vc a3 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ cascode, supply rejection of the mirror
xmc4 pg vc a4 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matches mc3

* CASCODE BIAS
xrpc vdd a5 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ sets the PMOS cascode gate below vdd
xmpr vc vc a5 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ diode that biases the PMOS cascodes
xmnb x5 vn vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ copy of the core current for the cascode bias
xmnbc vc vcn x5 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ matches mn1c
xmp6 a6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.25 ad=116 as=116 pd=800.6 ps=800.6 $ copy of the core current for the NMOS cascode line
xmc6 vcn vc a6 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matches mc3
xmnr vcn vcn x6 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ diode that biases the NMOS cascodes
xrnc x6 vss vss sky130_fd_pr__res_high_po w=0.35 l=40 $ source headroom for the cascoded mirrors

* START-UP
* The resistor lifts sx only while the core is off. Once the core conducts, its own copy holds sx
* near vss at every corner, so both kick devices sit at zero gate drive.
xrsu vdd sx vss sky130_fd_pr__res_high_po w=0.35 l=540 $ about 500 kohm, 4 uA at most
xmsn sx vn vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 m=2 mult=2 $ two core units, 10 uA against the resistor
xmsg pg sx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick, pulls the PMOS gates low while the core is off
xmsc vc sx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick on the cascode line

* OUTPUTS
xmo1 y1 vn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6 $ twice the core current, 10 uA to OTA1
xmo1c ib1 vcn y1 vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6 $ cascode for the output resistance of the mirror
xmo2 y2 vn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6 $ twice the core current, 10 uA to OTA2
xmo2c ib2 vcn y2 vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6 $ cascode for the output resistance of the mirror

* TRIM STRING
xrbase deg tap7 vss sky130_fd_pr__res_high_po w=1.41 l=41.88 $ fixed part of the degeneration at code 0
xrseg6 tap7 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=2.55 $ geometric segments, steps of at most 9 %
xrseg5 tap6 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=2.86
xrseg4 tap5 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=3.21
xrseg3 tap4 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=3.58
xrseg2 tap3 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=3.98
xrseg1 tap2 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=4.42
xrseg0 tap1 tap0 vss sky130_fd_pr__res_high_po w=1.41 l=4.9

* TRIM SELECT
xmip0 trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trim pin buffer, minimum size
xmin0 trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim pin buffer, minimum size
xmip1 trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin1 trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip2 trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin2 trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms0_0 tap0 trim0b n0_0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tap switches, wide to keep their resistance below 1 % of the string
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
xrcm0 vdd cm1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ twelve equal segments, half-supply tap for vcmo, microamps only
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
xccm vcmo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filters the vcmo tap, about 1.8 pF
.ends kokmod_bias
