stage-1 sampled charge at 5 MS/s timing, dc inputs then a near-nyquist sine at chosen phases
.include spice/stage1.sp

vdd vdd 0 {vdd}
xbias vdd 0 ibias bias

.include benches/references.inc

* input: a dc level plus a sine whose phase and amplitude step only while the
* gates are open, so every tracking window sees a clean sine segment
bsp sp 0 v = 0.9 + 0.5*(v(level) + v(amplitude)*sin(2*pi*{fsine}*time + v(phase)))
bsn sn 0 v = 0.9 - 0.5*(v(level) + v(amplitude)*sin(2*pi*{fsine}*time + v(phase)))
rsp sp inp 100
rsn sn inn 100

* comp1 stays in reset and the amplifier in its reset phase: the top plates
* are read before the first decision, and nothing is amplified
vrst rst 0 {dvdd}
vlow low 0 0

x1 vdd 0 inp inn vrefp vrefn vcm ibias trk1 b4 b3 b2 b1 b0 hb low low sh1 rst low c1p c1n outp outn stage1
cloadp outp 0 1p
cloadn outn 0 1p

* the logic lines and the input's steps follow, written by dorsap.frontend

.option klu

.control
set num_threads=1
save v(sp) v(sn) v(x1.topp) v(x1.topn) v(x1.bp16) v(x1.bn16) v(x1.bp8) v(x1.bn8) v(x1.bp4) v(x1.bn4) v(x1.bp2) v(x1.bn2) v(x1.bp1) v(x1.bn1) v(x1.bpt) v(x1.bnt)
tran 0.1n $&tstop 0 0.5n
let vin = v(sp) - v(sn)
let plates = (16*(v(x1.bp16) - v(x1.bn16)) + 8*(v(x1.bp8) - v(x1.bn8)) + 4*(v(x1.bp4) - v(x1.bn4)) + 2*(v(x1.bp2) - v(x1.bn2)) + (v(x1.bp1) - v(x1.bn1)) + (v(x1.bpt) - v(x1.bnt)))/32
let top = v(x1.topp) - v(x1.topn)
wrdata frontend.dat vin plates top
let frontend_points = length(vin)
echo "frontend_points = $&frontend_points"
.endc
.end
