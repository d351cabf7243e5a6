stage-1 tracking error against input level and slope, for the model fit
.include spice/stage1.sp

vdd vdd 0 {vdd}
xbias vdd 0 ibias bias

.include benches/references.inc

* differential sine, 0.8 v at the nyquist frequency to start with
vsp sp 0 sin(0.9 0.4 2.5meg)
rsp sp inp 100
vsn sn 0 sin(0.9 -0.4 2.5meg)
rsn sn inn 100

* top plates at vcm and the amplifier in reset throughout
* The input gates start in hold for 10 ns, because a bootstrapped gate charges
* its boost capacitor only while trk1 is low.
vsh1 sh1 0 {dvdd}
vtrk1 trk1 0 pwl(0 0 10n 0 10.1n {dvdd})
vrst rst 0 {dvdd}
vlow low 0 0

x1 vdd 0 inp inn vrefp vrefn vcm ibias trk1 low low low low low low low low sh1 rst low c1p c1n outp outn stage1
cloadp outp 0 1p
cloadn outn 0 1p

.option klu

.control
set num_threads=1
save v(sp) v(sn) v(vrefp) v(vrefn) v(x1.topp) v(x1.topn) v(x1.cfp) v(x1.cfn) v(x1.bph) v(x1.bnh) v(x1.bp16) v(x1.bn16) v(x1.bp8) v(x1.bn8) v(x1.bp4) v(x1.bn4) v(x1.bp2) v(x1.bn2) v(x1.bp1) v(x1.bn1) v(x1.bpt) v(x1.bnt)
let points = 0

* full scale at 2.5 mhz, full scale at 1.25 mhz, half scale at 2.5 mhz
let run = 0
while run < 3
  if run = 1
    alter @vsp[sin] = [ 0.9 0.4 1.25meg ]
    alter @vsn[sin] = [ 0.9 -0.4 1.25meg ]
  end
  if run = 2
    alter @vsp[sin] = [ 0.9 0.2 2.5meg ]
    alter @vsn[sin] = [ 0.9 -0.2 2.5meg ]
  end
  if run = 1
    tran 0.5n 0.91u 0 0.5n
  else
    tran 0.5n 0.51u 0 0.5n
  end
  let vin = v(sp) - v(sn)
  * charge that the top plates would hold if their switches opened now, over
  * the 32 sampling units: legs, cf, the half unit's swing about its reference
  * and 6.8 units of parasitics to ground, as in benches/noise_stages.inc
  let plates = (16*(v(x1.bp16) - v(x1.bn16)) + 8*(v(x1.bp8) - v(x1.bn8)) + 4*(v(x1.bp4) - v(x1.bn4)) + 2*(v(x1.bp2) - v(x1.bn2)) + (v(x1.bp1) - v(x1.bn1)) + (v(x1.bpt) - v(x1.bnt)))/32
  let charge = plates + (4*v(x1.cfp,x1.cfn) + 0.5*(v(x1.bph,x1.bnh) - v(vrefn,vrefp)) - 43.3*v(x1.topp,x1.topn))/32
  let top = v(x1.topp,x1.topn)
  linearize vin charge top
  if run = 0
    wrdata tracking0.dat vin charge top
  end
  if run = 1
    wrdata tracking1.dat vin charge top
  end
  if run = 2
    wrdata tracking2.dat vin charge top
  end
  let points = points + length(vin)
  let run = run + 1
end
echo "tracking_points = $&points"
.endc
.end
