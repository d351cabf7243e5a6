stage-1 residue gain, offset and settling error, for the model fit
.option reltol=1e-5

* vin = +75 mv with d1 = 16 leaves vres = 8 x 50 mv = 0.4 v
.param vin = 0.075
.param d4 = 1 d3 = 0 d2 = 0 d1 = 0 d0 = 0
* stage 2 holds code 0 until amplification
.param code2 = 0
.include benches/amplify.inc
.csparam logic_high = {dvdd}

.option klu

.control
set num_threads=1

* input gates in hold for the first 10 ns, then tracking for 30 ns as in a conversion
alter @vtrk1[pwl] = [ 0 0 10n 0 10.1n $&logic_high 45n $&logic_high 45.1n 0 ]
save v(outp) v(outn)
* settled at 400 ns: later values agree to 1 uV at tt, ss_cold and ff_cold
tran 0.1n 400n 0 0.5n
let res = v(outp) - v(outn)
meas tran res_end find res at=200n
meas tran res_fin find res at=400n
echo "residue_end = $&res_end"
echo "residue_settled = $&res_fin"

* 50 mv lower the ideal residue is 0 v
alter vsp dc=0.9125
alter vsn dc=0.8875
tran 0.1n 400n 0 0.5n
let res = v(outp) - v(outn)
meas tran res_zero find res at=390n
echo "residue_zero = $&res_zero"

* four more levels across the range, each at its step's centre, at the end of the amplify phase
alter vsp dc=0.5625
alter vsn dc=1.2375
alter @vb0[pwl] = [ 0 0 45n 0 45.1n 0 ]
alter @vb1[pwl] = [ 0 0 45n 0 45.1n $&logic_high ]
alter @vb2[pwl] = [ 0 0 45n 0 45.1n 0 ]
alter @vb3[pwl] = [ 0 0 45n 0 45.1n 0 ]
alter @vb4[pwl] = [ 0 0 45n 0 45.1n 0 ]
tran 0.1n 205n 0 0.5n
let res = v(outp) - v(outn)
meas tran level_1 find res at=200n
echo "residue_level_1 = $&level_1"
alter vsp dc=0.7375
alter vsn dc=1.0625
alter @vb0[pwl] = [ 0 0 45n 0 45.1n $&logic_high ]
alter @vb1[pwl] = [ 0 0 45n 0 45.1n 0 ]
alter @vb2[pwl] = [ 0 0 45n 0 45.1n 0 ]
alter @vb3[pwl] = [ 0 0 45n 0 45.1n $&logic_high ]
alter @vb4[pwl] = [ 0 0 45n 0 45.1n 0 ]
tran 0.1n 205n 0 0.5n
let res = v(outp) - v(outn)
meas tran level_2 find res at=200n
echo "residue_level_2 = $&level_2"
alter vsp dc=1.0875
alter vsn dc=0.7125
alter @vb0[pwl] = [ 0 0 45n 0 45.1n $&logic_high ]
alter @vb1[pwl] = [ 0 0 45n 0 45.1n $&logic_high ]
alter @vb2[pwl] = [ 0 0 45n 0 45.1n $&logic_high ]
alter @vb3[pwl] = [ 0 0 45n 0 45.1n 0 ]
alter @vb4[pwl] = [ 0 0 45n 0 45.1n $&logic_high ]
tran 0.1n 205n 0 0.5n
let res = v(outp) - v(outn)
meas tran level_3 find res at=200n
echo "residue_level_3 = $&level_3"
alter vsp dc=1.2625
alter vsn dc=0.5375
alter @vb0[pwl] = [ 0 0 45n 0 45.1n 0 ]
alter @vb1[pwl] = [ 0 0 45n 0 45.1n $&logic_high ]
alter @vb2[pwl] = [ 0 0 45n 0 45.1n $&logic_high ]
alter @vb3[pwl] = [ 0 0 45n 0 45.1n $&logic_high ]
alter @vb4[pwl] = [ 0 0 45n 0 45.1n $&logic_high ]
tran 0.1n 205n 0 0.5n
let res = v(outp) - v(outn)
meas tran level_4 find res at=200n
echo "residue_level_4 = $&level_4"
.endc
.end
