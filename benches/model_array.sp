stage-1 array: capacitance from each top plate to every bottom plate and cf, for the model fit
xdac topp topn cfp cfn bp16 bp8 bp4 bp2 bp1 bpt bph bpd bn16 bn8 bn4 bn2 bn1 bnt bnh bnd vss dac1

* every plate held at 0 v by a source whose current is read
vtopp topp 0 dc 0 ac 0
vtopn topn 0 dc 0 ac 0
vcfp cfp 0 dc 0 ac 0
vcfn cfn 0 dc 0 ac 0
vbp16 bp16 0 dc 0 ac 0
vbp8 bp8 0 dc 0 ac 0
vbp4 bp4 0 dc 0 ac 0
vbp2 bp2 0 dc 0 ac 0
vbp1 bp1 0 dc 0 ac 0
vbpt bpt 0 dc 0 ac 0
vbph bph 0 dc 0 ac 0
vbpd bpd 0 dc 0 ac 0
vbn16 bn16 0 dc 0 ac 0
vbn8 bn8 0 dc 0 ac 0
vbn4 bn4 0 dc 0 ac 0
vbn2 bn2 0 dc 0 ac 0
vbn1 bn1 0 dc 0 ac 0
vbnt bnt 0 dc 0 ac 0
vbnh bnh 0 dc 0 ac 0
vbnd bnd 0 dc 0 ac 0
vvss vss 0 0

.control
set num_threads=1
let omega = 2*pi*1e6

* each top plate driven in turn, every other plate read, in ff
alter vtopp acmag=1
ac lin 1 1e6 1e6
alter vtopp acmag=0
alter vtopn acmag=1
ac lin 1 1e6 1e6

* topp
let total_p = 1e15*mag(ac1.i(vtopp))/omega
echo "total_p = $&total_p"
let feedback_p = 1e15*mag(ac1.i(vcfp))/omega
echo "feedback_p = $&feedback_p"
let feedback_cross_p = 1e15*mag(ac1.i(vcfn))/omega
echo "feedback_cross_p = $&feedback_cross_p"
let top_cross_p = 1e15*mag(ac1.i(vtopn))/omega
echo "top_cross_p = $&top_cross_p"
let plate_p16 = 1e15*mag(ac1.i(vbp16))/omega
echo "plate_p16 = $&plate_p16"
let plate_cross_p16 = 1e15*mag(ac1.i(vbn16))/omega
echo "plate_cross_p16 = $&plate_cross_p16"
let plate_p8 = 1e15*mag(ac1.i(vbp8))/omega
echo "plate_p8 = $&plate_p8"
let plate_cross_p8 = 1e15*mag(ac1.i(vbn8))/omega
echo "plate_cross_p8 = $&plate_cross_p8"
let plate_p4 = 1e15*mag(ac1.i(vbp4))/omega
echo "plate_p4 = $&plate_p4"
let plate_cross_p4 = 1e15*mag(ac1.i(vbn4))/omega
echo "plate_cross_p4 = $&plate_cross_p4"
let plate_p2 = 1e15*mag(ac1.i(vbp2))/omega
echo "plate_p2 = $&plate_p2"
let plate_cross_p2 = 1e15*mag(ac1.i(vbn2))/omega
echo "plate_cross_p2 = $&plate_cross_p2"
let plate_p1 = 1e15*mag(ac1.i(vbp1))/omega
echo "plate_p1 = $&plate_p1"
let plate_cross_p1 = 1e15*mag(ac1.i(vbn1))/omega
echo "plate_cross_p1 = $&plate_cross_p1"
let plate_pt = 1e15*mag(ac1.i(vbpt))/omega
echo "plate_pt = $&plate_pt"
let plate_cross_pt = 1e15*mag(ac1.i(vbnt))/omega
echo "plate_cross_pt = $&plate_cross_pt"
let plate_ph = 1e15*mag(ac1.i(vbph))/omega
echo "plate_ph = $&plate_ph"
let plate_cross_ph = 1e15*mag(ac1.i(vbnh))/omega
echo "plate_cross_ph = $&plate_cross_ph"
let plate_pd = 1e15*mag(ac1.i(vbpd))/omega
echo "plate_pd = $&plate_pd"

