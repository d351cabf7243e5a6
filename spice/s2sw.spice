* stage-2 bottom-plate and top-plate switches
.subckt s2sw vdd vss resp resn vrefp vrefn vcm trk sh b5 b4 b3 b2 b1 b0 topp topn bp32 bp16 bp8 bp4 bp2 bp1 bpt bpc bn32 bn16 bn8 bn4 bn2 bn1 bnt bnc

* switched legs on the residue
XL32 vdd vss resp resn vrefp vrefn trk b5 bp32 bn32 bpleg wi=3 wr=2 $ 0.36 pF leg at cap high: 1.8 ns on the residue at ss_cold
XL16 vdd vss resp resn vrefp vrefn trk b4 bp16 bn16 bpleg wi=1.5 wr=1 $ half of xl32
XL8 vdd vss resp resn vrefp vrefn trk b3 bp8 bn8 bpleg wi=0.75 wr=0.5 $ quarter of xl32
XL4 vdd vss resp resn vrefp vrefn trk b2 bp4 bn4 bpleg wi=0.42 wr=0.42 $ kit minimum width from here down
XL2 vdd vss resp resn vrefp vrefn trk b1 bp2 bn2 bpleg wi=0.42 wr=0.42 $ kit minimum
XL1 vdd vss resp resn vrefp vrefn trk b0 bp1 bn1 bpleg wi=0.42 wr=0.42 $ kit minimum
XLT vdd vss resp resn vrefp vrefn trk vss bpt bnt bpleg wi=0.42 wr=0.42 $ termination, code input held at 0

* controls for the vcm half and the top plates
XC1N trkb trk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 36 um of gate, the bridge drives it
XC1P trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos
XC2N trkp trkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 36 um of gate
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
