bootstrapped stage-1 input gates: start-up, then 5 MS/s cycles at the ends of the input range and beyond

* supply ramp in hold, then 30 ns of tracking every 190 ns
vdd vdd 0 pwl(0 0 100n {vdd})
vtrk trk 0 pwl(0 0 200n 0 200.1n {dvdd} 230n {dvdd} 230.1n 0 390n 0 r=200n)

* code high in every other hold, so each level is tracked from both references
vcode code 0 pulse(0 {dvdd} 230n 100p 100p {190n-100p} 380n)

* each side at 0.9 V, 0.5 V, 1.3 V, then 0.2 V past them, two cycles a level;
* the level moves in mid hold
vsp sp 0 pwl(0 0.9 500n 0.9 501n 0.5 880n 0.5 881n 1.3 1260n 1.3 1261n 0.3 1640n 0.3 1641n 1.5)
vsn sn 0 pwl(0 0.9 500n 0.9 501n 1.3 880n 1.3 881n 0.5 1260n 0.5 1261n 1.5 1640n 1.5 1641n 0.3)
rsp sp inp 100
rsn sn inn 100

.include benches/references.inc

* the array's top plates on a fixed level
vtop top 0 0.9
xdut vdd 0 inp inn vrefp vrefn vcm trk code code code code code 0 0 0 bp16 bp8 bp4 bp2 bp1 bpt bph bpd bn16 bn8 bn4 bn2 bn1 bnt bnh s1sw
xdac top top top top bp16 bp8 bp4 bp2 bp1 bpt bph bpd bn16 bn8 bn4 bn2 bn1 bnt bnh vcm 0 dac1

.control
set num_threads=1

* every device of the bootstrap and the input gates, with its model's name
set n = msky130_fd_pr__nfet_01v8
set p = msky130_fd_pr__pfet_01v8
set devices = ( xbi1n.$n xbi1p.$p xbd1n.$n xbd1p.$p xbn1n.$n xbn2n.$n xbn1p.$p xbn2p.$p )
set devices = ( $devices xbtp.$p xbgp.$p xbup.$p xbsp.$n xbfp.$n xbdp.$n xbip.$n xbbp.$n xbrp.$n )
set devices = ( $devices xbtn.$p xbgn.$p xbun.$p xbsn.$n xbfn.$n xbdn.$n xbin.$n xbbn.$n xbrn.$n )
set devices = ( $devices xtp16.$n xtp8.$n xtp4.$n xtp2.$n xtp1.$n xtpt.$n )
set devices = ( $devices xtn16.$n xtn8.$n xtn4.$n xtn2.$n xtn1.$n xtnt.$n )
save vdd inp inn xdut.gatep xdut.gaten xdut.boostp xdut.wellp xdut.boostn xdut.welln
foreach device $devices
  save @m.xdut.{$device}[vgs] @m.xdut.{$device}[vds] @m.xdut.{$device}[vbs]
end
tran 0.1n 2100n 0 0.2n

* settled levels: the last 2.5 ns of every tracking and hold phase after the
* supply has risen, away from the overshoot of the control edges
let phase = time - 200n - 190n*floor((time - 200n)/190n)
let settled = (time ge 100n) & (((phase ge 27n) & (phase le 29.5n)) | ((phase ge 187n) & (phase le 189.5n)))

* largest voltage between any two terminals, over the whole run and settled
let stress = vecmax(abs(v(xdut.boostp) - v(xdut.wellp)))
let stress = max(stress, vecmax(abs(v(xdut.boostn) - v(xdut.welln))))
let steady = vecmax(settled*abs(v(xdut.boostp) - v(xdut.wellp)))
let steady = max(steady, vecmax(settled*abs(v(xdut.boostn) - v(xdut.welln))))
set worst = capacitors
set worst_steady = capacitors
foreach device $devices
  let vgs = @m.xdut.{$device}[vgs]
  let vds = @m.xdut.{$device}[vds]
  let vbs = @m.xdut.{$device}[vbs]
  let across = max(abs(vgs), abs(vds))
  let across = max(across, abs(vbs))
  let across = max(across, abs(vgs - vds))
  let across = max(across, abs(vgs - vbs))
  let across = max(across, abs(vds - vbs))
  let largest = vecmax(across)
  let largest_steady = vecmax(settled*across)
  if largest > stress
    let stress = largest
    set worst = $device
  end
  if largest_steady > steady
    let steady = largest_steady
    set worst_steady = $device
  end
end
let supply = vecmax(v(vdd))

* gate drive at the end of each tracking phase after start-up; a failed
* measure leaves its sentinel, which stops the figure
let drivep = v(xdut.gatep) - v(inp)
let driven = v(xdut.gaten) - v(inn)
let lowest = supply
let highest = 0
let cycle = 0
while cycle < 10
  let sample = 229e-9 + 190e-9*cycle
  let drivep_end = -1
  let driven_end = -1
  meas tran drivep_end find drivep at=$&sample
  meas tran driven_end find driven at=$&sample
  if (drivep_end < 0) | (driven_end < 0)
    echo "bootstrap: gate drive not measured in cycle $&cycle"
    quit 1
  end
  let lowest = min(lowest, min(drivep_end, driven_end))
  let highest = max(highest, max(drivep_end, driven_end))
  let cycle = cycle + 1
end
let drive_min_ratio = lowest/supply
let stress_ratio = stress/supply
let steady_stress_ratio = steady/supply
echo "largest stress on $worst, settled on $worst_steady"
echo "steady_stress_v = $&steady"
echo "steady_stress_ratio = $&steady_stress_ratio"
echo "stress_v = $&stress"
echo "stress_ratio = $&stress_ratio"
echo "drive_min_v = $&lowest"
echo "drive_max_v = $&highest"
echo "drive_min_ratio = $&drive_min_ratio"
.endc
.end
