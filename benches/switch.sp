Bootstrapped switch on-resistance and oxide voltage
* Bootstrapped switch clocked at 10 MHz beside an NMOS switch with its gate at vdd.
* Each instance passes 10 mV across its terminals, R = 10 mV / I, read at the end of the on phase.
* The oxide figure is the largest gate-to-source or gate-to-drain voltage of any device in the
* switch over one whole period, both edges included.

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

x0v0 vdd on rpoint vin=0.0
x0v1 vdd on rpoint vin=0.1
x0v3 vdd on rpoint vin=0.3
x0v5 vdd on rpoint vin=0.5
x0v7 vdd on rpoint vin=0.7
x0v9 vdd on rpoint vin=0.9
x1v1 vdd on rpoint vin=1.1
x1v3 vdd on rpoint vin=1.3
x1v5 vdd on rpoint vin=1.5

.control
tran 0.05n 110n

* ON-RESISTANCE
meas tran ib find i(v.x0v1.vmeas) at=45n
meas tran in find i(v.x0v1.vmeas2) at=45n
let rb = 0.01/abs(ib)/1000
let rn = 0.01/abs(in)/1000
echo "rboot_0v1_kohm = $&rb"
echo "rnmos_0v1_kohm = $&rn"
meas tran ib find i(v.x0v3.vmeas) at=45n
meas tran in find i(v.x0v3.vmeas2) at=45n
let rb = 0.01/abs(ib)/1000
let rn = 0.01/abs(in)/1000
echo "rboot_0v3_kohm = $&rb"
echo "rnmos_0v3_kohm = $&rn"
meas tran ib find i(v.x0v5.vmeas) at=45n
meas tran in find i(v.x0v5.vmeas2) at=45n
let rb = 0.01/abs(ib)/1000
let rn = 0.01/abs(in)/1000
echo "rboot_0v5_kohm = $&rb"
echo "rnmos_0v5_kohm = $&rn"
meas tran ib find i(v.x0v7.vmeas) at=45n
meas tran in find i(v.x0v7.vmeas2) at=45n
let rb = 0.01/abs(ib)/1000
let rn = 0.01/abs(in)/1000
echo "rboot_0v7_kohm = $&rb"
echo "rnmos_0v7_kohm = $&rn"
meas tran ib find i(v.x0v9.vmeas) at=45n
meas tran in find i(v.x0v9.vmeas2) at=45n
let rb = 0.01/abs(ib)/1000
let rn = 0.01/abs(in)/1000
echo "rboot_0v9_kohm = $&rb"
echo "rnmos_0v9_kohm = $&rn"
meas tran ib find i(v.x1v1.vmeas) at=45n
meas tran in find i(v.x1v1.vmeas2) at=45n
let rb = 0.01/abs(ib)/1000
let rn = 0.01/abs(in)/1000
echo "rboot_1v1_kohm = $&rb"
echo "rnmos_1v1_kohm = $&rn"
meas tran ib find i(v.x1v3.vmeas) at=45n
meas tran in find i(v.x1v3.vmeas2) at=45n
let rb = 0.01/abs(ib)/1000
let rn = 0.01/abs(in)/1000
echo "rboot_1v3_kohm = $&rb"
echo "rnmos_1v3_kohm = $&rn"
meas tran ib find i(v.x1v5.vmeas) at=45n
meas tran in find i(v.x1v5.vmeas2) at=45n
let rb = 0.01/abs(ib)/1000
let rn = 0.01/abs(in)/1000
echo "rboot_1v5_kohm = $&rb"
echo "rnmos_1v5_kohm = $&rn"

