* stage 1 with its stage-2 load through one conversion: track, forced code, half unit, amplify
.include spice/stage1.sp
.include spice/stage2.sp

vdd vdd 0 {vdd}
xbias vdd 0 ibias bias

.include benches/references.inc

* input driver, 100 ohm per side
vsp sp 0 {0.9+vin/2}
rsp sp inp 100
vsn sn 0 {0.9-vin/2}
rsn sn inn 100

* logic lines, 100 ps edges: sample at 40 ns, code at 45 ns, half unit at 95 ns, amplify from 100 ns
vsh1 sh1 0 pwl(0 {dvdd} 40n {dvdd} 40.1n 0)
vtrk1 trk1 0 pwl(0 0 5n 0 5.1n {dvdd} 45n {dvdd} 45.1n 0) $ hold first, which charges the boost capacitors
vb4 b4 0 pwl(0 0 45n 0 45.1n {dvdd*d4})
vb3 b3 0 pwl(0 0 45n 0 45.1n {dvdd*d3})
vb2 b2 0 pwl(0 0 45n 0 45.1n {dvdd*d2})
vb1 b1 0 pwl(0 0 45n 0 45.1n {dvdd*d1})
vb0 b0 0 pwl(0 0 45n 0 45.1n {dvdd*d0})
vhb hb 0 pwl(0 0 95n 0 95.1n {dvdd})
* dither lines low; a deck that dithers raises one with the half unit
vdp dp 0 pwl(0 0 95n 0 95.1n 0)
vdm dm 0 pwl(0 0 95n 0 95.1n 0)
vrst rst 0 pwl(0 {dvdd} 100n {dvdd} 100.1n 0)
vlow low 0 0

* stage 2 samples at 10 ns and holds its code until amplification starts, as
* it holds the previous conversion's code until c10 rise in the converter
vsh2 sh2 0 pwl(0 {dvdd} 10n {dvdd} 10.1n 0 100n 0 100.1n {dvdd})
vtrk2 trk2 0 pwl(0 {dvdd} 15n {dvdd} 15.1n 0 100n 0 100.1n {dvdd})
vcode2 code2 0 {dvdd*code2}

x1 vdd 0 inp inn vrefp vrefn vcm ibias trk1 b4 b3 b2 b1 b0 hb dp dm sh1 rst low c1p c1n outp outn stage1
x2 vdd 0 outp outn vrefp vrefn vcm trk2 sh2 code2 code2 code2 code2 code2 code2 low low low low c2p c2n stage2
