on-resistance of the bootstrapped stage-1 input gate of the 16-unit leg, from the current change for 10 mV

vdd vdd 0 {vdd}
vlo lo 0 0
vrp refp 0 1.3
vrn refn 0 0.5
vcm cm 0 0.9

* 190 ns cycles: hold, then 30 ns of tracking; the level steps by 0.1 V from
* 0.5 V in each hold
vtrk trk 0 pwl(0 0 160n 0 160.1n {dvdd} 190n {dvdd} 190.1n 0 r=0)
vlevel level 0 pwl(0 0.5 270n 0.5 270.1n 0.6 460n 0.6 460.1n 0.7 650n 0.7 650.1n 0.8 840n 0.8 840.1n 0.9
+ 1030n 0.9 1030.1n 1.0 1220n 1.0 1220.1n 1.1 1410n 1.1 1410.1n 1.2 1600n 1.2 1600.1n 1.3)

* the 16-unit leg's plates sit 0 or 10 mV below the level
vstep step 0 0
elevel levelp 0 level step 1
vm levelp bp16 0
xdut vdd 0 level level refp refn cm trk lo lo lo lo lo lo lo lo bp16 bp8 bp4 bp2 bp1 bpt bph bpd bn16 bn8 bn4 bn2 bn1 bnt bnh s1sw

* the n-side plates see the same level, and the rest their own sampling units
vmn levelp bn16 0
cp8 bp8 0 0.42p
cp4 bp4 0 0.21p
cp2 bp2 0 0.11p
cp1 bp1 0 53f
cpt bpt 0 53f
cn8 bn8 0 0.42p
cn4 bn4 0 0.21p
cn2 bn2 0 0.11p
cn1 bn1 0 53f
cnt bnt 0 53f

.option klu

.control
set num_threads=1
save i(vm)

* two runs on one time grid; the current difference over the last 5 ns of
* each tracking phase gives the resistance at that level
tran 0.1n 1710n
linearize i(vm)
set lowstep = $curplot
alter vstep dc=10m
tran 0.1n 1710n
linearize i(vm)
let current = abs(i(vm) - {$lowstep}.i(vm))
let lowest = 1e9
let highest = 0
let cycle = 0
while cycle < 9
  let start = 184e-9 + 190e-9*cycle
  let stop = 189e-9 + 190e-9*cycle
  let step_current = -1
  meas tran step_current avg current from=$&start to=$&stop
  if step_current <= 0
    echo "input_gate: current not measured in cycle $&cycle"
    quit 1
  end
  let resistance = 10m/step_current
  echo "level $&cycle: $&resistance ohm"
  let lowest = min(lowest, resistance)
  let highest = max(highest, resistance)
  let cycle = cycle + 1
end
let ron_input_kohm = highest/1k
let ron_input_spread_ohm = highest - lowest
echo "ron_input_kohm = $&ron_input_kohm"
echo "ron_input_spread_ohm = $&ron_input_spread_ohm"
.endc
.end
