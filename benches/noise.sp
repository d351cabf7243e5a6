sampling, residue amplifier and comparator noise, .noise estimates
.include spice/stage1.sp
.include spice/stage2.sp

* supplies and logic levels
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vhigh high 0 {dvdd}
vlow low 0 0

.include benches/references.inc

* stage 1 tracking the input through its 100 ohm driver
vsp sp 0 0.9 ac 1
rsp sp inp 100
vsn sn 0 0.9 ac 1
rsn sn inn 100
xbiastrack vdd 0 ibiastrack bias
xtrack vdd 0 inp inn vrefp vrefn vcm ibiastrack high low low low low low low high high low trackc1p trackc1n trackoutp trackoutn stage1

* charge frozen on each top plate at the sampling edge over the 32 sampling
* units: legs, cf, half unit and 6.8 units of parasitics to ground
bsampledp sampledp 0 v = (16*v(xtrack.topp,xtrack.bp16) + 8*v(xtrack.topp,xtrack.bp8) + 4*v(xtrack.topp,xtrack.bp4) +
+ 2*v(xtrack.topp,xtrack.bp2) + v(xtrack.topp,xtrack.bp1) + v(xtrack.topp,xtrack.bpt) +
+ 4*v(xtrack.topp,xtrack.cfp) + 0.5*v(xtrack.topp,xtrack.bph) + 6.8*v(xtrack.topp))/32
bsampledn sampledn 0 v = (16*v(xtrack.topn,xtrack.bn16) + 8*v(xtrack.topn,xtrack.bn8) + 4*v(xtrack.topn,xtrack.bn4) +
+ 2*v(xtrack.topn,xtrack.bn2) + v(xtrack.topn,xtrack.bn1) + v(xtrack.topn,xtrack.bnt) +
+ 4*v(xtrack.topn,xtrack.cfn) + 0.5*v(xtrack.topn,xtrack.bnh) + 6.8*v(xtrack.topn))/32

* stage 1 amplifying d1 = 16 with the half unit flipped, into the stage-2 load
xbiasamp vdd 0 ibiasamp bias
vhold hold 0 0.9 ac 1
xsw vdd 0 hold hold vrefp vrefn low high low low low low high bp16 bp8 bp4 bp2 bp1 bpt bph bn16 bn8 bn4 bn2 bn1 bnt bnh s1sw
xdac topp topn cfp cfn bp16 bp8 bp4 bp2 bp1 bpt bph bn16 bn8 bn4 bn2 bn1 bnt bnh 0 dac1
xamp vdd 0 ibiasamp vcm topp topn cfp cfn outp outn low low cm cm resamp
xcmp vdd 0 topp topn low c1p c1n comp
xload vdd 0 outp outn vrefp vrefn vcm high high low low low low low low low c2p c2n stage2

* dc paths for the summing nodes and the cmfb sense node
.include benches/amplify_dc.inc
* the refresh level is read from the amplifier's own replica
bref cmref 0 v = v(xamp.cmref)
xdc cmref vcm outp outn outp outn topp topn cm amplify_dc

* comparator clocked on a 1 mv input from the stage-1 top plates
vclk clocksource 0 pulse(0 {dvdd} 1n 100p 100p 4.9n 10n)
rclk clocksource clock 100
vcompp compsp 0 0.9005
vcompn compsn 0 0.8995
rcompp compsp compinp 500
rcompn compsn compinn 500
ccompp compinp 0 2.3p
ccompn compinn 0 2.3p
xcomp vdd 0 compinp compinn clock compoutp compoutn comp
cloadp compoutp 0 5f
cloadn compoutn 0 5f
.ic v(compoutp)=0 v(compoutn)={dvdd}

* the comp input stage with the clock high, drains held at the mid-window
* x-node voltage
vpaircm paircm 0 0.9
vdiff diff 0 0 ac 1
epairp gp paircm diff 0 0.5
epairn gn paircm diff 0 -0.5
xpair 0 vdd gp gn dp dn comp_input
vxnode xnode 0 1.5
vsensep xnode dp 0
vsensen xnode dn 0
hsensep currentp 0 vsensep 1k
hsensen currentn 0 vsensen 1k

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

* comp integration window: tail clock edge until the x-node difference peaks,
* where the nmos pair of the latch takes over
save v(vdd) v(xcomp.clkd) v(xcomp.xp) v(xcomp.xn)
tran 5p 12n
let half = v(vdd)[0]/2
let xdifference = v(xcomp.xn) - v(xcomp.xp)
let xslope = deriv(xdifference)
let xcm = (v(xcomp.xp) + v(xcomp.xn))/2
let tstart = -1
let trising = -1
let tstop = -1
meas tran tstart when v(xcomp.clkd)=half rise=2
let xpeak = -1
meas tran xpeak max xdifference from=tstart to=12n
if xpeak <= 0
  echo "noise: no comp x-node signal"
  quit 1
end
let xhalf = xpeak/2
meas tran trising when xdifference=xhalf rise=1 from=tstart
meas tran tstop when xslope=0 fall=1 from=trising
if tstart < 0 or trising < tstart or tstop < trising
  echo "noise: no comp integration window"
  quit 1
end
let window = tstop - tstart
let tmiddle = tstart + window/2
let xmiddle = -1
meas tran xmiddle find xcm at=tmiddle
if xmiddle < 0
  echo "noise: no comp x-node level"
  quit 1
end
set windowvalue = $&window
set xnodevalue = $&xmiddle

* the pair integrates its differential current over the window t, which
* weights its input-referred density by (sin(pi f t)/(pi f t))^2. the tran
* save list is dropped first, since it would leave the noise run without data.
delete all
alter vxnode dc=$xnodevalue
set lastplot = $curplot
noise v(currentp,currentn) vdiff dec 50 1k 1t
strcmp unchanged $curplot $lastplot
if $unchanged = 0
  echo "noise: comparator run failed"
  quit 1
end
setplot previous
let x = pi*frequency*$windowvalue
let weighted = inoise_spectrum^2 * (sin(x)/x)^2
let n = length(frequency)
let area = mean(0.5*(weighted[1,n-1] + weighted[0,n-2])*(frequency[1,n-1] - frequency[0,n-2]))*(n-1)
let comp_uv = 1e6*sqrt(area)

* referred to the converter input
let ktc_uv = 1e6*$sampledvalue
let ota_uv = 1e6*$amplifiedvalue/8
let comp1_uv = comp_uv/(32/43.3)
let comp2_uv = comp_uv/8/0.95
let window_ps = 1e12*$windowvalue
echo ktc_uv = $&ktc_uv
echo ota_uv = $&ota_uv
echo comp1_uv = $&comp1_uv
echo comp2_uv = $&comp2_uv
echo comp_uv = $&comp_uv
echo window_ps = $&window_ps
quit 0
.endc

.end
