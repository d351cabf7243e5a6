* stage-2 bottom-plate and top-plate switches
.subckt s2sw vdd vss resp resn vrefp vrefn vcm trk sh b5 b4 b3 b2 b1 b0 topp topn bp32 bp16 bp8 bp4 bp2 bp1 bpt bpc bn32 bn16 bn8 bn4 bn2 bn1 bnt bnc

* switched legs on the residue
XL32 vdd vss resp resn vrefp vrefn trk b5 bp32 bn32 bpleg wi=2 wr=2 $ 0.3 pF leg, 1 ns on the residue, 0.2 ns to the references
XL16 vdd vss resp resn vrefp vrefn trk b4 bp16 bn16 bpleg wi=1 wr=1
XL8 vdd vss resp resn vrefp vrefn trk b3 bp8 bn8 bpleg wi=0.5 wr=0.5
XL4 vdd vss resp resn vrefp vrefn trk b2 bp4 bn4 bpleg wi=0.42 wr=0.42 $ kit minimum width from here down
XL2 vdd vss resp resn vrefp vrefn trk b1 bp2 bn2 bpleg wi=0.42 wr=0.42
XL1 vdd vss resp resn vrefp vrefn trk b0 bp1 bn1 bpleg wi=0.42 wr=0.42
XLT vdd vss resp resn vrefp vrefn trk vss bpt bnt bpleg wi=0.42 wr=0.42 $ termination, code input held at 0

* controls for the vcm half and the top plates
XC1N trkb trk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XC1P trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2N trkp trkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 4 um of gate per side
XC2P trkp trkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1N shb sh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS1P shb sh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2N shp shb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2P shp shb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcm half: on the residue while tracking, else on vcm
XVPA bpc trkp resp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.6 pF leg, 1 ns on the residue
XVPB bpc trkb resp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XVPC bpc trkb vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVPD bpc trkp vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XVNA bnc trkp resn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVNB bnc trkb resn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XVNC bnc trkb vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVND bnc trkp vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* top plates to vcm while tracking
XTPA topp shp vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.2 pF per side, 1.5 ns
XTPB topp shb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTNA topn shp vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNB topn shb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire loads
CWRP resp vss 20f
CWRN resn vss 20f
CWFP vrefp vss 30f
CWFN vrefn vss 30f
.ends s2sw
