dorsap power-up from 0 V, the first 8 conversions after reset
.include spice/stage1.sp
.include spice/stage2.sp
.include spice/dorsap.sp

* AVDD, DVDD and the references ramp together over ramp, and rst_n is released
* treset after the ramp, between clock edges; ramp + treset must be a whole
* number of clock periods
.param ramp = 100n
.param treset = 1u
.param tclk = 10n
.param trel = {ramp + treset + 0.2*tclk}
.param t0 = {trel + 1.3*tclk}
.param tconv = {20*tclk}
.param latency = 30
.csparam tclk = {tclk}
.csparam t0 = {t0}
.csparam tconv = {tconv}
.csparam latency = {latency}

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
let tstop = t0 + 7*tconv + (4 + latency + 1)*tclk
tran 0.2n $&tstop 0 0.2n

let code = (v(d9) gt 0.9)*512 + (v(d8) gt 0.9)*256 + (v(d7) gt 0.9)*128 + (v(d6) gt 0.9)*64
+ + (v(d5) gt 0.9)*32 + (v(d4) gt 0.9)*16 + (v(d3) gt 0.9)*8 + (v(d2) gt 0.9)*4
+ + (v(d1) gt 0.9)*2 + (v(d0) gt 0.9)
let fine = code*8 + (v(df2) gt 0.9)*4 + (v(df1) gt 0.9)*2 + (v(df0) gt 0.9)
let plus = v(xdut.dp) gt 0.9
let minus = v(xdut.dm) gt 0.9
let dither2 = (v(xdut.sd2) gt 0.9)*4 + (v(xdut.sd1) gt 0.9)*2 + (v(xdut.sd0) gt 0.9)
let vld = v(valid) gt 0.9
let ovf = v(ovr) gt 0.9
let res = v(xdut.outp) - v(xdut.outn)
let din = v(sp) - v(sn)

* one record per conversion, read as in the converter bench
echo "latency $&latency"
echo "inputs 8"
echo "warmup 0"
let k = 0
while k < 8
  let tsample = t0 + k*tconv + 4*tclk
  let tcode = tsample + (latency + 0.5)*tclk
  let tres = t0 + (k+1)*tconv + 0.3n

  * a failed measure keeps its old value, so each starts from a sentinel
  let rcode = -1
  let rfine = -1
  let rvalid = -1
  let rovr = -1
  let rres = 99
  let rplus = -1
  let rminus = -1
  let rsd = -1
  let vin = 99
  meas tran rcode find code at=$&tcode
  meas tran rfine find fine at=$&tcode
  meas tran rvalid find vld at=$&tcode
  meas tran rovr find ovf at=$&tcode
  meas tran rres find res at=$&tres
  meas tran rplus find plus at=$&tres
  meas tran rminus find minus at=$&tres
  meas tran rsd find dither2 at=$&tres
  meas tran vin find din at=$&tsample
  if (rcode < 0) | (rfine < 0) | (rvalid < 0) | (rovr < 0) | (rres > 98) | (rplus < 0) | (rminus < 0) | (rsd < 0) | (vin > 98)
    echo "record $&k: a measure failed"
    quit 1
  end
  if rplus & rminus
    echo "record $&k: dp and dm both high"
    quit 1
  end
  let rp = rplus - rminus
  echo "record $&k $&vin $&rcode $&rfine $&rvalid $&rovr $&rres $&rp $&rsd"
  let k = k + 1
end
.endc
.end
