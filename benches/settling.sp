residue settling at the end of one 5 MS/s amplify phase, 0.4 V output step
.include spice/stage1.sp
.include spice/stage2.sp
.option reltol=1e-5

vdd vdd 0 {vdd}
xbias vdd 0 ibias bias

* references: 10 ohm, 100 pF at each pin
vrp rpx 0 1.3
rrp rpx vrefp 10
crp vrefp 0 100p
vrn rnx 0 0.5
rrn rnx vrefn 10
crn vrefn 0 100p
vcmsrc cmx 0 0.9
rcm cmx vcm 10
ccm vcm 0 100p

* vin = +75 mV with d1 = 16 leaves vres = 8 x 50 mV = 0.4 V
vsp sp 0 0.9375
rsp sp inp 100
vsn sn 0 0.8625
rsn sn inn 100

* logic lines, 100 ps edges: track, sample at 40 ns, code at 45 ns, half unit at 95 ns, amplify from 100 ns
vsh1 sh1 0 pwl(0 {dvdd} 40n {dvdd} 40.1n 0)
vtrk1 trk1 0 pwl(0 {dvdd} 45n {dvdd} 45.1n 0)
vb4 b4 0 pwl(0 0 45n 0 45.1n {dvdd})
vhb hb 0 pwl(0 0 95n 0 95.1n {dvdd})
vrst rst 0 pwl(0 {dvdd} 100n {dvdd} 100.1n 0)
vtrk2 trk2 0 {dvdd}
vlow low 0 0

x1 vdd 0 inp inn vrefp vrefn vcm ibias trk1 b4 low low low low hb sh1 rst low c1p c1n outp outn stage1
x2 vdd 0 outp outn vrefp vrefn vcm trk2 trk2 low low low low low low low c2p c2n stage2

.control
set num_threads=1
tran 0.1n 2.1u 0 0.5n
let res = v(outp) - v(outn)
let plate = v(x2.bpc) - v(x2.bnc)
meas tran res_end find res at=200n
meas tran res_fin find res at=2.1u
meas tran plate_end find plate at=200n
meas tran plate_fin find plate at=2.1u
meas tran ocm find v(outp) at=2.1u
let err_out = 100*abs(res_end - res_fin)/0.4
let err_plate = 100*abs(plate_end - plate_fin)/0.4
let err = max(err_out, err_plate)
echo "residue_v = $&res_fin"
echo "error_out_pct = $&err_out"
echo "error_pct = $&err"
.endc
.end
