dorsap converter at 10 MS/s on transistors, 8 dc inputs
.param tclk = 5n
.include benches/converter.inc
.end
