.subckt kokmod vdd vss inp inn vrefp vcm vrefn p1 p2 p1e p2e rst trim0 trim1 trim2 itest clk
+ code_a0 code_a1 code_a2 code_a3 code_b0 code_b1 code_b2 code_b3

* BIAS
xbias vdd vss trim0 trim1 trim2 ib1 ib2 vcmo kokmod_bias

* PHASES AND DAC DRIVERS
xdrv p1 p2 p1e p2e rst up1 up2 up3 up4 dn1 dn2 dn3 dn4 c1 c1b c2 c2b c1e c1eb c2e c2eb rsti rstph ap1 ap2 ap3 ap4 an1 an2 an3 an4 az1 az2 az3 az4 u1_1 u1_2 u1_3 u1_4 d1_1 d1_2 d1_3 d1_4 z1_1 z1_2 z1_3 z1_4 u2_1 u2_2 u2_3 u2_4 d2_1 d2_2 d2_3 d2_4 z2_1 z2_2 z2_3 z2_4 vdd vss kokmod_dacdrv

* LOOP FILTER
xint1 inp inn v1p v1n v2p v2n vcm vrefp vrefn ib1 vcmo itest ap1 ap2 ap3 ap4 an1 an2 an3 an4 az1 az2 az3 az4 c1 c1b c2 c2b c1e c1eb c2e c2eb rstph vdd vss kokmod_int1
xint2 v1p v1n v2p v2n vcm vrefp vrefn ib2 vcmo ap1 ap2 ap3 ap4 an1 an2 an3 an4 az1 az2 az3 az4 c1 c1b c2 c2b c1e c1eb c2e c2eb rstph vdd vss kokmod_int2

* QUANTIZER, ENCODER AND OUTPUT REGISTERS
xquant v2p v2n vrefp vcm vrefn c1 c1b c2 c2b c1e c1eb c2e c2eb u1_1 u1_2 u1_3 u1_4 d1_1 d1_2 d1_3 d1_4 z1_1 z1_2 z1_3 z1_4 u2_1 u2_2 u2_3 u2_4 d2_1 d2_2 d2_3 d2_4 z2_1 z2_2 z2_3 z2_4 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss kokmod_quantizer
xenc rsti t1 t2 t3 t4 t5 t6 t7 t8 up1 up2 up3 up4 dn1 dn2 dn3 dn4 vdd vss kokmod_encoder
xout clk rsti up1 up2 up3 up4 dn1 dn2 dn3 dn4 code_a0 code_a1 code_a2 code_a3 code_b0 code_b1 code_b2 code_b3
+ vdd vss kokmod_outputs

.ends kokmod
