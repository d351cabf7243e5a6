sampling, residue amplifier and comparator noise, .noise estimates

* supplies
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

.include benches/noise_stages.inc
.include benches/noise_comp.inc

.end