* OXIDE
let oxide = 0
let worst = 0
let worst = max(worst, maximum(abs(v(on) - v(x0v0.xboot.onb))))
let worst = max(worst, maximum(abs(v(on) - v(vdd))))
let worst = max(worst, maximum(abs(v(on) - 0)))
let worst = max(worst, maximum(abs(v(x0v0.xboot.gate) - v(x0v0.xboot.top))))
let worst = max(worst, maximum(abs(v(x0v0.xboot.gate) - v(vdd))))
let worst = max(worst, maximum(abs(v(x0v0.xboot.onb) - v(x0v0.xboot.bot))))
let worst = max(worst, maximum(abs(v(x0v0.xboot.onb) - 0)))
let worst = max(worst, maximum(abs(v(x0v0.xboot.pass) - v(x0v0.xboot.gate))))
let worst = max(worst, maximum(abs(v(x0v0.xboot.pass) - v(x0v0.xboot.top))))
let worst = max(worst, maximum(abs(v(on) - v(x0v0.xboot.pass))))
let worst = max(worst, maximum(abs(v(on) - v(x0v0.xboot.bot))))
let worst = max(worst, maximum(abs(v(x0v0.xboot.gate) - v(x0v0.xboot.bot))))
let worst = max(worst, maximum(abs(v(x0v0.xboot.gate) - v(x0v0.a))))
let worst = max(worst, maximum(abs(v(vdd) - v(x0v0.xboot.gatex))))
let worst = max(worst, maximum(abs(v(x0v0.xboot.onb) - v(x0v0.xboot.gatex))))
let worst = max(worst, maximum(abs(v(x0v0.xboot.gate) - v(x0v0.bm))))
echo "oxide_0v0_v = $&worst"
let oxide = max(oxide, worst)
let worst = 0
let worst = max(worst, maximum(abs(v(on) - v(x0v1.xboot.onb))))
let worst = max(worst, maximum(abs(v(on) - v(vdd))))
let worst = max(worst, maximum(abs(v(on) - 0)))
let worst = max(worst, maximum(abs(v(x0v1.xboot.gate) - v(x0v1.xboot.top))))
let worst = max(worst, maximum(abs(v(x0v1.xboot.gate) - v(vdd))))
let worst = max(worst, maximum(abs(v(x0v1.xboot.onb) - v(x0v1.xboot.bot))))
let worst = max(worst, maximum(abs(v(x0v1.xboot.onb) - 0)))
let worst = max(worst, maximum(abs(v(x0v1.xboot.pass) - v(x0v1.xboot.gate))))
let worst = max(worst, maximum(abs(v(x0v1.xboot.pass) - v(x0v1.xboot.top))))
let worst = max(worst, maximum(abs(v(on) - v(x0v1.xboot.pass))))
let worst = max(worst, maximum(abs(v(on) - v(x0v1.xboot.bot))))
let worst = max(worst, maximum(abs(v(x0v1.xboot.gate) - v(x0v1.xboot.bot))))
let worst = max(worst, maximum(abs(v(x0v1.xboot.gate) - v(x0v1.a))))
let worst = max(worst, maximum(abs(v(vdd) - v(x0v1.xboot.gatex))))
let worst = max(worst, maximum(abs(v(x0v1.xboot.onb) - v(x0v1.xboot.gatex))))
let worst = max(worst, maximum(abs(v(x0v1.xboot.gate) - v(x0v1.bm))))
echo "oxide_0v1_v = $&worst"
let oxide = max(oxide, worst)
let worst = 0
let worst = max(worst, maximum(abs(v(on) - v(x0v3.xboot.onb))))
let worst = max(worst, maximum(abs(v(on) - v(vdd))))
let worst = max(worst, maximum(abs(v(on) - 0)))
let worst = max(worst, maximum(abs(v(x0v3.xboot.gate) - v(x0v3.xboot.top))))
let worst = max(worst, maximum(abs(v(x0v3.xboot.gate) - v(vdd))))
let worst = max(worst, maximum(abs(v(x0v3.xboot.onb) - v(x0v3.xboot.bot))))
let worst = max(worst, maximum(abs(v(x0v3.xboot.onb) - 0)))
let worst = max(worst, maximum(abs(v(x0v3.xboot.pass) - v(x0v3.xboot.gate))))
let worst = max(worst, maximum(abs(v(x0v3.xboot.pass) - v(x0v3.xboot.top))))
let worst = max(worst, maximum(abs(v(on) - v(x0v3.xboot.pass))))
let worst = max(worst, maximum(abs(v(on) - v(x0v3.xboot.bot))))
let worst = max(worst, maximum(abs(v(x0v3.xboot.gate) - v(x0v3.xboot.bot))))
let worst = max(worst, maximum(abs(v(x0v3.xboot.gate) - v(x0v3.a))))
let worst = max(worst, maximum(abs(v(vdd) - v(x0v3.xboot.gatex))))
let worst = max(worst, maximum(abs(v(x0v3.xboot.onb) - v(x0v3.xboot.gatex))))
let worst = max(worst, maximum(abs(v(x0v3.xboot.gate) - v(x0v3.bm))))
echo "oxide_0v3_v = $&worst"
let oxide = max(oxide, worst)
let worst = 0
let worst = max(worst, maximum(abs(v(on) - v(x0v5.xboot.onb))))
let worst = max(worst, maximum(abs(v(on) - v(vdd))))
let worst = max(worst, maximum(abs(v(on) - 0)))
let worst = max(worst, maximum(abs(v(x0v5.xboot.gate) - v(x0v5.xboot.top))))
let worst = max(worst, maximum(abs(v(x0v5.xboot.gate) - v(vdd))))
let worst = max(worst, maximum(abs(v(x0v5.xboot.onb) - v(x0v5.xboot.bot))))
let worst = max(worst, maximum(abs(v(x0v5.xboot.onb) - 0)))
let worst = max(worst, maximum(abs(v(x0v5.xboot.pass) - v(x0v5.xboot.gate))))
let worst = max(worst, maximum(abs(v(x0v5.xboot.pass) - v(x0v5.xboot.top))))
let worst = max(worst, maximum(abs(v(on) - v(x0v5.xboot.pass))))
let worst = max(worst, maximum(abs(v(on) - v(x0v5.xboot.bot))))
let worst = max(worst, maximum(abs(v(x0v5.xboot.gate) - v(x0v5.xboot.bot))))
let worst = max(worst, maximum(abs(v(x0v5.xboot.gate) - v(x0v5.a))))
let worst = max(worst, maximum(abs(v(vdd) - v(x0v5.xboot.gatex))))
let worst = max(worst, maximum(abs(v(x0v5.xboot.onb) - v(x0v5.xboot.gatex))))
let worst = max(worst, maximum(abs(v(x0v5.xboot.gate) - v(x0v5.bm))))
echo "oxide_0v5_v = $&worst"
let oxide = max(oxide, worst)
let worst = 0
let worst = max(worst, maximum(abs(v(on) - v(x0v7.xboot.onb))))
let worst = max(worst, maximum(abs(v(on) - v(vdd))))
let worst = max(worst, maximum(abs(v(on) - 0)))
let worst = max(worst, maximum(abs(v(x0v7.xboot.gate) - v(x0v7.xboot.top))))
let worst = max(worst, maximum(abs(v(x0v7.xboot.gate) - v(vdd))))
let worst = max(worst, maximum(abs(v(x0v7.xboot.onb) - v(x0v7.xboot.bot))))
let worst = max(worst, maximum(abs(v(x0v7.xboot.onb) - 0)))
let worst = max(worst, maximum(abs(v(x0v7.xboot.pass) - v(x0v7.xboot.gate))))
let worst = max(worst, maximum(abs(v(x0v7.xboot.pass) - v(x0v7.xboot.top))))
let worst = max(worst, maximum(abs(v(on) - v(x0v7.xboot.pass))))
let worst = max(worst, maximum(abs(v(on) - v(x0v7.xboot.bot))))
let worst = max(worst, maximum(abs(v(x0v7.xboot.gate) - v(x0v7.xboot.bot))))
let worst = max(worst, maximum(abs(v(x0v7.xboot.gate) - v(x0v7.a))))
let worst = max(worst, maximum(abs(v(vdd) - v(x0v7.xboot.gatex))))
let worst = max(worst, maximum(abs(v(x0v7.xboot.onb) - v(x0v7.xboot.gatex))))
let worst = max(worst, maximum(abs(v(x0v7.xboot.gate) - v(x0v7.bm))))
echo "oxide_0v7_v = $&worst"
let oxide = max(oxide, worst)
let worst = 0
let worst = max(worst, maximum(abs(v(on) - v(x0v9.xboot.onb))))
let worst = max(worst, maximum(abs(v(on) - v(vdd))))
let worst = max(worst, maximum(abs(v(on) - 0)))
let worst = max(worst, maximum(abs(v(x0v9.xboot.gate) - v(x0v9.xboot.top))))
let worst = max(worst, maximum(abs(v(x0v9.xboot.gate) - v(vdd))))
let worst = max(worst, maximum(abs(v(x0v9.xboot.onb) - v(x0v9.xboot.bot))))
let worst = max(worst, maximum(abs(v(x0v9.xboot.onb) - 0)))
let worst = max(worst, maximum(abs(v(x0v9.xboot.pass) - v(x0v9.xboot.gate))))
let worst = max(worst, maximum(abs(v(x0v9.xboot.pass) - v(x0v9.xboot.top))))
let worst = max(worst, maximum(abs(v(on) - v(x0v9.xboot.pass))))
let worst = max(worst, maximum(abs(v(on) - v(x0v9.xboot.bot))))
let worst = max(worst, maximum(abs(v(x0v9.xboot.gate) - v(x0v9.xboot.bot))))
let worst = max(worst, maximum(abs(v(x0v9.xboot.gate) - v(x0v9.a))))
let worst = max(worst, maximum(abs(v(vdd) - v(x0v9.xboot.gatex))))
let worst = max(worst, maximum(abs(v(x0v9.xboot.onb) - v(x0v9.xboot.gatex))))
let worst = max(worst, maximum(abs(v(x0v9.xboot.gate) - v(x0v9.bm))))
echo "oxide_0v9_v = $&worst"
let oxide = max(oxide, worst)
let worst = 0
let worst = max(worst, maximum(abs(v(on) - v(x1v1.xboot.onb))))
let worst = max(worst, maximum(abs(v(on) - v(vdd))))
let worst = max(worst, maximum(abs(v(on) - 0)))
let worst = max(worst, maximum(abs(v(x1v1.xboot.gate) - v(x1v1.xboot.top))))
let worst = max(worst, maximum(abs(v(x1v1.xboot.gate) - v(vdd))))
let worst = max(worst, maximum(abs(v(x1v1.xboot.onb) - v(x1v1.xboot.bot))))
let worst = max(worst, maximum(abs(v(x1v1.xboot.onb) - 0)))
let worst = max(worst, maximum(abs(v(x1v1.xboot.pass) - v(x1v1.xboot.gate))))
let worst = max(worst, maximum(abs(v(x1v1.xboot.pass) - v(x1v1.xboot.top))))
let worst = max(worst, maximum(abs(v(on) - v(x1v1.xboot.pass))))
let worst = max(worst, maximum(abs(v(on) - v(x1v1.xboot.bot))))
let worst = max(worst, maximum(abs(v(x1v1.xboot.gate) - v(x1v1.xboot.bot))))
let worst = max(worst, maximum(abs(v(x1v1.xboot.gate) - v(x1v1.a))))
let worst = max(worst, maximum(abs(v(vdd) - v(x1v1.xboot.gatex))))
let worst = max(worst, maximum(abs(v(x1v1.xboot.onb) - v(x1v1.xboot.gatex))))
let worst = max(worst, maximum(abs(v(x1v1.xboot.gate) - v(x1v1.bm))))
echo "oxide_1v1_v = $&worst"
let oxide = max(oxide, worst)
let worst = 0
let worst = max(worst, maximum(abs(v(on) - v(x1v3.xboot.onb))))
let worst = max(worst, maximum(abs(v(on) - v(vdd))))
let worst = max(worst, maximum(abs(v(on) - 0)))
let worst = max(worst, maximum(abs(v(x1v3.xboot.gate) - v(x1v3.xboot.top))))
let worst = max(worst, maximum(abs(v(x1v3.xboot.gate) - v(vdd))))
let worst = max(worst, maximum(abs(v(x1v3.xboot.onb) - v(x1v3.xboot.bot))))
let worst = max(worst, maximum(abs(v(x1v3.xboot.onb) - 0)))
let worst = max(worst, maximum(abs(v(x1v3.xboot.pass) - v(x1v3.xboot.gate))))
let worst = max(worst, maximum(abs(v(x1v3.xboot.pass) - v(x1v3.xboot.top))))
let worst = max(worst, maximum(abs(v(on) - v(x1v3.xboot.pass))))
let worst = max(worst, maximum(abs(v(on) - v(x1v3.xboot.bot))))
let worst = max(worst, maximum(abs(v(x1v3.xboot.gate) - v(x1v3.xboot.bot))))
let worst = max(worst, maximum(abs(v(x1v3.xboot.gate) - v(x1v3.a))))
let worst = max(worst, maximum(abs(v(vdd) - v(x1v3.xboot.gatex))))
let worst = max(worst, maximum(abs(v(x1v3.xboot.onb) - v(x1v3.xboot.gatex))))
let worst = max(worst, maximum(abs(v(x1v3.xboot.gate) - v(x1v3.bm))))
echo "oxide_1v3_v = $&worst"
let oxide = max(oxide, worst)
let worst = 0
let worst = max(worst, maximum(abs(v(on) - v(x1v5.xboot.onb))))
let worst = max(worst, maximum(abs(v(on) - v(vdd))))
let worst = max(worst, maximum(abs(v(on) - 0)))
let worst = max(worst, maximum(abs(v(x1v5.xboot.gate) - v(x1v5.xboot.top))))
let worst = max(worst, maximum(abs(v(x1v5.xboot.gate) - v(vdd))))
let worst = max(worst, maximum(abs(v(x1v5.xboot.onb) - v(x1v5.xboot.bot))))
let worst = max(worst, maximum(abs(v(x1v5.xboot.onb) - 0)))
let worst = max(worst, maximum(abs(v(x1v5.xboot.pass) - v(x1v5.xboot.gate))))
let worst = max(worst, maximum(abs(v(x1v5.xboot.pass) - v(x1v5.xboot.top))))
let worst = max(worst, maximum(abs(v(on) - v(x1v5.xboot.pass))))
let worst = max(worst, maximum(abs(v(on) - v(x1v5.xboot.bot))))
let worst = max(worst, maximum(abs(v(x1v5.xboot.gate) - v(x1v5.xboot.bot))))
let worst = max(worst, maximum(abs(v(x1v5.xboot.gate) - v(x1v5.a))))
let worst = max(worst, maximum(abs(v(vdd) - v(x1v5.xboot.gatex))))
let worst = max(worst, maximum(abs(v(x1v5.xboot.onb) - v(x1v5.xboot.gatex))))
let worst = max(worst, maximum(abs(v(x1v5.xboot.gate) - v(x1v5.bm))))
echo "oxide_1v5_v = $&worst"
let oxide = max(oxide, worst)
echo "oxide_max_v = $&oxide"
.endc
.end
