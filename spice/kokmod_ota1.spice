.subckt kokmod_ota1 inp inn outp outn ib vcmo imon c1 c1b c2 c2b vdd vss

* BIAS FROM IB
* The reference diode, the tail and the imon copy each reach their drain through the input
* pair or a 1/20 replica of it, so all three see the same source-drain voltage and the tail
* stays 20 times ib at every corner.
xmpd ibr ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 $ reference, 10 uA
xmdp ib inp ibr ibr sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ input replica
xmdn ib inn ibr ibr sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xmpt com ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20 mult=20 $ tail, 20 units
xmpm imonr ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 $ imon, tail/20
xmrp imon inp imonr imonr sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ input replica
xmrn imon inn imonr imonr sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

xmpb1 vbref ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
xmnr vbref vbref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ sink replica, 1/16

xmpb2 vcn ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
xmncd vcn vcn vcns vss sky130_fd_pr__nfet_01v8 w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1 $ cascode replica, 1/6
xrn vcns vss vss sky130_fd_pr__res_high_po w=0.35 l=26 $ sink drain headroom

xmpcd vcpd vcpd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1 $ cascode replica, 1/6
xrp vcpd vcp vss sky130_fd_pr__res_high_po w=0.35 l=24 $ source drain headroom
xmnb3 vcp vbref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* INPUT PAIR
* Wells are tied to the common source to keep the threshold down at 0.35 V input.
xmi1 foldn inp com com sky130_fd_pr__pfet_01v8 w=80 l=0.2 ad=23.2 as=23.2 pd=160.6 ps=160.6 m=1 $ weak inversion, short for headroom
xmi2 foldp inn com com sky130_fd_pr__pfet_01v8 w=80 l=0.2 ad=23.2 as=23.2 pd=160.6 ps=160.6 m=1

* FOLDED CASCODE
xmps1 srcp ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6 $ 60 uA
xmps2 srcn ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6
xmpc1 outp vcp srcp vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.6 ps=240.6 m=1
xmpc2 outn vcp srcn vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.6 ps=240.6 m=1
xmnc1 outp vcn foldp vss sky130_fd_pr__nfet_01v8 w=36 l=0.75 ad=10.44 as=10.44 pd=72.58 ps=72.58 m=1
xmnc2 outn vcn foldn vss sky130_fd_pr__nfet_01v8 w=36 l=0.75 ad=10.44 as=10.44 pd=72.58 ps=72.58 m=1
xmns1 foldp ctl vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8 $ 160 uA, CMFB controlled
xmns2 foldn ctl vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8

* CMFB SENSE
xcsp outp ctl sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
xcsn outn ctl sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1

* CMFB REFRESH SET A
* Set A sits on the outputs in c1 and set B in c2, so the load is the same in both phases.
xcap outa ctla sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=1
xcan outna ctla sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=1
xna1 outa c1 outp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xpa1 outa c1b outp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xna2 outna c1 outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xpa2 outna c1b outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xna3 ctla c1 ctl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xpa3 ctla c1b ctl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xna4 outa c2 vcmo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xpa4 outa c2b vcmo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xna5 outna c2 vcmo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xpa5 outna c2b vcmo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xna6 ctla c2 vbref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xpa6 ctla c2b vbref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* CMFB REFRESH SET B
xcbp outb ctlb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=1
xcbn outnb ctlb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=1
xnb1 outb c2 outp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xpb1 outb c2b outp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xnb2 outnb c2 outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xpb2 outnb c2b outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xnb3 ctlb c2 ctl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xpb3 ctlb c2b ctl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xnb4 outb c1 vcmo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xpb4 outb c1b vcmo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xnb5 outnb c1 vcmo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xpb5 outnb c1b vcmo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xnb6 ctlb c1 vbref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xpb6 ctlb c1b vbref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* WIRING
Cwire_outp outp vss 15f
Cwire_outn outn vss 15f
Cwire_foldp foldp vss 5f
Cwire_foldn foldn vss 5f
Cwire_com com vss 5f
Cwire_ctl ctl vss 3f

.ends
