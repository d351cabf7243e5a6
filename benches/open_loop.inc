* residue amplifier open loop in the amplify phase; the deck that includes it
* supplies vdd and the bias current into ibias
.include benches/references.inc

* amplify phase
vsh sh 0 0
vrst rst 0 0

xota vdd 0 ibias vcm topp topn cfp cfn outp outn sh rst cms cms resamp

* dc loop closed through large inductors, ac drive through large capacitors
.include benches/amplify_dc.inc
* the refresh level is read from the amplifier's own replica
bref cmref 0 v = v(xota.cmref)
* a differential output level is set by altering vswp and vswn, since the dc
* loop holds the outputs apart by their sum; series sources with the inductors
* slow a transient, so only this bench has them
vswp outp feedp 0
vswn outn feedn 0
xdc cmref vcm outp outn feedp feedn topp topn cms amplify_dc
vin inx 0 dc 0 ac 1
ein1 inpx vcm inx 0 0.5
ein2 innx vcm inx 0 -0.5
cinp inpx topp 1
cinn innx topn 1

* stage-2 load stand-in, cf outer plates on the outputs
cl1 outp 0 1.5p
cl2 outn 0 1.5p
ccfp cfp 0 0.2p
ccfn cfn 0 0.2p

.nodeset v(ibias)=0.8 v(cms)=0.75 v(outp)=0.9 v(outn)=0.9 v(topp)=0.9 v(topn)=0.9
* the amplifier's own bias nodes too: without them whether the operating
* point converges depends on the order in which the extraction lists devices
.nodeset v(xota.cmref)=0.735 v(xota.bpc)=0.41 v(xota.bnc)=1.11 v(xota.bp)=1.0

.control
set num_threads=1
op
print v(outp) v(outn) v(xota.tail) v(xota.fp) v(xota.sp) v(cms) v(xota.cmref) v(xota.bpc) v(xota.bnc)

* an operating point away from the bias voltages gives no figure
let ocm = (v(outp)+v(outn))/2
if (v(ibias) < 0.5) | (ocm < 0.7) | (ocm > 1.1) | (v(xota.tail) < 0.1)
  echo "operating point rejected"
  quit 1
end
let ocm_mv = 1000*(ocm - v(vcm))
echo "ocm_offset_mv = $&ocm_mv"

ac dec 20 1 1e10
let gain = v(outp,outn)/v(topp,topn)
let gdb = db(gain)
meas ac a0 find gdb at=10
meas ac ugf when gdb=0
echo "dc_gain_db = $&a0"
echo "ugf_hz = $&ugf"

* the same at both ends of the +-0.4 V residue range
foreach swing 0.2 -0.2
  alter vswp dc=$swing
  alter vswn dc=-$swing
  op
  let out = v(outp) - v(outn)
  if abs(abs(out) - 0.4) > 0.01
    echo "output not at the residue edge: $&out V"
    quit 1
  end
  ac dec 20 1 1e3
  let gdb = db(v(outp,outn)/v(topp,topn))
  meas ac aedge find gdb at=10
  if $swing > 0
    echo "dc_gain_low_db = $&aedge"
  else
    echo "dc_gain_high_db = $&aedge"
  end
end
.endc
