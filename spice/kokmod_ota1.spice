.subckt kokmod_ota1 inp inn outp outn ib vcmo imon c1 c1b c2 c2b vdd vss

* BIAS FROM IB
* The reference diode, the tail and the imon copy each reach their drain through the input
* pair or a replica of it at the same current density, so all three see the same source-drain
* voltage and the tail stays 20 times ib at every corner.
* Every PMOS on ib is the same 40/2 unit, large for matching, apart from the half unit on vbref.
* The tail and the imon copy share one array: two rows of eleven units with a dummy at each end,
* the two imon units in the middle column, one in each row, so the copy and the tail have one
* centroid.
xmpd ibr ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1 $ reference, 10 uA
xmdp ib inp ibr ibr sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.6 ps=120.6 m=1 $ input replica, one pair unit
xmdn ib inn ibr ibr sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.6 ps=120.6 m=1
xmpt com ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=20 mult=20 $ tail, 20 units, 200 uA
xmpm imonr ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=2 mult=2 $ imon, tail/10 from two units
xmrp imon inp imonr imonr sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.6 ps=120.6 m=2 mult=2 $ input replica, two pair units
xmrn imon inn imonr imonr sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.6 ps=120.6 m=2 mult=2

xmpb1 vbref ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1 $ half unit, 5 uA
xmnr vbref vbref vss vss sky130_fd_pr__nfet_01v8 w=3.76 l=3 ad=1.09 as=1.09 pd=8.1 ps=8.1 m=1 $ sink replica, 1/34 of a side

xmpb2 vcn ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1
xmncd vcn vcn vcns vss sky130_fd_pr__nfet_01v8 w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1 $ cascode replica, 1/6
xrn vcns vss vss sky130_fd_pr__res_high_po w=0.35 l=26 $ sink drain headroom

xmpcd vcpd vcpd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1 $ cascode replica, 1/6
xrp vcpd vcp vss sky130_fd_pr__res_high_po w=0.35 l=24 $ source drain headroom
xmnb3 vcp vbref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=3 ad=2.175 as=2.175 pd=15.58 ps=15.58 m=1 $ twice the replica, 10 uA

* INPUT PAIR
* Wells are tied to the common source to keep the threshold down at 0.35 V input. Each side is
* 20 units, interdigitated with the other side; the area sets the offset.
xmi1 foldn inp com com sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.6 ps=120.6 m=20 mult=20 $ 300 um2 a side, weak inversion
xmi2 foldp inn com com sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.6 ps=120.6 m=20 mult=20

* FOLDED CASCODE
* Each sink is 20 units of 6.4/3, long for matching. Half of them sit on vbref and half on the CMFB
* control, so the common-mode loop keeps its gain while the gate load on ctl lets the refresh
* converge within the reset.
xmps1 srcp ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=7 mult=7 $ 70 uA, sets the rising slew
xmps2 srcn ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=7 mult=7
xmpc1 outp vcp srcp vdd sky130_fd_pr__pfet_01v8 w=140 l=0.5 ad=40.6 as=40.6 pd=280.6 ps=280.6 m=1 $ density of xmpcd
xmpc2 outn vcp srcn vdd sky130_fd_pr__pfet_01v8 w=140 l=0.5 ad=40.6 as=40.6 pd=280.6 ps=280.6 m=1
xmnc1 outp vcn foldp vss sky130_fd_pr__nfet_01v8 w=36 l=0.75 ad=10.44 as=10.44 pd=72.58 ps=72.58 m=1
xmnc2 outn vcn foldn vss sky130_fd_pr__nfet_01v8 w=36 l=0.75 ad=10.44 as=10.44 pd=72.58 ps=72.58 m=1
xmnf1 foldp vbref vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=3 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=10 mult=10 $ 85 uA, fixed half
xmnf2 foldn vbref vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=3 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=10 mult=10
xmns1 foldp ctl vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=3 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=10 mult=10 $ 85 uA, CMFB half
xmns2 foldn ctl vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=3 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=10 mult=10

* CMFB SENSE
xcsp outp ctl sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=1 $ small, since its charge comes through vcmo while the common mode converges
xcsn outn ctl sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=1

* CMFB REFRESH SET A
* Set A sits on the outputs in c1 and set B in c2, so the load is the same in both phases.
* The gates are 6/0.15 and 12/0.15 because a smaller pair barely conducts near mid-rail at ss, -40 C
* and 1.62 V, and the common mode then lags vcmo by over 0.1 V after the reset.
xcap outa ctla sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1 $ sets how fast the common mode converges from an arbitrary start
xcan outna ctla sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1
xna1 outa c1 outp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
xpa1 outa c1b outp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
xna2 outna c1 outn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
xpa2 outna c1b outn vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
xna3 ctla c1 ctl vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
xpa3 ctla c1b ctl vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
xna4 outa c2 vcmo vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
xpa4 outa c2b vcmo vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
xna5 outna c2 vcmo vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
xpa5 outna c2b vcmo vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
xna6 ctla c2 vbref vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
xpa6 ctla c2b vbref vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1

* CMFB REFRESH SET B
xcbp outb ctlb sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1
xcbn outnb ctlb sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1
xnb1 outb c2 outp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
xpb1 outb c2b outp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
xnb2 outnb c2 outn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
xpb2 outnb c2b outn vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
xnb3 ctlb c2 ctl vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
xpb3 ctlb c2b ctl vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
xnb4 outb c1 vcmo vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
xpb4 outb c1b vcmo vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
xnb5 outnb c1 vcmo vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
xpb5 outnb c1b vcmo vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
xnb6 ctlb c1 vbref vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
xpb6 ctlb c1b vbref vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1

* WIRING
Cwire_outp outp vss 15f
Cwire_outn outn vss 15f
Cwire_foldp foldp vss 5f
Cwire_foldn foldn vss 5f
Cwire_com com vss 5f
Cwire_ctl ctl vss 3f

.ends
