residue amplifier open-loop gain
vdd vdd 0 {vdd}
xbias vdd 0 ibias bias

.include benches/open_loop.inc
.end
