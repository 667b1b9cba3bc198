Switch on-resistance from 0.1 to 1.5 V
* Bootstrapped switch clocked at 10 MHz; NMOS switch with its gate at vdd.
* Each instance passes 10 mV across its terminals; R = 10 mV / I, read at the end of the on phase.

vsup vdd 0 {vdd}
von onsrc 0 pulse(0 {vdd} 5n 0.3n 0.3n 44.7n 100n)
ron onsrc on 200

.subckt rpoint vdd on vin=0.1
vin a 0 {vin}
vout b 0 {vin+0.01}
vmeas b bm 0
xboot a bm on vdd 0 kokmod_bootsw
vin2 c 0 {vin}
vout2 d 0 {vin+0.01}
vmeas2 d dm 0
xn dm vdd c 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

x1 vdd on rpoint vin=0.1
x2 vdd on rpoint vin=0.3
x3 vdd on rpoint vin=0.5
x4 vdd on rpoint vin=0.7
x5 vdd on rpoint vin=0.9
x6 vdd on rpoint vin=1.1
x7 vdd on rpoint vin=1.3
x8 vdd on rpoint vin=1.5

.control
save i(v.x1.vmeas) i(v.x2.vmeas) i(v.x3.vmeas) i(v.x4.vmeas) i(v.x5.vmeas) i(v.x6.vmeas) i(v.x7.vmeas) i(v.x8.vmeas) i(v.x1.vmeas2) i(v.x2.vmeas2) i(v.x3.vmeas2) i(v.x4.vmeas2) i(v.x5.vmeas2) i(v.x6.vmeas2) i(v.x7.vmeas2) i(v.x8.vmeas2)
tran 0.1n 50n
meas tran ib1 find i(v.x1.vmeas) at=45n
meas tran in1 find i(v.x1.vmeas2) at=45n
let rb = 0.01/abs(ib1)/1000
let rn = 0.01/abs(in1)/1000
echo "rboot_0v1_kohm = $&rb"
echo "rnmos_0v1_kohm = $&rn"
meas tran ib2 find i(v.x2.vmeas) at=45n
meas tran in2 find i(v.x2.vmeas2) at=45n
let rb = 0.01/abs(ib2)/1000
let rn = 0.01/abs(in2)/1000
echo "rboot_0v3_kohm = $&rb"
echo "rnmos_0v3_kohm = $&rn"
meas tran ib3 find i(v.x3.vmeas) at=45n
meas tran in3 find i(v.x3.vmeas2) at=45n
let rb = 0.01/abs(ib3)/1000
let rn = 0.01/abs(in3)/1000
echo "rboot_0v5_kohm = $&rb"
echo "rnmos_0v5_kohm = $&rn"
meas tran ib4 find i(v.x4.vmeas) at=45n
meas tran in4 find i(v.x4.vmeas2) at=45n
let rb = 0.01/abs(ib4)/1000
let rn = 0.01/abs(in4)/1000
echo "rboot_0v7_kohm = $&rb"
echo "rnmos_0v7_kohm = $&rn"
meas tran ib5 find i(v.x5.vmeas) at=45n
meas tran in5 find i(v.x5.vmeas2) at=45n
let rb = 0.01/abs(ib5)/1000
let rn = 0.01/abs(in5)/1000
echo "rboot_0v9_kohm = $&rb"
echo "rnmos_0v9_kohm = $&rn"
meas tran ib6 find i(v.x6.vmeas) at=45n
meas tran in6 find i(v.x6.vmeas2) at=45n
let rb = 0.01/abs(ib6)/1000
let rn = 0.01/abs(in6)/1000
echo "rboot_1v1_kohm = $&rb"
echo "rnmos_1v1_kohm = $&rn"
meas tran ib7 find i(v.x7.vmeas) at=45n
meas tran in7 find i(v.x7.vmeas2) at=45n
let rb = 0.01/abs(ib7)/1000
let rn = 0.01/abs(in7)/1000
echo "rboot_1v3_kohm = $&rb"
echo "rnmos_1v3_kohm = $&rn"
meas tran ib8 find i(v.x8.vmeas) at=45n
meas tran in8 find i(v.x8.vmeas2) at=45n
let rb = 0.01/abs(ib8)/1000
let rn = 0.01/abs(in8)/1000
echo "rboot_1v5_kohm = $&rb"
echo "rnmos_1v5_kohm = $&rn"
.endc
.end
