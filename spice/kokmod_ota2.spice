.subckt kokmod_ota2 inp inn outp outn ib vcmo c1 c1b c2 c2b vdd vss

* BIAS FROM IB
xmpd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 $ reference diode, 10 uA
xmpt com ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8 $ tail, 80 uA

xmpb1 vbref ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1 $ 5 uA
xmnr vbref vbref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ sink replica, 1/13

xmpb2 vcn ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
xmncd vcn vcn vcns vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.75 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1 $ cascode replica, 1/5
xrn vcns vss vss sky130_fd_pr__res_high_po w=0.35 l=50 $ sink drain headroom

xmpcd vcpd vcpd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 $ cascode replica, 1/5
xrp vcpd vcp vss sky130_fd_pr__res_high_po w=0.35 l=48 $ source drain headroom
xmnb3 vcp vbref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* INPUT PAIR
* Wells are tied to the common source to keep the threshold down at 0.35 V input.
xmi1 foldn inp com com sky130_fd_pr__pfet_01v8 w=32 l=0.2 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=1 $ weak inversion, short for headroom
xmi2 foldp inn com com sky130_fd_pr__pfet_01v8 w=32 l=0.2 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=1

* FOLDED CASCODE
xmps1 srcp ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5 $ 25 uA
xmps2 srcn ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5
xmpc1 outp vcp srcp vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6 m=1
xmpc2 outn vcp srcn vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6 m=1
xmnc1 outp vcn foldp vss sky130_fd_pr__nfet_01v8 w=18 l=0.75 ad=5.22 as=5.22 pd=36.58 ps=36.58 m=1
xmnc2 outn vcn foldn vss sky130_fd_pr__nfet_01v8 w=18 l=0.75 ad=5.22 as=5.22 pd=36.58 ps=36.58 m=1
xmns1 foldp ctl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=13 mult=13 $ 65 uA, CMFB controlled
xmns2 foldn ctl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=13 mult=13

* CMFB SENSE
xcsp outp ctl sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=1
xcsn outn ctl sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=1

* CMFB REFRESH SET A
* Set A sits on the outputs in c1 and set B in c2, so the load is the same in both phases.
xcap outa ctla sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=1
xcan outna ctla sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=1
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
xcbp outb ctlb sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=1
xcbn outnb ctlb sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=1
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
Cwire_outp outp vss 10f
Cwire_outn outn vss 10f
Cwire_foldp foldp vss 5f
Cwire_foldn foldn vss 5f
Cwire_com com vss 5f
Cwire_ctl ctl vss 3f

.ends
