* residue amplifier: folded-cascode ota, sc cmfb, reset and feedback switches
.subckt resamp vdd vss ibias vcm topp topn cfp cfn outp outn sh rst cms cmg

* bias from the 20 uA reference
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference diode, 5 uA per square like tail and sinks
XMB1 bp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA into the pmos diode
XMB2 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pmos reference, same density as the sources
XMB3 bpc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA for the pmos cascode bias
XMB4 bpc bpc vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ sets vbpc so that at 1.1 V out the sources keep 0.3 V and the cascodes 0.22 V, ff at 85 C and 1.62 V
XMB5 bnc bp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA for the nmos cascode bias
XMB6 bnc bnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l = 1.6 lifts the sinks' drains to 0.35 V, clear of triode at ss_hot

* input pair, body on the tail node
XM1 fp topp tail tail sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=10 mult=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt, body on the tail in an isolated p-well (deep n-well, own ring): 0.3 V for the tail at ss_cold; 10 fingers
XM2 fn topn tail tail sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=10 mult=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xm1
XM3 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 400 uA tail, 20x the reference, for settling at ss_cold where the reference is 35 % low

* folded branches: pmos sources, pmos cascodes
XM4 fp bp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 m=10 mult=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 15x the pmos reference, about 270 uA at tt: half the tail plus the branch; 0.27 V across it at ss_hot
XM5 fn bp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 m=10 mult=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to xm4
XM6 outp bpc fp vdd sky130_fd_pr__pfet_01v8 w=18 l=0.8 m=10 mult=10 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ cascode, w = 18 for a 0.14 V saturation voltage, so it keeps its gain with the output at 1.1 V, ff at 85 C and 1.62 V
XM7 outn bpc fn vdd sky130_fd_pr__pfet_01v8 w=18 l=0.8 m=10 mult=10 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ matched to xm6

* nmos cascoded sinks
XM8 outp bnc sp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, 76 uA at tt
XM9 outn bnc sn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xm8
XM10 sp cmg vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.75 m=5 mult=5 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ sink, gate from the cmfb; 4.5/0.75 lowers its saturation voltage for about the same gate area on the sense node; fingers of the replica's size so the two track
XM11 sn cmg vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.75 m=5 mult=5 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ matched to xm10

* replica of one folded half at two fifths of its current: its sink gate,
* diode-connected through the cascode, is the gate level that carries the
* branch current, so the cmfb refresh puts the output common mode on vcm
XMR1 rtail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two fifths of half the tail, 80 uA, in two fingers beside the tail; the branch current is the small difference of source and tail currents, so this device's mismatch leads the common-mode spread
XMR2 rfold vcm rtail tail sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two fifths of xm1 at the summing-node level, so xmr1 sees the tail's vds; shares the pair's p-well, rtail is within millivolts of tail
XMR3 rfold bp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 m=4 mult=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ two fifths of xm4
XMR4 cmref bpc rfold vdd sky130_fd_pr__pfet_01v8 w=18 l=0.8 m=4 mult=4 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ two fifths of xm6
XMR5 cmref bnc rsink vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two fifths of xm8, sets xmr6's vds equal to the sinks'
XMR6 rsink cmref vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.75 m=2 mult=2 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ two fifths of xm10

* sc cmfb: sense caps charged to vcm - cmref during reset
XCC1 cms outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF; against the 180 fF of sink gate the pair passes two thirds of a common-mode error to the sinks, so a replica error moves the output common mode by only 1.5 times
XCC2 cms outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to xcc1

* control buffers
XSB1 shb sh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage, light load on the bridge
XSB2 shb sh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos
XSB3 shp shb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives 48 um of switch gate
XSB4 shp shb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the nmos
XSB5 shn shp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ complement for the pmos gates
XSB6 shn shp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the nmos
XRB1 rsb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage, light load on the bridge
XRB2 rsb rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos
XRB3 rsp rsb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset gates, amplify pmos gates
XRB4 rsp rsb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the nmos
XRB5 rsn rsp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset pmos gates, amplify nmos gates
XRB6 rsn rsp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the nmos

* summing nodes to vcm while tracking
XS1 topp shp vcm vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=7 as=7 pd=48.6 ps=48.6 $ lvt gate conducts at 0.9 V at ss_cold; 0.5 kohm there keeps the tracking tau under 3.9 ns
XS2 topp shn vcm vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.9 as=13.9 pd=96.6 ps=96.6 $ lvt pmos needs l >= 0.35
XS3 topn shp vcm vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=7 as=7 pd=48.6 ps=48.6 $ matched to xs1
XS4 topn shn vcm vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.9 as=13.9 pd=96.6 ps=96.6 $ matched to xs2

* reset: outputs and cf outer plates to vcm, cmfb sense to the replica level
XR1 outp rsp vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ holds the output while the ota is overdriven during the sar
XR2 outp rsn vcm vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ lvt pmos needs l >= 0.35
XR3 outn rsp vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ matched to xr1
XR4 outn rsn vcm vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ matched to xr2
XR5 cfp rsp vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries no dc current, small to keep charge injection low
XR6 cfp rsn vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for a balanced gate
XR7 cfn rsp vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xr5
XR8 cfn rsn vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xr6
XR9 cms rsp cmref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refresh to cmref; an nmos conducts at 0.7 V
XR10 cms rsn cmref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opposite gate edge cancels part of the nmos charge injection

* amplify: cf outer plates onto the outputs
XA1 cfp rsn outp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ under 0.7 kohm at ss_cold, so its zero with cf stays above 1 GHz
XA2 cfp rsp outp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ lvt pmos needs l >= 0.35
XA3 cfn rsn outn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ matched to xa1
XA4 cfn rsp outn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ matched to xa2

.ends resamp
