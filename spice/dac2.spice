* stage-2 array: 128 units per side, 64 switched and 64 returned to vcm, three of
* the p side's vcm units split off as the dither groups
.subckt dac2 topp topn bp32 bp16 bp8 bp4 bp2 bp1 bpt bpc bpd2 bpd1 bpd0 bn32 bn16 bn8 bn4 bn2 bn1 bnt bnc vss

* p side
XCp32 topp bp32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32 mult=32 $ smallest drawn mim, 9.25 fF; mult keeps the group's mismatch right
XCp16 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 mult=16 $ unit group
XCp8 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8 $ unit group
XCp4 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 mult=4 $ unit group
XCp2 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2 $ unit group
XCp1 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one unit
XCpt topp bpt sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ termination, one unit
XCpc topp bpc sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=61 mult=61 $ the unswitched half less the dither groups' three units
XCpd2 topp bpd2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2 $ dither group: two units moved to vrefn are half a stage-2 step
XCpd1 topp bpd1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ dither group: one unit, a quarter step
XCpd0 topp bpd0 sky130_fd_pr__cap_mim_m3_1 w=1 l=2 $ dither group: nominally an eighth step, 0.134 step at tt with the edge term

* n side
XCn32 topn bn32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32 mult=32 $ as xcp32
XCn16 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 mult=16 $ as xcp16
XCn8 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8 $ as xcp8
XCn4 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 mult=4 $ as xcp4
XCn2 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2 $ as xcp2
XCn1 topn bn1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one unit
XCnt topn bnt sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ termination, one unit
XCnc topn bnc sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=64 mult=64 $ the unswitched half, so a unit step is half the reference
XCnd0 topn bnc sky130_fd_pr__cap_mim_m3_1 w=1 l=2 $ matches xcpd0, so both top plates carry the same capacitance

* estimated wire loads: top-plate routing, bottom plates to substrate
CWTP topp vss 20f
CWTN topn vss 20f
CWBP32 bp32 vss 20f
CWBP16 bp16 vss 10f
CWBP8 bp8 vss 6f
CWBP4 bp4 vss 4f
CWBP2 bp2 vss 3f
CWBP1 bp1 vss 2f
CWBPT bpt vss 2f
CWBPC bpc vss 36f
CWBPD2 bpd2 vss 3f
CWBPD1 bpd1 vss 2f
CWBPD0 bpd0 vss 2f
CWBN32 bn32 vss 20f
CWBN16 bn16 vss 10f
CWBN8 bn8 vss 6f
CWBN4 bn4 vss 4f
CWBN2 bn2 vss 3f
CWBN1 bn1 vss 2f
CWBNT bnt vss 2f
CWBNC bnc vss 38f
.ends dac2
