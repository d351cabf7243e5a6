dac2 capacitor groups: spread of a group against the spread of its units

* copies of the array, each with its own draws; the top plate is driven and
* the 32-unit group, the 64-unit vcm half and one unit are read. the vcm
* half's 61 units and its two whole-unit dither groups are read as one.
xd0 top0 0 g32_0 0 0 0 0 u1_0 0 g64_0 g64_0 g64_0 0 0 0 0 0 0 0 0 0 0 dac2
vt0 top0 0 dc 0 ac 1
vg0 g32_0 0 0
vh0 g64_0 0 0
vu0 u1_0 0 0
xd1 top1 0 g32_1 0 0 0 0 u1_1 0 g64_1 g64_1 g64_1 0 0 0 0 0 0 0 0 0 0 dac2
vt1 top1 0 dc 0 ac 1
vg1 g32_1 0 0
vh1 g64_1 0 0
vu1 u1_1 0 0
xd2 top2 0 g32_2 0 0 0 0 u1_2 0 g64_2 g64_2 g64_2 0 0 0 0 0 0 0 0 0 0 dac2
vt2 top2 0 dc 0 ac 1
vg2 g32_2 0 0
vh2 g64_2 0 0
vu2 u1_2 0 0
xd3 top3 0 g32_3 0 0 0 0 u1_3 0 g64_3 g64_3 g64_3 0 0 0 0 0 0 0 0 0 0 dac2
vt3 top3 0 dc 0 ac 1
vg3 g32_3 0 0
vh3 g64_3 0 0
vu3 u1_3 0 0
xd4 top4 0 g32_4 0 0 0 0 u1_4 0 g64_4 g64_4 g64_4 0 0 0 0 0 0 0 0 0 0 dac2
vt4 top4 0 dc 0 ac 1
vg4 g32_4 0 0
vh4 g64_4 0 0
vu4 u1_4 0 0
xd5 top5 0 g32_5 0 0 0 0 u1_5 0 g64_5 g64_5 g64_5 0 0 0 0 0 0 0 0 0 0 dac2
vt5 top5 0 dc 0 ac 1
vg5 g32_5 0 0
vh5 g64_5 0 0
vu5 u1_5 0 0
xd6 top6 0 g32_6 0 0 0 0 u1_6 0 g64_6 g64_6 g64_6 0 0 0 0 0 0 0 0 0 0 dac2
vt6 top6 0 dc 0 ac 1
vg6 g32_6 0 0
vh6 g64_6 0 0
vu6 u1_6 0 0
xd7 top7 0 g32_7 0 0 0 0 u1_7 0 g64_7 g64_7 g64_7 0 0 0 0 0 0 0 0 0 0 dac2
vt7 top7 0 dc 0 ac 1
vg7 g32_7 0 0
vh7 g64_7 0 0
vu7 u1_7 0 0
xd8 top8 0 g32_8 0 0 0 0 u1_8 0 g64_8 g64_8 g64_8 0 0 0 0 0 0 0 0 0 0 dac2
vt8 top8 0 dc 0 ac 1
vg8 g32_8 0 0
vh8 g64_8 0 0
vu8 u1_8 0 0
xd9 top9 0 g32_9 0 0 0 0 u1_9 0 g64_9 g64_9 g64_9 0 0 0 0 0 0 0 0 0 0 dac2
vt9 top9 0 dc 0 ac 1
vg9 g32_9 0 0
vh9 g64_9 0 0
vu9 u1_9 0 0
xd10 top10 0 g32_10 0 0 0 0 u1_10 0 g64_10 g64_10 g64_10 0 0 0 0 0 0 0 0 0 0 dac2
vt10 top10 0 dc 0 ac 1
vg10 g32_10 0 0
vh10 g64_10 0 0
vu10 u1_10 0 0
xd11 top11 0 g32_11 0 0 0 0 u1_11 0 g64_11 g64_11 g64_11 0 0 0 0 0 0 0 0 0 0 dac2
vt11 top11 0 dc 0 ac 1
vg11 g32_11 0 0
vh11 g64_11 0 0
vu11 u1_11 0 0

.control
set num_threads=1
ac lin 1 1e6 1e6
let group = vector(12)
let half = vector(12)
let unit = vector(12)
let group[0] = mag(i(vg0))
let half[0] = mag(i(vh0))
let unit[0] = mag(i(vu0))
let group[1] = mag(i(vg1))
let half[1] = mag(i(vh1))
let unit[1] = mag(i(vu1))
let group[2] = mag(i(vg2))
let half[2] = mag(i(vh2))
let unit[2] = mag(i(vu2))
let group[3] = mag(i(vg3))
let half[3] = mag(i(vh3))
let unit[3] = mag(i(vu3))
let group[4] = mag(i(vg4))
let half[4] = mag(i(vh4))
let unit[4] = mag(i(vu4))
let group[5] = mag(i(vg5))
let half[5] = mag(i(vh5))
let unit[5] = mag(i(vu5))
let group[6] = mag(i(vg6))
let half[6] = mag(i(vh6))
let unit[6] = mag(i(vu6))
let group[7] = mag(i(vg7))
let half[7] = mag(i(vh7))
let unit[7] = mag(i(vu7))
let group[8] = mag(i(vg8))
let half[8] = mag(i(vh8))
let unit[8] = mag(i(vu8))
let group[9] = mag(i(vg9))
let half[9] = mag(i(vh9))
let unit[9] = mag(i(vu9))
let group[10] = mag(i(vg10))
let half[10] = mag(i(vh10))
let unit[10] = mag(i(vu10))
let group[11] = mag(i(vg11))
let half[11] = mag(i(vh11))
let unit[11] = mag(i(vu11))

* relative sigma of each, and a group's against its units' divided by sqrt(n)
let group_pct = 100*sqrt(mean((group - mean(group))^2))/mean(group)
let half_pct = 100*sqrt(mean((half - mean(half))^2))/mean(half)
let unit_pct = 100*sqrt(mean((unit - mean(unit))^2))/mean(unit)
if unit_pct = 0
  echo "mim_groups: no mismatch in this run"
  quit 1
end
let group_spread = group_pct*sqrt(32)/unit_pct
let half_spread = half_pct*sqrt(64)/unit_pct
echo "unit_sigma_pct = $&unit_pct"
echo "group32_sigma_pct = $&group_pct"
echo "group64_sigma_pct = $&half_pct"
echo "group32_spread = $&group_spread"
echo "group64_spread = $&half_spread"
.endc
.end
