* stage-1 array: 32 sampling units, centering half unit, cf and the dither cell per side
.subckt dac1 topp topn cfp cfn bp16 bp8 bp4 bp2 bp1 bpt bph bpd bn16 bn8 bn4 bn2 bn1 bnt bnh bnd vss

* p side
XCp16_0_0 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 2.5 um cell, 14 fF; four cells a unit, one instance a cell so each draws its own mismatch
XCp16_0_1 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_0_2 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_0_3 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_1_0 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_1_1 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_1_2 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_1_3 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_2_0 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_2_1 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_2_2 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_2_3 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_3_0 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_3_1 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_3_2 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_3_3 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_4_0 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_4_1 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_4_2 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_4_3 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_5_0 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_5_1 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_5_2 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_5_3 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_6_0 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_6_1 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_6_2 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_6_3 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_7_0 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_7_1 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_7_2 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_7_3 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_8_0 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_8_1 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_8_2 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_8_3 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_9_0 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_9_1 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_9_2 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_9_3 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_10_0 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_10_1 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_10_2 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_10_3 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_11_0 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_11_1 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_11_2 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_11_3 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_12_0 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_12_1 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_12_2 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_12_3 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_13_0 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_13_1 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_13_2 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_13_3 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_14_0 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_14_1 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_14_2 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_14_3 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_15_0 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_15_1 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_15_2 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp16_15_3 topp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_0_0 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_0_1 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_0_2 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_0_3 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_1_0 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_1_1 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_1_2 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_1_3 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_2_0 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_2_1 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_2_2 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_2_3 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_3_0 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_3_1 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_3_2 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_3_3 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_4_0 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_4_1 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_4_2 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_4_3 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_5_0 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_5_1 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_5_2 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_5_3 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_6_0 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_6_1 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_6_2 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_6_3 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_7_0 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_7_1 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_7_2 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp8_7_3 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp4_0_0 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp4_0_1 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp4_0_2 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp4_0_3 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp4_1_0 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp4_1_1 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp4_1_2 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp4_1_3 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp4_2_0 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp4_2_1 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp4_2_2 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp4_2_3 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp4_3_0 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp4_3_1 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp4_3_2 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp4_3_3 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp2_0_0 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp2_0_1 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp2_0_2 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp2_0_3 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp2_1_0 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp2_1_1 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp2_1_2 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp2_1_3 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp1_0_0 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp1_0_1 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp1_0_2 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCp1_0_3 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCpt_0_0 topp bpt sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCpt_0_1 topp bpt sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCpt_0_2 topp bpt sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCpt_0_3 topp bpt sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCph topp bph sky130_fd_pr__cap_mim_m3_1 w=5 l=2.59 $ one plate, half the extracted four-cell unit at tt, whose cells carry more edge term than this plate, 28 fF
XCpd topp bpd sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ dither cell, a quarter unit by count at every capacitor corner
XCpf_0_0 topp cfp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf is 4 units, so the gain of 8 is a count of cells
XCpf_0_1 topp cfp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCpf_0_2 topp cfp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCpf_0_3 topp cfp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCpf_1_0 topp cfp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCpf_1_1 topp cfp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCpf_1_2 topp cfp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCpf_1_3 topp cfp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCpf_2_0 topp cfp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCpf_2_1 topp cfp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCpf_2_2 topp cfp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCpf_2_3 topp cfp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCpf_3_0 topp cfp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCpf_3_1 topp cfp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCpf_3_2 topp cfp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCpf_3_3 topp cfp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell

* n side
XCn16_0_0 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_0_1 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_0_2 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_0_3 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_1_0 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_1_1 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_1_2 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_1_3 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_2_0 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_2_1 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_2_2 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_2_3 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_3_0 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_3_1 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_3_2 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_3_3 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_4_0 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_4_1 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_4_2 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_4_3 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_5_0 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_5_1 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_5_2 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_5_3 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_6_0 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_6_1 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_6_2 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_6_3 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_7_0 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_7_1 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_7_2 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_7_3 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_8_0 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_8_1 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_8_2 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_8_3 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_9_0 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_9_1 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_9_2 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_9_3 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_10_0 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_10_1 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_10_2 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_10_3 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_11_0 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_11_1 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_11_2 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_11_3 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_12_0 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_12_1 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_12_2 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_12_3 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_13_0 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_13_1 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_13_2 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_13_3 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_14_0 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_14_1 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_14_2 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_14_3 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_15_0 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_15_1 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_15_2 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn16_15_3 topn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_0_0 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_0_1 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_0_2 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_0_3 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_1_0 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_1_1 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_1_2 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_1_3 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_2_0 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_2_1 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_2_2 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_2_3 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_3_0 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_3_1 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_3_2 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_3_3 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_4_0 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_4_1 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_4_2 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_4_3 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_5_0 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_5_1 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_5_2 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_5_3 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_6_0 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_6_1 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_6_2 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_6_3 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_7_0 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_7_1 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_7_2 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn8_7_3 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn4_0_0 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn4_0_1 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn4_0_2 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn4_0_3 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn4_1_0 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn4_1_1 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn4_1_2 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn4_1_3 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn4_2_0 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn4_2_1 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn4_2_2 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn4_2_3 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn4_3_0 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn4_3_1 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn4_3_2 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn4_3_3 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn2_0_0 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn2_0_1 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn2_0_2 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn2_0_3 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn2_1_0 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn2_1_1 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn2_1_2 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn2_1_3 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn1_0_0 topn bn1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn1_0_1 topn bn1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn1_0_2 topn bn1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCn1_0_3 topn bn1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCnt_0_0 topn bnt sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCnt_0_1 topn bnt sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCnt_0_2 topn bnt sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCnt_0_3 topn bnt sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cell
XCnh topn bnh sky130_fd_pr__cap_mim_m3_1 w=5 l=2.59 $ as the p side half unit
XCnd topn bnd sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ balance cell, its plate held at vcm, so both top plates carry the same capacitance
XCnf_0_0 topn cfn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCnf_0_1 topn cfn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCnf_0_2 topn cfn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCnf_0_3 topn cfn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCnf_1_0 topn cfn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCnf_1_1 topn cfn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCnf_1_2 topn cfn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCnf_1_3 topn cfn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCnf_2_0 topn cfn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCnf_2_1 topn cfn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCnf_2_2 topn cfn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCnf_2_3 topn cfn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCnf_3_0 topn cfn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCnf_3_1 topn cfn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCnf_3_2 topn cfn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell
XCnf_3_3 topn cfn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ cf cell

.ends dac1
