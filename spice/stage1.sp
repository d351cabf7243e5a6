* stage 1: sampling array, its sar switches, residue amplifier and comp1
.subckt stage1 vdd vss inp inn vrefp vrefn vcm ibias trk b4 b3 b2 b1 b0 hb dp dm sh rst clk1 c1p c1n outp outn
xsw vdd vss inp inn vrefp vrefn vcm trk b4 b3 b2 b1 b0 hb dp dm bp16 bp8 bp4 bp2 bp1 bpt bph bpd bn16 bn8 bn4 bn2 bn1 bnt bnh s1sw
xdac topp topn cfp cfn bp16 bp8 bp4 bp2 bp1 bpt bph bpd bn16 bn8 bn4 bn2 bn1 bnt bnh vcm vss dac1
xamp vdd vss ibias vcm topp topn cfp cfn outp outn sh rst cm cm resamp
xcmp vdd vss topp topn clk1 c1p c1n comp
.ends stage1
