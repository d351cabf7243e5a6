bias start-up from slow and fast supply ramps

* supplies
vfast vdd_fast 0 pwl(0 0 1u {vdd})
vslow vdd_slow 0 pwl(0 0 1m {vdd})

* fast ramp copy
xfast vdd_fast 0 out_fast bias
vsense_fast out_fast load_fast 0
* stand-in for the resamp bias input, its mirror gates and wiring estimated as 1 pF
xload_fast load_fast load_fast 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cload_fast load_fast 0 1p

* slow ramp copy
xslow vdd_slow 0 out_slow bias
vsense_slow out_slow load_slow 0
* stand-in for the resamp bias input, its mirror gates and wiring estimated as 1 pF
xload_slow load_slow load_slow 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cload_slow load_slow 0 1p

.control
set num_threads=1
save i(vsense_fast) i(vsense_slow) xfast.sense xslow.sense
tran 10n 1.06m 0 20n

* final currents
let final_fast = 0
let final_slow = 0
meas tran final_fast avg i(vsense_fast) from=1.05m to=1.06m
meas tran final_slow avg i(vsense_slow) from=1.05m to=1.06m
if (final_fast < 8u) or (final_fast > 40u) or (final_slow < 8u) or (final_slow > 40u)
  echo error: a bias copy did not reach its operating current
  quit 1
end
* the copies are separate instances, so with mismatch each draws its own
* offsets; 10 % still tells a copy held in a second operating point
if abs(final_fast / final_slow - 1) > 0.1
  echo error: the two bias copies settled to different currents
  quit 1
end

* start-up released
let sense_fast = 10
let sense_slow = 10
meas tran sense_fast find v(xfast.sense) at=1.06m
meas tran sense_slow find v(xslow.sense) at=1.06m
if (sense_fast > 0.3) or (sense_slow > 0.3)
  echo error: the start-up circuit is still on
  quit 1
end

* last exit from the 2 % band
let error_fast = abs(i(vsense_fast) / final_fast - 1)
let error_slow = abs(i(vsense_slow) / final_slow - 1)
let exit_fast = -1
let exit_slow = -1
meas tran exit_fast when error_fast=0.02 cross=last
meas tran exit_slow when error_slow=0.02 cross=last
if (exit_fast < 0) or (exit_slow < 0)
  echo error: settling measure failed
  quit 1
end

* a copy already inside the band when its ramp ends reads as one maximum step (20 ns),
* the resolution of this measure, because the figure must stay positive
let settle = max(exit_fast - 1u, exit_slow - 1m)
let settle_us = max(settle, 20n) / 1u
let ibias_ua = final_fast / 1u
echo settle_us = $&settle_us
echo ibias_ua = $&ibias_ua
.endc
.end
