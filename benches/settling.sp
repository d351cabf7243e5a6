residue settling at the end of one 5 MS/s amplify phase, 0.4 V output steps of both signs
.option reltol=1e-5

* vin = +75 mV with d1 = 16 leaves vres = 8 x 50 mV = 0.4 V; stage 2 holds
* code 0 until amplification, the code that dumps most charge on this step
.param vin = 0.075
.param d4 = 1 d3 = 0 d2 = 0 d1 = 0 d0 = 0
.param code2 = 0
.csparam logic_high = {dvdd}
.include benches/amplify.inc

.option klu

.control
set num_threads=1

* settled reference at 1.1 us, within 1 uV of the residue at 2.1 us
tran 0.1n 1.1u 0 0.5n
let res = v(outp) - v(outn)
let plate = v(x2.bpc) - v(x2.bnc)
meas tran res_end find res at=200n
meas tran res_fin find res at=1.1u
meas tran plate_end find plate at=200n
meas tran plate_fin find plate at=1.1u
let err_out_pos = 100*abs(res_end - res_fin)/0.4
let err_plate_pos = 100*abs(plate_end - plate_fin)/0.4
let ocm = (v(outp) + v(outn))/2 - v(vcm)
meas tran ocm_end find ocm at=200n
let ocm_pos_mv = 1000*abs(ocm_end)
echo "residue_v = $&res_fin"
set err_out_pos = $&err_out_pos
set err_plate_pos = $&err_plate_pos
set ocm_pos_mv = $&ocm_pos_mv
let residue = res
wrdata settling.dat residue

* interstage gain from a second input 50 mV lower, whose ideal residue is 0 V,
* so the centering offset drops out of the difference
set residue = $&res_fin
alter vsp dc=0.9125
alter vsn dc=0.8875
tran 0.1n 400n 0 0.5n
let res = v(outp) - v(outn)
meas tran res_zero find res at=390n
let gain = ($residue - res_zero)/0.05
let gain_error_pct = 100*abs(gain/8 - 1)
echo "gain = $&gain"
echo "gain_error_pct = $&gain_error_pct"

* the negative step, vin = -25 mV, against code 63
alter vsp dc=0.8875
alter vsn dc=0.9125
alter vcode2 dc=$&logic_high
tran 0.1n 1.1u 0 0.5n
let res = v(outp) - v(outn)
let plate = v(x2.bpc) - v(x2.bnc)
meas tran res_end find res at=200n
meas tran res_fin find res at=1.1u
meas tran plate_end find plate at=200n
meas tran plate_fin find plate at=1.1u
let err_out_neg = 100*abs(res_end - res_fin)/0.4
let err_plate_neg = 100*abs(plate_end - plate_fin)/0.4
let ocm = (v(outp) + v(outn))/2 - v(vcm)
meas tran ocm_end find ocm at=200n
let ocm_neg_mv = 1000*abs(ocm_end)
echo "residue_neg_v = $&res_fin"


* worst of both signs; the positive step's figures were kept as variables,
* since each tran makes a new plot
let err_out_pos = $err_out_pos
let err_out = max(err_out_pos, err_out_neg)
let err = max(err_out, max($err_plate_pos, err_plate_neg))
let ocm_error_mv = max($ocm_pos_mv, ocm_neg_mv)
echo "error_out_pct = $&err_out"
echo "error_pos_pct = $&err_out_pos"
echo "error_neg_pct = $&err_out_neg"
echo "error_pct = $&err"
echo "ocm_error_mv = $&ocm_error_mv"
.endc
.end
