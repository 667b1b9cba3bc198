* OUTPUT REGISTERS AS RTL UNDER D_COSIM
* They are outside the loop, and as kit cells they made a dc run 73 % longer. The bridges switch at
* half supply with 10 ps delays, so the registers see the selects and clk as the kit cells would.
* ngspice drops trtol to 1 for any XSPICE device, which slows the whole modulator, so the deck's own
* trtol is kept: the registers only sample the selects at clk edges.
.option xtrtol=7
.subckt kokmod_outputs clk rst up1 up2 up3 up4 dn1 dn2 dn3 dn4 code_a0 code_a1 code_a2 code_a3
+ code_b0 code_b1 code_b2 code_b3 vdd vss
ain [clk rst up1 up2 up3 up4 dn1 dn2 dn3 dn4] [dclk drst dup1 dup2 dup3 dup4 ddn1 ddn2 ddn3 ddn4] inbridge
areg [dclk drst dup1 dup2 dup3 dup4 ddn1 ddn2 ddn3 ddn4] [da0 da1 da2 da3 db0 db1 db2 db3] registers
aout [da0 da1 da2 da3 db0 db1 db2 db3] [code_a0 code_a1 code_a2 code_a3 code_b0 code_b1 code_b2 code_b3] outbridge
.model inbridge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model outbridge dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.model registers d_cosim simulation="ivlng" sim_args=["COSIM_BINARY"]
.ends kokmod_outputs
