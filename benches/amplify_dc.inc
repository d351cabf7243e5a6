* dc paths of the amplify phase for the ac and noise benches; the inductors are
* open at every measured frequency, so only the operating point sees them
.subckt amplify_dc cmref vcm outp outn feedp feedn topp topn cms

* summing nodes follow feedp and feedn, which a bench ties to the outputs
lfp feedp topp 1e9
lfn feedn topn 1e9

* the cmfb sense node reaches only capacitors; this copies their action at dc,
* starting from the replica level that the refresh switches give it
bcm cmdc 0 v = v(cmref) + 0.6*((v(outp)+v(outn))/2 - v(vcm))
lcm cmdc cms 1e9
.ends amplify_dc
