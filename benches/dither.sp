stage-1 dither step at the end of the amplify phase for each sign of p, against k times the interstage gain

* vin = +25 mV with d1 = 16 leaves no residue, so each dither step starts
* from 0 V
.param vin = 0.025
.param d4 = 1 d3 = 0 d2 = 0 d1 = 0 d0 = 0
.param code2 = 0
.include benches/amplify.inc
.csparam logic_high = {dvdd}

.option klu

.control
set num_threads=1
save v(outp) v(outn)

* no dither
tran 0.1n 210n 0 0.5n
let res = v(outp) - v(outn)
let res_none = 99
meas tran res_none find res at=200n
if res_none > 98
  echo "res_none: the measure failed"
  quit 1
end
set none = $&res_none

* p = +1: dp rises with the half unit and moves the cell to vrefn
alter @vdp[pwl] = [ 0 0 95n 0 95.1n $&logic_high ]
tran 0.1n 210n 0 0.5n
let res = v(outp) - v(outn)
let res_plus = 99
meas tran res_plus find res at=200n
if res_plus > 98
  echo "res_plus: the measure failed"
  quit 1
end
set plus = $&res_plus

* p = -1: dm moves it to vrefp
alter @vdp[pwl] = [ 0 0 95n 0 95.1n 0 ]
alter @vdm[pwl] = [ 0 0 95n 0 95.1n $&logic_high ]
tran 0.1n 210n 0 0.5n
let res = v(outp) - v(outn)
let res_minus = 99
meas tran res_minus find res at=200n
if res_minus > 98
  echo "res_minus: the measure failed"
  quit 1
end
set minus = $&res_minus

* interstage gain from an input 50 mV higher, without dither
alter @vdm[pwl] = [ 0 0 95n 0 95.1n 0 ]
alter vsp dc=0.9375
alter vsn dc=0.8625
tran 0.1n 210n 0 0.5n
let res = v(outp) - v(outn)
let res_high = 99
meas tran res_high find res at=200n
if res_high > 98
  echo "res_high: the measure failed"
  quit 1
end

* k = 1/4 of a unit moved by half the reference is 3.125 mV at the input
let gain = (res_high - $none)/0.05
let expected = gain*3.125e-3
let step_plus = $plus - $none
let step_minus = $minus - $none
let error_plus = 100*abs(step_plus/expected - 1)
let error_minus = 100*abs(-step_minus/expected - 1)
let step_error_pct = max(error_plus, error_minus)
echo "gain = $&gain"
let step_plus_mv = 1000*step_plus
let step_minus_mv = 1000*step_minus
echo "step_plus_mv = $&step_plus_mv"
echo "step_minus_mv = $&step_minus_mv"
echo "error_plus_pct = $&error_plus"
echo "error_minus_pct = $&error_minus"
echo "step_error_pct = $&step_error_pct"
.endc
.end
