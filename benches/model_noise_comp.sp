comparator noise for the model, .noise estimate over its own transient

* supplies
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

.include benches/noise_comp.inc

.end
