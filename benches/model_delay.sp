stage-1 sampling delay after the sh1 edge, from a rising and a falling ramp, for the model fit
.include spice/stage1.sp

vdd vdd 0 {vdd}
xbias vdd 0 ibias bias

.include benches/references.inc

* differential ramp of 12.6 v/us, the full-scale nyquist slope, through 0 v
* at the middle of the sh1 edge (40.05 ns)
vsp sp 0 pwl(0 0.64769 40.05n 0.9 45n 0.931185)
rsp sp inp 100
vsn sn 0 pwl(0 1.15231 40.05n 0.9 45n 0.868815)
rsn sn inn 100

* hold for 10 ns, then tracking as in a conversion; the top plates open at 40 ns
vsh1 sh1 0 pwl(0 {dvdd} 40n {dvdd} 40.1n 0)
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

* rising ramp
tran 0.1n 42.1n 0 0.02n
* charge held on the top plates, as in the tracking deck, read twice after
* the edge: it moves between the two only as far as its top-plate weight is off
let vin = v(sp) - v(sn)
let plates = (16*(v(x1.bp16) - v(x1.bn16)) + 8*(v(x1.bp8) - v(x1.bn8)) + 4*(v(x1.bp4) - v(x1.bn4)) + 2*(v(x1.bp2) - v(x1.bn2)) + (v(x1.bp1) - v(x1.bn1)) + (v(x1.bpt) - v(x1.bnt)))/32
let charge = plates + (4*v(x1.cfp,x1.cfn) + 0.5*(v(x1.bph,x1.bnh) - v(vrefn,vrefp)) - 43.3*v(x1.topp,x1.topn))/32
meas tran rise_level find vin at=40.05n
meas tran rise_early find vin at=39.05n
meas tran rise_late find vin at=41.05n
let top = v(x1.topp,x1.topn)
meas tran rise_held find charge at=41.05n
meas tran rise_held_later find charge at=42.05n
meas tran rise_top find top at=41.05n
meas tran rise_top_later find top at=42.05n
let rise_slope = (rise_late - rise_early)/2e-9
echo "delay_rise_level = $&rise_level"
echo "delay_rise_slope = $&rise_slope"
echo "delay_rise_held = $&rise_held"
echo "delay_rise_held_later = $&rise_held_later"
echo "delay_rise_top = $&rise_top"
echo "delay_rise_top_later = $&rise_top_later"

* falling ramp
alter @vsp[pwl] = [ 0 1.15231 40.05n 0.9 45n 0.868815 ]
alter @vsn[pwl] = [ 0 0.64769 40.05n 0.9 45n 0.931185 ]
tran 0.1n 42.1n 0 0.02n
let vin = v(sp) - v(sn)
let plates = (16*(v(x1.bp16) - v(x1.bn16)) + 8*(v(x1.bp8) - v(x1.bn8)) + 4*(v(x1.bp4) - v(x1.bn4)) + 2*(v(x1.bp2) - v(x1.bn2)) + (v(x1.bp1) - v(x1.bn1)) + (v(x1.bpt) - v(x1.bnt)))/32
let charge = plates + (4*v(x1.cfp,x1.cfn) + 0.5*(v(x1.bph,x1.bnh) - v(vrefn,vrefp)) - 43.3*v(x1.topp,x1.topn))/32
meas tran fall_level find vin at=40.05n
meas tran fall_early find vin at=39.05n
meas tran fall_late find vin at=41.05n
let top = v(x1.topp,x1.topn)
meas tran fall_held find charge at=41.05n
meas tran fall_held_later find charge at=42.05n
meas tran fall_top find top at=41.05n
meas tran fall_top_later find top at=42.05n
let fall_slope = (fall_late - fall_early)/2e-9
echo "delay_fall_level = $&fall_level"
echo "delay_fall_slope = $&fall_slope"
echo "delay_fall_held = $&fall_held"
echo "delay_fall_held_later = $&fall_held_later"
echo "delay_fall_top = $&fall_top"
echo "delay_fall_top_later = $&fall_top_later"
.endc
.end
