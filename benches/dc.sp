DC input to the whole modulator
* Testbench body for kokmod/dc.py, which puts the corner header, the cells and the top level ahead of it.

.param trimcode=3
.param vincm=0.9
.param trst=497.5n

* SUPPLY AND REFERENCES
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
vrp vrefp_src 0 0.6
vcm vcm_src 0 0.35
vrn vrefn_src 0 0.1
rrp vrefp_src vrefp 10
rcm vcm_src vcm 10
rrn vrefn_src vrefn 10

* INPUT FROM 100 OHM
vinp inp_src 0 {vincm + 0.4*dcin}
vinn inn_src 0 {vincm - 0.4*dcin}
rinp inp_src inp 100
rinn inn_src inn 100

* PHASES THROUGH 200 OHM, 0.3 NS EDGES
vp1 p1_src 0 pulse(0 {vdd} 0 0.3n 0.3n 44.7n 100n)
vp1e p1e_src 0 pulse(0 {vdd} 0 0.3n 0.3n 43.7n 100n)
vp2 p2_src 0 pulse(0 {vdd} 50n 0.3n 0.3n 44.7n 100n)
vp2e p2e_src 0 pulse(0 {vdd} 50n 0.3n 0.3n 43.7n 100n)
rp1 p1_src p1 200
rp1e p1e_src p1e 200
rp2 p2_src p2 200
rp2e p2e_src p2e 200

* OUTPUT CLOCK, RISING 20 NS INTO P1
vclk clk_src 0 pulse(0 {vdd} 20n 0.3n 0.3n 49.7n 100n)
rclk clk_src clk 200

* RESET AND TRIM
vrst rst_src 0 pwl(0 {vdd} {trst} {vdd} {trst+0.3n} 0)
rrst rst_src rst 200
vt0 trim0_src 0 {vdd*(trimcode - 2*floor(trimcode/2))}
vt1 trim1_src 0 {vdd*(floor(trimcode/2) - 2*floor(trimcode/4))}
vt2 trim2_src 0 {vdd*floor(trimcode/4)}
rt0 trim0_src trim0 1k
rt1 trim1_src trim1 1k
rt2 trim2_src trim2 1k

* OUTPUTS INTO THE RECEIVING REGISTERS
xdut vdd 0 inp inn vrefp vcm vrefn p1 p2 p1e p2e rst trim0 trim1 trim2 0 clk
+ code_a0 code_a1 code_a2 code_a3 code_b0 code_b1 code_b2 code_b3 kokmod
ca0 code_a0 0 10f
ca1 code_a1 0 10f
ca2 code_a2 0 10f
ca3 code_a3 0 10f
cb0 code_b0 0 10f
cb1 code_b1 0 10f
cb2 code_b2 0 10f
cb3 code_b3 0 10f

.options method=gear reltol=1e-3 abstol=1e-12 klu
.control
save i(vsup) v(clk) v(code_a0) v(code_a1) v(code_a2) v(code_a3) v(code_b0) v(code_b1) v(code_b2) v(code_b3) v(xdut.up1) v(xdut.up2) v(xdut.up3) v(xdut.up4) v(xdut.dn1) v(xdut.dn2) v(xdut.dn3) v(xdut.dn4) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
tran 0.5n 14.95u 0 1n
set wr_singlescale
set wr_vecnames
wrdata dc.dat i(vsup) v(clk) v(code_a0) v(code_a1) v(code_a2) v(code_a3) v(code_b0) v(code_b1) v(code_b2) v(code_b3) v(xdut.up1) v(xdut.up2) v(xdut.up3) v(xdut.up4) v(xdut.dn1) v(xdut.dn2) v(xdut.dn3) v(xdut.dn4) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.endc
.end
