* one differential bottom-plate leg: input gate while tracking, else the code
.subckt bpleg vdd vss inp inn vrefp vrefn trk b botp botn wi=1 wr=0.5

* local controls
XI1N trkb trk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverters, the bridge edge is 100 ps
XI1P trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nmos
XI2N trkp trkb vss vss sky130_fd_pr__nfet_01v8 w={max(0.5,wi/4)} l=0.15 ad={0.29*max(0.5,wi/4)} as={0.29*max(0.5,wi/4)} pd={2*max(0.5,wi/4)+0.58} ps={2*max(0.5,wi/4)+0.58} $ gate drive scales with the input gate
XI2P trkp trkb vdd vdd sky130_fd_pr__pfet_01v8 w={max(1,wi/2)} l=0.15 ad={0.29*max(1,wi/2)} as={0.29*max(1,wi/2)} pd={2*max(1,wi/2)+0.58} ps={2*max(1,wi/2)+0.58} $ twice the nmos
XI3N trkn trkp vss vss sky130_fd_pr__nfet_01v8 w={max(0.5,wi/4)} l=0.15 ad={0.29*max(0.5,wi/4)} as={0.29*max(0.5,wi/4)} pd={2*max(0.5,wi/4)+0.58} ps={2*max(0.5,wi/4)+0.58} $ same as xi2n
XI3P trkn trkp vdd vdd sky130_fd_pr__pfet_01v8 w={max(1,wi/2)} l=0.15 ad={0.29*max(1,wi/2)} as={0.29*max(1,wi/2)} pd={2*max(1,wi/2)+0.58} ps={2*max(1,wi/2)+0.58} $ twice the nmos
XI4N bb b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum, light load on the bridge
XI4P bb b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nmos

* p side: vrefp gate = nand(trkb, b), vrefn gate = nor(trk, b)
XG1N gpp trkb g1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the inverter nmos
XG2N g1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the inverter nmos
XG1P gpp trkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one reference gate
XG2P gpp b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one reference gate
XG3N gpn trk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum, parallel pair
XG4N gpn b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum, parallel pair
XG3P g2 trk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pmos twice as wide
XG4P gpn b g2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pmos twice as wide

* n side: the same with bb
XH1N gnp trkb h1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xg1n
XH2N h1 bb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xg2n
XH1P gnp trkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xg1p
XH2P gnp bb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xg2p
XH3N gnn trk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xg3n
XH4N gnn bb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xg4n
XH3P h2 trk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xg3p
XH4P gnn bb h2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xg4p

* input gates, lvt because the input sits near mid-rail
XTPN botp trkp inp vss sky130_fd_pr__nfet_01v8_lvt w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58} $ wi scales with the leg's capacitance for equal time constants
XTPP botp trkn inp vdd sky130_fd_pr__pfet_01v8_lvt w={2*wi} l=0.35 ad={0.58*wi} as={0.58*wi} pd={4*wi+0.58} ps={4*wi+0.58} $ twice the nmos, lvt pmos needs l >= 0.35
XTNN botn trkp inn vss sky130_fd_pr__nfet_01v8_lvt w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58} $ matched to xtpn
XTNP botn trkn inn vdd sky130_fd_pr__pfet_01v8_lvt w={2*wi} l=0.35 ad={0.58*wi} as={0.58*wi} pd={4*wi+0.58} ps={4*wi+0.58} $ matched to xtpp

* reference switches
XRPP botp gpp vrefp vdd sky130_fd_pr__pfet_01v8_lvt w={2*wr} l=0.35 ad={0.58*wr} as={0.58*wr} pd={4*wr+0.58} ps={4*wr+0.58} $ lvt: a standard pmos has 0.15 V overdrive from 1.3 V at ss_cold
XRPN botp gpn vrefn vss sky130_fd_pr__nfet_01v8 w={wr} l=0.15 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58} $ 1.1 V gate drive from 0.5 V is enough for a standard nmos
XRNP botn gnp vrefp vdd sky130_fd_pr__pfet_01v8_lvt w={2*wr} l=0.35 ad={0.58*wr} as={0.58*wr} pd={4*wr+0.58} ps={4*wr+0.58} $ matched to xrpp
XRNN botn gnn vrefn vss sky130_fd_pr__nfet_01v8 w={wr} l=0.15 ad={0.29*wr} as={0.29*wr} pd={2*wr+0.58} ps={2*wr+0.58} $ matched to xrpn
.ends bpleg
