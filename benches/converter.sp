dorsap converter at 5 MS/s on transistors, 8 dc inputs
.param tclk = 10n
.include benches/converter.inc
.end
