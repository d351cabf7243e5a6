* stage-1 bottom-plate switches
.subckt s1sw vdd vss inp inn vrefp vrefn trk b4 b3 b2 b1 b0 hb bp16 bp8 bp4 bp2 bp1 bpt bph bn16 bn8 bn4 bn2 bn1 bnt bnh

* sampling legs, gate widths in proportion to the leg capacitance
XL16 vdd vss inp inn vrefp vrefn trk b4 bp16 bn16 bpleg wi=8 wr=4 $ 0.85 pF leg: 1.6 kohm gate at ss_cold, 1.3 ns
XL8 vdd vss inp inn vrefp vrefn trk b3 bp8 bn8 bpleg wi=4 wr=2 $ half of xl16
XL4 vdd vss inp inn vrefp vrefn trk b2 bp4 bn4 bpleg wi=2 wr=1 $ quarter of xl16
XL2 vdd vss inp inn vrefp vrefn trk b1 bp2 bn2 bpleg wi=1 wr=0.5 $ eighth of xl16
XL1 vdd vss inp inn vrefp vrefn trk b0 bp1 bn1 bpleg wi=0.5 wr=0.42 $ kit minimum width
XLT vdd vss inp inn vrefp vrefn trk vss bpt bnt bpleg wi=0.5 wr=0.42 $ termination, code input held at 0

* centering half unit, never on the input
XH1N hbb hb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum, light load on the bridge
XH1P hbb hb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nmos
XH2N hbp hbb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives two minimum gates
XH2P hbp hbb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nmos
XHPP bph hbb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half-unit load, 26 fF
XHPN bph hbb vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kit minimum, well under 1 ns with the 26 fF half unit
XHNP bnh hbp vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to xhpp
XHNN bnh hbp vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xhpn

* estimated wire loads: input and reference buses across the array
CWIP inp vss 30f
CWIN inn vss 30f
CWRP vrefp vss 40f
CWRN vrefn vss 40f
.ends s1sw
