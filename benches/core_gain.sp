drawn residue amplifier open-loop gain, bias current from the bench
vdd vdd 0 {vdd}

* the reference's nominal 20 uA, so that only the drawn cell is judged
ibias vdd ibias 20u

.include benches/open_loop.inc
.end
