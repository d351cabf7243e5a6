residue amplifier loop gain, differential and common mode, amplify phase
.include spice/stage2.sp

vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
xbias vdd 0 ibias bias

.include benches/references.inc

* amplify phase with d1 = 16 and the half unit flipped
vtrk trk 0 0
vsh sh 0 0
vrst rst 0 0
vb4 b4 0 {dvdd}
vb0 b0 0 0
vhb hb 0 {dvdd}
vclk clk 0 0
vinp inp 0 0.9
vinn inn 0 0.9

xsw vdd 0 inp inn vrefp vrefn vcm trk b4 b0 b0 b0 b0 hb b0 b0 bp16 bp8 bp4 bp2 bp1 bpt bph bpd bn16 bn8 bn4 bn2 bn1 bnt bnh s1sw
xdac yp yn cfp cfn bp16 bp8 bp4 bp2 bp1 bpt bph bpd bn16 bn8 bn4 bn2 bn1 bnt bnh vcm 0 dac1
xamp vdd 0 ibias vcm xp xn cfp cfn outp outn sh rst cmy cmx resamp
xcmp vdd 0 yp yn clk c1p c1n comp

* stage-2 load tracking the residue
vtrk2 trk2 0 {dvdd}
xs2 vdd 0 outp outn vrefp vrefn vcm trk2 trk2 b0 b0 b0 b0 b0 b0 b0 b0 b0 clk c2p c2n stage2

* loop breaks: differential at the ota gates, common mode at the cmfb gate
vip xp yp dc 0 ac 0.5
vin xn yn dc 0 ac -0.5
iip 0 xp dc 0 ac 0
iin 0 xn dc 0 ac 0
vic cmx cmy dc 0 ac 0
iic 0 cmx dc 0 ac 0

* dc paths for nodes that only capacitors reach
.include benches/amplify_dc.inc
* the refresh level is read from the amplifier's own replica
bref cmref 0 v = v(xamp.cmref)
xdc cmref vcm outp outn outp outn yp yn cmy amplify_dc

.nodeset v(ibias)=0.78 v(cmy)=0.75 v(cmx)=0.75 v(outp)=0.9 v(outn)=0.9 v(yp)=0.9 v(yn)=0.9

.control
set num_threads=1
op
let ocm = (v(outp)+v(outn))/2
print v(ibias) v(outp) v(outn) v(yp) v(cmy)
if (v(ibias) < 0.5) | (ocm < 0.7) | (ocm > 1.1)
  echo "operating point rejected"
  quit 1
end

* differential, voltage then current injection
ac dec 20 1e3 1e10
let tv = -(v(yp)-v(yn))/(v(xp)-v(xn))
let av = (v(outp)-v(outn))/(v(xp)-v(xn))
alter vip acmag=0
alter vin acmag=0
alter iip acmag=0.5
alter iin acmag=-0.5
ac dec 20 1e3 1e10
let inet = (i(vip)-i(vin))/2
let ti = inet/(0.5 - inet)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac dm_dc_db find tdb at=1e3
meas ac dm_ugf when tdb=0
meas ac dm_ph find tph at=dm_ugf
let pm = 180 + dm_ph
let beta = mag(t)/mag(ac1.av)
meas ac beta_mid find beta at=1e5

* common mode
alter iip acmag=0
alter iin acmag=0
alter vic acmag=1
ac dec 20 1e3 1e10
let tvc = -v(cmy)/v(cmx)
alter vic acmag=0
alter iic acmag=1
ac dec 20 1e3 1e10
let inc = i(vic)
let tic = inc/(1 - inc)
let tc = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac cm_dc_db find tcdb at=1e3
meas ac cm_ugf when tcdb=0
meas ac cm_ph find tcph at=cm_ugf
let cmpm = 180 + cm_ph

echo "pm_deg = $&ac2.pm"
echo "cm_pm_deg = $&cmpm"
echo "crossover_hz = $&ac2.dm_ugf"
echo "loop_dc_db = $&ac2.dm_dc_db"
echo "beta = $&ac2.beta_mid"
echo "cm_crossover_hz = $&cm_ugf"
.endc
.end
