* sampling and residue amplifier noise, .noise estimates: stage 1 tracking
* the input and stage 1 amplifying into the stage-2 load. the including deck
* supplies vdd and dvdd.
.include spice/stage1.sp
.include spice/stage2.sp

* logic levels
vhigh high 0 {dvdd}
vlow low 0 0

.include benches/references.inc

* stage 1 tracking the input through its 100 ohm driver
vsp sp 0 0.9 ac 1
rsp sp inp 100
vsn sn 0 0.9 ac 1
rsn sn inn 100
xbiastrack vdd 0 ibiastrack bias
xtrack vdd 0 inp inn vrefp vrefn vcm ibiastrack high low low low low low low low low high high low trackc1p trackc1n trackoutp trackoutn stage1

* the boost capacitors reach only capacitors and open switches while tracking;
* this holds their top plates at the level a hold phase leaves, 0.9 of the
* supply above the well (bootstrap bench). 1 Tohm with the 0.84 pF boost
* capacitor has its corner at 0.2 Hz, far below the 1 kHz start of every
* noise run. An inductor here made the comparator's transient, which runs on
* the same netlist, stop with a time step too small at ss_cold and ff_cold.
bboostp boostdcp 0 v = v(xtrack.xsw.wellp) + 0.9*v(vdd)
rboostp boostdcp xtrack.xsw.boostp 1e12
bboostn boostdcn 0 v = v(xtrack.xsw.welln) + 0.9*v(vdd)
rboostn boostdcn xtrack.xsw.boostn 1e12

* charge frozen on each top plate at the sampling edge over the 32 sampling
* units: legs, cf, half unit, dither or balance cell and 6.8 units of
* parasitics to ground
bsampledp sampledp 0 v = (16*v(xtrack.topp,xtrack.bp16) + 8*v(xtrack.topp,xtrack.bp8) + 4*v(xtrack.topp,xtrack.bp4) +
+ 2*v(xtrack.topp,xtrack.bp2) + v(xtrack.topp,xtrack.bp1) + v(xtrack.topp,xtrack.bpt) +
+ 4*v(xtrack.topp,xtrack.cfp) + 0.5*v(xtrack.topp,xtrack.bph) + 0.25*v(xtrack.topp,xtrack.bpd) + 6.8*v(xtrack.topp))/32
bsampledn sampledn 0 v = (16*v(xtrack.topn,xtrack.bn16) + 8*v(xtrack.topn,xtrack.bn8) + 4*v(xtrack.topn,xtrack.bn4) +
+ 2*v(xtrack.topn,xtrack.bn2) + v(xtrack.topn,xtrack.bn1) + v(xtrack.topn,xtrack.bnt) +
+ 4*v(xtrack.topn,xtrack.cfn) + 0.5*v(xtrack.topn,xtrack.bnh) + 0.25*v(xtrack.topn,vcm) + 6.8*v(xtrack.topn))/32

* stage 1 amplifying d1 = 16 with the half unit flipped, into the stage-2 load
xbiasamp vdd 0 ibiasamp bias
vhold hold 0 0.9 ac 1
xsw vdd 0 hold hold vrefp vrefn vcm low high low low low low high low low bp16 bp8 bp4 bp2 bp1 bpt bph bpd bn16 bn8 bn4 bn2 bn1 bnt bnh s1sw
xdac topp topn cfp cfn bp16 bp8 bp4 bp2 bp1 bpt bph bpd bn16 bn8 bn4 bn2 bn1 bnt bnh vcm 0 dac1
xamp vdd 0 ibiasamp vcm topp topn cfp cfn outp outn low low cm cm resamp
xcmp vdd 0 topp topn low c1p c1n comp
xload vdd 0 outp outn vrefp vrefn vcm high high low low low low low low low low low low c2p c2n stage2

* dc paths for the summing nodes and the cmfb sense node
.include benches/amplify_dc.inc
* the refresh level is read from the amplifier's own replica
bref cmref 0 v = v(xamp.cmref)
xdc cmref vcm outp outn outp outn topp topn cm amplify_dc

.nodeset v(ibiastrack)=0.78 v(ibiasamp)=0.78 v(cm)=0.75 v(outp)=0.9 v(outn)=0.9 v(topp)=0.9 v(topn)=0.9
.nodeset v(trackc1p)={dvdd} v(trackc1n)=0 v(c1p)={dvdd} v(c1n)=0 v(c2p)={dvdd} v(c2n)=0

.control
set num_threads=1

* operating points of both stage-1 copies
op
let trackcm = (v(xtrack.topp) + v(xtrack.topn))/2
let ampcm = (v(outp) + v(outn))/2
print v(ibiastrack) v(ibiasamp) trackcm v(xtrack.bp16) v(xtrack.bn16) ampcm v(outp,outn) v(cm) v(xamp.tail)
if (v(ibiastrack) < 0.5) | (v(ibiasamp) < 0.5) | (abs(trackcm - 0.9) > 0.02) | (abs(v(xtrack.bp16) - 0.9) > 0.02) | (abs(v(xtrack.bn16) - 0.9) > 0.02)
  echo "noise: track-phase operating point rejected"
  quit 1
end
if (ampcm < 0.7) | (ampcm > 1.1) | (abs(v(outp) - v(outn)) > 0.05) | (v(xamp.tail) < 0.1)
  echo "noise: amplify-phase operating point rejected"
  quit 1
end

* sampling noise, differential
set lastplot = $curplot
noise v(sampledp,sampledn) vsp dec 50 1k 1e11
strcmp unchanged $curplot $lastplot
if $unchanged = 0
  echo "noise: sampling run failed"
  quit 1
end
set sampledvalue = "$&onoise_total"

* amplifier noise at the output
set lastplot = $curplot
noise v(outp,outn) vhold dec 50 1k 1e11
strcmp unchanged $curplot $lastplot
if $unchanged = 0
  echo "noise: amplifier run failed"
  quit 1
end
set amplifiedvalue = "$&onoise_total"

* referred to the converter input
let ktc_uv = 1e6*$sampledvalue
let ota_uv = 1e6*$amplifiedvalue/8
echo ktc_uv = $&ktc_uv
echo ota_uv = $&ota_uv
.endc
