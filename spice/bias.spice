* constant-gm bias reference

.subckt bias vdd vss ibias

* core
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long l for supply rejection, w/l of 2 near 10 ua
XMN2A vbp vbn vr vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of the 4x device, same as xmn1
XMN2B vbp vbn vr vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of the 4x device, same as xmn1
XMN2C vbp vbn vr vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of the 4x device, same as xmn1
XMN2D vbp vbn vr vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of the 4x device, same as xmn1
XR1 vr vss vss sky130_fd_pr__res_high_po w=1 l=26 $ about 8.8 kohm, sets 10 ua a branch at tt
XMP1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low vt keeps vbp high at 1.62 v, long l for supply rejection
XMP2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xmp1

* output, two units for 20 ua
XMP3A ibias vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xmp1, stays saturated to 1.2 v out at ss_cold
XMP3B ibias vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xmp1

* start-up
XMS1 sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 1 ua once running
XMS2 sense vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers xms1 once vbn is up
XMS3 vbp sense vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick current, off when sense is low

* estimated wire loads
Cwire_vbn vbn vss 10f
Cwire_vbp vbp vss 10f
Cwire_ibias ibias vss 10f
.ends
