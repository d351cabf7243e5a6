stage-1 tracking error against input level and slope, for the model fit
.include spice/stage1.sp

vdd vdd 0 {vdd}
xbias vdd 0 ibias bias

.include benches/references.inc

* 0.8 v differential sine at 1 mhz, four times the slope of the -1 dbfs test tone
.param ftrack = 1meg
vsp sp 0 sin(0.9 0.4 {ftrack})
rsp sp inp 100
vsn sn 0 sin(0.9 -0.4 {ftrack})
rsn sn inn 100

* tracking throughout: top plates at vcm, bottom plates on the input, amplifier in reset
vsh1 sh1 0 {dvdd}
vtrk1 trk1 0 {dvdd}
vrst rst 0 {dvdd}
vlow low 0 0

x1 vdd 0 inp inn vrefp vrefn vcm ibias trk1 low low low low low low sh1 rst low c1p c1n outp outn stage1
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
save v(sp) v(sn) v(x1.bp16) v(x1.bn16) v(x1.bp8) v(x1.bn8) v(x1.bp4) v(x1.bn4) v(x1.bp2) v(x1.bn2) v(x1.bp1) v(x1.bn1) v(x1.bpt) v(x1.bnt)
tran 0.5n 1.5u 0 0.5n
let vin = v(sp) - v(sn)
let plates = (16*(v(x1.bp16) - v(x1.bn16)) + 8*(v(x1.bp8) - v(x1.bn8)) + 4*(v(x1.bp4) - v(x1.bn4)) + 2*(v(x1.bp2) - v(x1.bn2)) + (v(x1.bp1) - v(x1.bn1)) + (v(x1.bpt) - v(x1.bnt)))/32
linearize vin plates
wrdata tracking.dat vin plates
let tracking_points = length(vin)
echo "tracking_points = $&tracking_points"
.endc
.end
