comp offset and decision time, stage-1 top plate source, logic bridge load

* supplies
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* clock from the logic, 100 mhz, starts low
vclk clks 0 pulse(0 {dvdd} 20n 100p 100p 4.9n 10n)
rclk clks clk 100

* differential drive
* the ramp runs -20 mv to +20 mv and back, 0.4 mv per clock; the step
* pattern around the trim value is selected for the decision-time run
vramp ramp 0 pwl(0 -20m 50n -20m 1.05u 20m 2.05u -20m)
vstep step 0 pwl(0 -3m 25n -3m 25.1n 1m 35n 1m 35.1n -1m)
vselect select 0 0
vtrim trim 0 0
bdiff diff 0 v = v(ramp)*(1-v(select)) + (v(step)+v(trim))*v(select)
bsrcp srcp 0 v = 0.9 + 0.5*v(diff)
bsrcn srcn 0 v = 0.9 - 0.5*v(diff)

* stage-1 top plates
rsrcp srcp inp 500
rsrcn srcn inn 500
ctopp inp 0 2.3p
ctopn inn 0 2.3p

xdut vdd 0 inp inn clk outp outn comp

* logic bridge inputs
cloadp outp 0 5f
cloadn outn 0 5f

.ic v(outp)=0 v(outn)={dvdd}

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(clk) v(outp) v(outn) i(vvdd)

* threshold on the ramp
tran 0.2n 2.1u
let half = v(vdd)[0]/2
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let tup = -1
let tdown = -1
meas tran tup when vout=0 rise=last to=1.05u
meas tran tdown when vout=0 fall=last from=1.05u
if tup < 0 or tdown < 1.05u
  echo comp_offset: no threshold crossing
  quit 1
end

* input at the clock edge that made each flip
let clockup = -1
let clockdown = -1
meas tran clockup when v(clk)=half rise=last to=$&tup
meas tran clockdown when v(clk)=half rise=last to=$&tdown
* a decision on a few microvolts can take longer than half a cycle, so the
* flip may come up to one period after its clock edge
if clockup < tup - 10n or clockdown < tdown - 10n
  echo comp_offset: no clock edge before a flip
  quit 1
end
let vup = 1
let vdown = 1
meas tran vup find vin at=$&clockup
meas tran vdown find vin at=$&clockdown
if vup > 0.5 or vdown > 0.5
  echo comp_offset: no input at a flip
  quit 1
end
let offset = (vup + vdown)/2
let offset_mv = 1e3*offset
let hysteresis_mv = 1e3*(vup - vdown)
let ivdd = 1
meas tran ivdd avg i(vvdd) from=50n to=2.05u
if ivdd >= 0
  echo comp_offset: no supply current
  quit 1
end
let power_uw = -1e6*ivdd*v(vdd)[0]
set trimvalue = $&offset
set offsetfigure = $&offset_mv
set hysteresisfigure = $&hysteresis_mv
set powerfigure = $&power_uw

* 1 mv beyond the threshold, rising then falling
alter vselect dc=1
alter vtrim dc=$trimvalue
tran 20p 50n
let half = v(vdd)[0]/2
let trise = -1
let tfall = -1
let tclock1 = -1
let tclock2 = -1
meas tran tclock1 when v(clk)=half rise=2
meas tran tclock2 when v(clk)=half rise=3
meas tran trise when v(outp)=half rise=1 from=tclock1
meas tran tfall when v(outp)=half fall=1 from=tclock2
if tclock1 < 0 or tclock2 < 0 or trise < tclock1 or tfall < tclock2 or trise > tclock2
  echo comp_offset: no decision on the 1 mv steps
  quit 1
end
let delay_rise = trise - tclock1
let delay_fall = tfall - tclock2
let decision_ns = 1e9*delay_rise
if delay_fall > delay_rise
  let decision_ns = 1e9*delay_fall
end

echo offset_mv = $offsetfigure
echo hysteresis_mv = $hysteresisfigure
echo decision_ns = $&decision_ns
echo power_uw = $powerfigure
quit 0
.endc

.end
