sampling and residue amplifier noise for the model, .noise estimates

* supplies
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

.include benches/noise_stages.inc

.end
