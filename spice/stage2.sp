* stage 2: residue sampling array, its sar switches and comp2
.subckt stage2 vdd vss resp resn vrefp vrefn vcm trk sh b5 b4 b3 b2 b1 b0 sd2 sd1 sd0 clk2 c2p c2n
xsw vdd vss resp resn vrefp vrefn vcm trk sh b5 b4 b3 b2 b1 b0 sd2 sd1 sd0 topp topn bp32 bp16 bp8 bp4 bp2 bp1 bpt bpc bpd2 bpd1 bpd0 bn32 bn16 bn8 bn4 bn2 bn1 bnt bnc s2sw
xdac topp topn bp32 bp16 bp8 bp4 bp2 bp1 bpt bpc bpd2 bpd1 bpd0 bn32 bn16 bn8 bn4 bn2 bn1 bnt bnc vss dac2
xcmp vdd vss topp topn clk2 c2p c2n comp
.ends stage2
