* dc paths of the amplify phase for the ac and noise benches; the inductors are
* open at every measured frequency, so only the operating point sees them
.subckt amplify_dc ibias vcm outp outn topp topn cms

* summing nodes follow the outputs
lfp outp topp 1e9
lfn outn topn 1e9

* the cmfb sense node reaches only capacitors; this copies their action at dc
bcm cmdc 0 v = v(ibias) + 0.6*((v(outp)+v(outn))/2 - v(vcm))
lcm cmdc cms 1e9
.ends amplify_dc
