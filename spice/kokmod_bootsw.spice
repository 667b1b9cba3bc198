* Bootstrapped NMOS switch. The boost capacitor is charged to vdd while off and put across gate and source while on.
.subckt kokmod_bootsw in out on vdd vss

* CONTROL
xinvp onb on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four small gates
xinvn onb on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BOOST CAPACITOR
xcboost top bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 105 fF, ten times the gate node load
xcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well on the boosted node
xbotoff bot onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE DRIVE
xgateon gate onb top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboton bot gate in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ self-boosted
xgatecas gate vdd gatex vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps vdd+vin off the pull-down
xgateoff gatex onb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SWITCH
xswitch out gate in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kohm at 1.5 V, ss, -40 C

Cwiregate gate vss 2f
.ends kokmod_bootsw
