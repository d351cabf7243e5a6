* stage-2 bottom-plate and top-plate switches
.subckt s2sw vdd vss resp resn vrefp vrefn vcm trk sh b5 b4 b3 b2 b1 b0 sd2 sd1 sd0 topp topn bp32 bp16 bp8 bp4 bp2 bp1 bpt bpc bpd2 bpd1 bpd0 bn32 bn16 bn8 bn4 bn2 bn1 bnt bnc

* switched legs on the residue
XL32 vdd vss resp resn vrefp vrefn trk b5 bp32 bn32 bpleg wi=3 wr=2 $ 0.36 pF leg at cap high: 1.8 ns on the residue at ss_cold
XL16 vdd vss resp resn vrefp vrefn trk b4 bp16 bn16 bpleg wi=1.5 wr=1 $ half of xl32
XL8 vdd vss resp resn vrefp vrefn trk b3 bp8 bn8 bpleg wi=0.75 wr=0.5 $ quarter of xl32
XL4 vdd vss resp resn vrefp vrefn trk b2 bp4 bn4 bpleg wi=0.42 wr=0.42 $ kit minimum width from here down
XL2 vdd vss resp resn vrefp vrefn trk b1 bp2 bn2 bpleg wi=0.42 wr=0.42 $ kit minimum
XL1 vdd vss resp resn vrefp vrefn trk b0 bp1 bn1 bpleg wi=0.42 wr=0.42 $ kit minimum
XLT vdd vss resp resn vrefp vrefn trk vss bpt bnt bpleg wi=0.42 wr=0.42 $ termination, code input held at 0

* controls for the vcm half and the top plates
XC1N trkb trk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 40 um of gate, the bridge drives it
XC1P trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos
XC2N trkp trkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 40 um of gate
XC2P trkp trkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos
XS1N shb sh vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 40 um of gate, the bridge drives it
XS1P shb sh vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos
XS2N shp shb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 20 um of gate
XS2P shp shb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos

* vcm half: on the residue while tracking, else on vcm
XVPA bpc trkp resp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.6 pF leg, 1.5 ns at ss_cold
XVPB bpc trkb resp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt pmos needs l >= 0.35
XVPC bpc trkb vcm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the residue gate
XVPD bpc trkp vcm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt pmos needs l >= 0.35
XVNA bnc trkp resn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xvpa
XVNB bnc trkb resn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to xvpb
XVNC bnc trkb vcm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xvpc
XVND bnc trkp vcm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to xvpd

* dither groups of the vcm half: on the residue while tracking, then vrefn
* if their line is high, else vcm. both gate terms hold trk, so tracking
* always wins.
XE1N2 sdb2 sd2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, light load on the bridge
XE1P2 sdb2 sd2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nmos
XE2N2 gc2 trk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, parallel pair
XE3N2 gc2 sd2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, parallel pair
XE2P2 e1_2 trk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pmos twice as wide
XE3P2 gc2 sd2 e1_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pmos twice as wide
XE4N2 gcb2 gc2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one lvt gate
XE4P2 gcb2 gc2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nmos
XE5N2 gr2 trk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, parallel pair
XE6N2 gr2 sdb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, parallel pair
XE5P2 e2_2 trk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pmos twice as wide
XE6P2 gr2 sdb2 e2_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pmos twice as wide
XDA2 bpd2 trkp resp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kit minimum, 22 fF at cap high tracks the residue faster than the vcm half
XDB2 bpd2 trkb resp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos, lvt pmos needs l >= 0.35
XDC2 bpd2 gc2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as the residue gate
XDD2 bpd2 gcb2 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as the residue gate
XDE2 bpd2 gr2 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kit minimum, 1.1 V gate drive from 0.5 V
XE1N1 sdb1 sd1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xe1n2
XE1P1 sdb1 sd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xe1p2
XE2N1 gc1 trk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xe2n2
XE3N1 gc1 sd1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xe3n2
XE2P1 e1_1 trk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xe2p2
XE3P1 gc1 sd1 e1_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xe3p2
XE4N1 gcb1 gc1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xe4n2
XE4P1 gcb1 gc1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xe4p2
XE5N1 gr1 trk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xe5n2
XE6N1 gr1 sdb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xe6n2
XE5P1 e2_1 trk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xe5p2
XE6P1 gr1 sdb1 e2_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xe6p2
XDA1 bpd1 trkp resp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xda2
XDB1 bpd1 trkb resp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xdb2
XDC1 bpd1 gc1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xdc2
XDD1 bpd1 gcb1 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xdd2
XDE1 bpd1 gr1 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xde2
XE1N0 sdb0 sd0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xe1n2
XE1P0 sdb0 sd0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xe1p2
XE2N0 gc0 trk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xe2n2
XE3N0 gc0 sd0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xe3n2
XE2P0 e1_0 trk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xe2p2
XE3P0 gc0 sd0 e1_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xe3p2
XE4N0 gcb0 gc0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xe4n2
XE4P0 gcb0 gc0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xe4p2
XE5N0 gr0 trk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xe5n2
XE6N0 gr0 sdb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xe6n2
XE5P0 e2_0 trk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xe5p2
XE6P0 gr0 sdb0 e2_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xe6p2
XDA0 bpd0 trkp resp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xda2
XDB0 bpd0 trkb resp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xdb2
XDC0 bpd0 gc0 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xdc2
XDD0 bpd0 gcb0 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xdd2
XDE0 bpd0 gr0 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xde2

* top plates to vcm while tracking
XTPA topp shp vcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.4 pF per side at cap high, 1.8 ns at ss_cold
XTPB topp shb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt pmos needs l >= 0.35
XTNA topn shp vcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xtpa
XTNB topn shb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xtpb

* estimated wire loads
CWRP resp vss 20f
CWRN resn vss 20f
CWFP vrefp vss 30f
CWFN vrefn vss 30f
.ends s2sw
