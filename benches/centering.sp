centering half unit: d1 = 30 at vin = +0.725 V must leave no residue

* vin + 0.8 - 30 x 50 mV - 25 mV = 0
.param vin = 0.725
.param d4 = 1 d3 = 1 d2 = 1 d1 = 1 d0 = 0
* stage 2 holds code 0 until amplification
.param code2 = 0
.include benches/amplify.inc

.option klu

.control
set num_threads=1
tran 0.1n 400n 0 0.5n
let res = v(outp) - v(outn)
meas tran res_end find res at=390n
let residue_mv = 1000*abs(res_end)
echo "residue_mv = $&residue_mv"
.endc
.end