* topn
let total_n = 1e15*mag(ac2.i(vtopn))/omega
echo "total_n = $&total_n"
let feedback_n = 1e15*mag(ac2.i(vcfn))/omega
echo "feedback_n = $&feedback_n"
let feedback_cross_n = 1e15*mag(ac2.i(vcfp))/omega
echo "feedback_cross_n = $&feedback_cross_n"
let top_cross_n = 1e15*mag(ac2.i(vtopp))/omega
echo "top_cross_n = $&top_cross_n"
let plate_n16 = 1e15*mag(ac2.i(vbn16))/omega
echo "plate_n16 = $&plate_n16"
let plate_cross_n16 = 1e15*mag(ac2.i(vbp16))/omega
echo "plate_cross_n16 = $&plate_cross_n16"
let plate_n8 = 1e15*mag(ac2.i(vbn8))/omega
echo "plate_n8 = $&plate_n8"
let plate_cross_n8 = 1e15*mag(ac2.i(vbp8))/omega
echo "plate_cross_n8 = $&plate_cross_n8"
let plate_n4 = 1e15*mag(ac2.i(vbn4))/omega
echo "plate_n4 = $&plate_n4"
let plate_cross_n4 = 1e15*mag(ac2.i(vbp4))/omega
echo "plate_cross_n4 = $&plate_cross_n4"
let plate_n2 = 1e15*mag(ac2.i(vbn2))/omega
echo "plate_n2 = $&plate_n2"
let plate_cross_n2 = 1e15*mag(ac2.i(vbp2))/omega
echo "plate_cross_n2 = $&plate_cross_n2"
let plate_n1 = 1e15*mag(ac2.i(vbn1))/omega
echo "plate_n1 = $&plate_n1"
let plate_cross_n1 = 1e15*mag(ac2.i(vbp1))/omega
echo "plate_cross_n1 = $&plate_cross_n1"
let plate_nt = 1e15*mag(ac2.i(vbnt))/omega
echo "plate_nt = $&plate_nt"
let plate_cross_nt = 1e15*mag(ac2.i(vbpt))/omega
echo "plate_cross_nt = $&plate_cross_nt"
let plate_nh = 1e15*mag(ac2.i(vbnh))/omega
echo "plate_nh = $&plate_nh"
let plate_cross_nh = 1e15*mag(ac2.i(vbph))/omega
echo "plate_cross_nh = $&plate_cross_nh"
let plate_nd = 1e15*mag(ac2.i(vbnd))/omega
echo "plate_nd = $&plate_nd"
let dither_cross = 1e15*mag(ac2.i(vbpd))/omega
echo "dither_cross = $&dither_cross"

* dither weight at the converter input for p = +1: the p-side cell alone
* moves, from vcm to vrefn, 0.4 V, so its coupling to topn is taken off its
* own. the sampling units of both sides are each taken less their twin's
* coupling, as the model fit takes them.
let sampling_p = plate_p16 + plate_p8 + plate_p4 + plate_p2 + plate_p1 + plate_pt
let sampling_p = sampling_p - plate_cross_p16 - plate_cross_p8 - plate_cross_p4 - plate_cross_p2 - plate_cross_p1 - plate_cross_pt
let sampling_n = plate_n16 + plate_n8 + plate_n4 + plate_n2 + plate_n1 + plate_nt
let sampling_n = sampling_n - plate_cross_n16 - plate_cross_n8 - plate_cross_n4 - plate_cross_n2 - plate_cross_n1 - plate_cross_nt
let dac1_dither = 0.4*(plate_pd - dither_cross)/((sampling_p + sampling_n)/2)
echo "dac1_dither = $&dac1_dither"

.endc
.end
