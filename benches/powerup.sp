dorsap power-up from 0 V, the first 8 conversions after reset
.include spice/stage1.sp
.include spice/stage2.sp
.include spice/dorsap.sp

* AVDD, DVDD and the references ramp together over ramp, and rst_n is released
* at least treset after the ramp, 2 ns after a clock fall
.param ramp = 100n
.param treset = 1u
.param tclk = 10n
.param trel = {ceil((ramp + treset)/tclk - 1e-6)*tclk + 0.2*tclk}
.param t0 = {trel + 1.3*tclk}
.param tconv = {20*tclk}
.param latency = 30
.param warmup = 0
.param inputs = 8
.csparam tclk = {tclk}
.csparam t0 = {t0}
.csparam tconv = {tconv}
.csparam latency = {latency}
.csparam warmup = {warmup}
.csparam inputs = {inputs}

vdd vdd 0 pwl(0 0 {ramp} {vdd})

* references: 10 ohm, 100 pF at each pin, ramped with the supply
vrp vrefpx 0 pwl(0 0 {ramp} 1.3)
rrp vrefpx vrefp 10
crp vrefp 0 100p
vrn vrefnx 0 pwl(0 0 {ramp} 0.5)
rrn vrefnx vrefn 10
crn vrefn 0 100p
vcmsrc vcmx 0 pwl(0 0 {ramp} 0.9)
rcm vcmx vcm 10
ccm vcm 0 100p

* The clock runs from time zero. The bridges drive the controller's lines at
* the final DVDD from time zero, since an XSPICE dac_bridge has a fixed level.
vclk clks 0 pulse(0 {dvdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
cclk clk 0 20f
vrstn rsts 0 pwl(0 0 {trel} 0 {trel+100p} {dvdd})
rrstn rsts rst_n 1k
crstn rst_n 0 20f
vcal cals 0 pwl(0 0 {ramp} {dvdd})
rcal cals cal_en 1k
ccal cal_en 0 20f

* inputs at their levels from time zero, each changing 1 ns before a c0 rise:
* code 32 first, then d1 = 6, 11, 12, 19, 20, 25, 30 at mid-step points
.param v1 = -0.74921875
.param v2 = -0.46171875
.param v3 = -0.23671875
.param v4 = -0.17421875
.param v5 = 0.19921875
.param v6 = 0.20703125
.param v7 = 0.48203125
.param v8 = 0.71953125
vsp sp 0 pwl(0 {0.9+v1/2}
+ {t0+1*tconv-1n} {0.9+v1/2} {t0+1*tconv} {0.9+v2/2} {t0+2*tconv-1n} {0.9+v2/2} {t0+2*tconv} {0.9+v3/2}
+ {t0+3*tconv-1n} {0.9+v3/2} {t0+3*tconv} {0.9+v4/2} {t0+4*tconv-1n} {0.9+v4/2} {t0+4*tconv} {0.9+v5/2}
+ {t0+5*tconv-1n} {0.9+v5/2} {t0+5*tconv} {0.9+v6/2} {t0+6*tconv-1n} {0.9+v6/2} {t0+6*tconv} {0.9+v7/2}
+ {t0+7*tconv-1n} {0.9+v7/2} {t0+7*tconv} {0.9+v8/2})
vsn sn 0 pwl(0 {0.9-v1/2}
+ {t0+1*tconv-1n} {0.9-v1/2} {t0+1*tconv} {0.9-v2/2} {t0+2*tconv-1n} {0.9-v2/2} {t0+2*tconv} {0.9-v3/2}
+ {t0+3*tconv-1n} {0.9-v3/2} {t0+3*tconv} {0.9-v4/2} {t0+4*tconv-1n} {0.9-v4/2} {t0+4*tconv} {0.9-v5/2}
+ {t0+5*tconv-1n} {0.9-v5/2} {t0+5*tconv} {0.9-v6/2} {t0+6*tconv-1n} {0.9-v6/2} {t0+6*tconv} {0.9-v7/2}
+ {t0+7*tconv-1n} {0.9-v7/2} {t0+7*tconv} {0.9-v8/2})
rsp sp inp 100
rsn sn inn 100

xdut vdd 0 inp inn vrefp vrefn vcm clk rst_n cal_en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 df2 df1 df0 valid ovr dorsap

* user's load on the outputs
cd9 d9 0 20f
cd8 d8 0 20f
cd7 d7 0 20f
cd6 d6 0 20f
cd5 d5 0 20f
cd4 d4 0 20f
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
cdf2 df2 0 20f
cdf1 df1 0 20f
cdf0 df0 0 20f
cvalid valid 0 20f
covr ovr 0 20f

.option klu

.control
set num_threads=1
save d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 df2 df1 df0 valid ovr xdut.outp xdut.outn sp sn
+ xdut.dp xdut.dm xdut.sd2 xdut.sd1 xdut.sd0
let tstop = t0 + (inputs - 1)*tconv + (4 + latency + 1)*tclk
tran 0.2n $&tstop 0 0.2n
.endc
.include benches/records.inc
.end
