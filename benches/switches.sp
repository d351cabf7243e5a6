on-resistance of the mid-rail switches from the current change for 1 mV, swept over the signal range
vdd vdd 0 {vdd}
vhi hi 0 {dvdd}
vlo lo 0 0
vb vb 0 0.78

* signal level swept by dc; each switch sees it on one side and 1 mV more on the other
vsig sig 0 0.9
esig1 sig1 0 sig 0 1
vdel1 sig1 sigp 0

* stage-2 32-unit leg, tracking
xleg2 vdd 0 sig sig hi lo hi lo bot2 botn2 bpleg wi=3 wr=2
vm2 sigp2 bot2 0
esig2 sigp2 0 sigp 0 1

* summing-node switch of the residue amplifier, at vcm = level
xamp vdd 0 vb sig top topn cfp cfn outp outn hi hi cms cms resamp
vm3 sigp3 top 0
esig3 sigp3 0 sigp 0 1

* amplifier output reset
vm5 sigp5 outp 0
esig5 sigp5 0 sigp 0 1

* stage-2 top-plate switch and vcm half of the array, both on vcm = level
xs2 vdd 0 lo lo hi lo sig lo hi lo lo lo lo lo lo lo lo lo top2 top2n p32 p16 p8 p4 p2 p1 pt pc pd2 pd1 pd0 n32 n16 n8 n4 n2 n1 nt nc s2sw
vm4 sigp4 top2 0
esig4 sigp4 0 sigp 0 1
vm6 sigp6 pc 0
esig6 sigp6 0 sigp 0 1

.control
set num_threads=1
* every figure lies within 0.7 to 1.1 V since the stage-1 input gate moved
* to the input_gate bench
dc vsig 0.7 1.1 0.01
alter vdel1 dc=1m
dc vsig 0.7 1.1 0.01
let r2 = 1m/abs(i(vm2) - dc1.i(vm2))/1k
let r3 = 1m/abs(i(vm3) - dc1.i(vm3))/1k
let r4 = 1m/abs(i(vm4) - dc1.i(vm4))/1k
let r5 = 1m/abs(i(vm5) - dc1.i(vm5))/1k
let r6 = 1m/abs(i(vm6) - dc1.i(vm6))/1k
meas dc ron_residue_kohm max r2 from=0.7 to=1.1
meas dc ron_summing_kohm max r3 from=0.85 to=0.95
meas dc ron_stage2_top_kohm max r4 from=0.85 to=0.95
meas dc ron_reset_kohm max r5 from=0.85 to=0.95
meas dc ron_stage2_vcm_kohm max r6 from=0.85 to=0.95
.endc
.end
