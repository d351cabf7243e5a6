* stage-1 array: 32 sampling units, centering half unit and cf per side
.subckt dac1 topp topn cfp cfn bp16 bp8 bp4 bp2 bp1 bpt bph bn16 bn8 bn4 bn2 bn1 bnt bnh vss

* p side
XCp16_0 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 5 um unit, 53 fF; one instance a unit so each draws its own mismatch
XCp16_1 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp16_2 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp16_3 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp16_4 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp16_5 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp16_6 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp16_7 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp16_8 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp16_9 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp16_10 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp16_11 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp16_12 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp16_13 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp16_14 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp16_15 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp8_0 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp8_1 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp8_2 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp8_3 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp8_4 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp8_5 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp8_6 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp8_7 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp4_0 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp4_1 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp4_2 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp4_3 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp2_0 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp2_1 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCp1_0 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCpt_0 topp bpt sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ termination unit
XCph topp bph sky130_fd_pr__cap_mim_m3_1 w=5 l=2.425 $ half the unit area incl. the 0.15 um edge term, 26.5 fF
XCpf_0 topp cfp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ cf is 4 units, so the gain of 8 is a unit ratio
XCpf_1 topp cfp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ cf unit
XCpf_2 topp cfp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ cf unit
XCpf_3 topp cfp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ cf unit

* n side
XCn16_0 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn16_1 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn16_2 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn16_3 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn16_4 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn16_5 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn16_6 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn16_7 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn16_8 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn16_9 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn16_10 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn16_11 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn16_12 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn16_13 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn16_14 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn16_15 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn8_0 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn8_1 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn8_2 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn8_3 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn8_4 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn8_5 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn8_6 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn8_7 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn4_0 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn4_1 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn4_2 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn4_3 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn2_0 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn2_1 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCn1_0 topn bn1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCnt_0 topn bnt sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ termination unit
XCnh topn bnh sky130_fd_pr__cap_mim_m3_1 w=5 l=2.425 $ as the p side half unit
XCnf_0 topn cfn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ cf unit
XCnf_1 topn cfn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ cf unit
XCnf_2 topn cfn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ cf unit
XCnf_3 topn cfn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ cf unit

.ends dac1
