drawn stage-1 array: sampling to feedback ratio, dither cell and top-plate parasitic
xdac topp topn cfp cfn sp sp sp sp sp sp hp dp sn sn sn sn sn sn hn dn vss dac1

* every plate held at 0 V by a source whose current is read
vtp topp 0 dc 0 ac 0
vtn topn 0 dc 0 ac 0
vsp sp 0 dc 0 ac 0
vsn sn 0 dc 0 ac 0
vhp hp 0 dc 0 ac 0
vhn hn 0 dc 0 ac 0
vdp dp 0 dc 0 ac 0
vdn dn 0 dc 0 ac 0
vfp cfp 0 dc 0 ac 0
vfn cfn 0 dc 0 ac 0
vvss vss 0 0

.control
set num_threads=1
let omega = 2*pi*1e6

* p side: a top-plate drive, read at each plate
alter vtp acmag=1
ac lin 1 1e6 1e6
let total = mag(i(vtp))/omega
let sampling = mag(i(vsp))/omega
let half = mag(i(vhp))/omega
let feedback = mag(i(vfp))/omega
let dither = mag(i(vdp))/omega
let ratio_p = sampling/feedback
let dither_ratio = dither/(sampling/32)
let parasitic_p = total - sampling - half - feedback - dither
print total sampling half feedback dither

* n side
alter vtp acmag=0
alter vtn acmag=1
ac lin 1 1e6 1e6
let total = mag(i(vtn))/omega
let sampling = mag(i(vsn))/omega
let half = mag(i(vhn))/omega
let feedback = mag(i(vfn))/omega
let balance = mag(i(vdn))/omega
let ratio_n = sampling/feedback
let parasitic_n = total - sampling - half - feedback - balance
print total sampling half feedback balance

let error_p = 100*abs(ac1.ratio_p/8 - 1)
let error_n = 100*abs(ratio_n/8 - 1)
let ratio_error_pct = max(error_p, error_n)
let top_parasitic_ff = 1e15*max(ac1.parasitic_p, parasitic_n)
let dither_ratio_error_pct = 100*abs(ac1.dither_ratio/0.25 - 1)
echo "ratio_p = $&ac1.ratio_p"
echo "ratio_n = $&ratio_n"
echo "ratio_error_pct = $&ratio_error_pct"
echo "top_parasitic_ff = $&top_parasitic_ff"
echo "dither_ratio = $&ac1.dither_ratio"
echo "dither_ratio_error_pct = $&dither_ratio_error_pct"
.endc
.end
