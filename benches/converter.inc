* whole converter on 9 dc inputs (1 warm-up, 8 measured), records echoed for dorsap.post
.include spice/stage1.sp
.include spice/stage2.sp
.include spice/dorsap.sp

* first c0 rise: the second clock rise after rst_n, through the two-flop synchroniser
* The controller registers each code LATENCY cycles after its sampling edge
* (LATENCY in dorsap_pkg). The deck echoes the value it reads at, and
* dorsap.post refuses a log whose value differs from the package's.
.param t0 = {6.5*tclk}
.param tconv = {20*tclk}
.param latency = 30
.csparam tclk = {tclk}
.csparam t0 = {t0}
.csparam tconv = {tconv}
.csparam latency = {latency}
.csparam supply = {vdd}

vdd vdd 0 {vdd}

.include benches/references.inc

* clock and reset through their source impedance, 100 ps edges
vclk clks 0 pulse(0 {dvdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
cclk clk 0 20f
vrstn rsts 0 pwl(0 0 {5.2*tclk} 0 {5.2*tclk+100p} {dvdd})
rrstn rsts rst_n 1k
crstn rst_n 0 20f

* calibration on from the start, so both dithers and their removal run
vcal cals 0 {dvdd}
rcal cals cal_en 1k
ccal cal_en 0 20f

* inputs change 1 ns before each c0 rise: warm-up +0.7 V, then d1 = 1, 6, 11, 12, 19, 20, 25, 30 at mid-step points
.param v0 = 0.7
.param v1 = -0.74921875
.param v2 = -0.46171875
.param v3 = -0.23671875
.param v4 = -0.17421875
.param v5 = 0.19921875
.param v6 = 0.20703125
.param v7 = 0.48203125
.param v8 = 0.71953125
vsp sp 0 pwl(0 {0.9+v0/2}
+ {t0+1*tconv-1n} {0.9+v0/2} {t0+1*tconv} {0.9+v1/2} {t0+2*tconv-1n} {0.9+v1/2} {t0+2*tconv} {0.9+v2/2}
+ {t0+3*tconv-1n} {0.9+v2/2} {t0+3*tconv} {0.9+v3/2} {t0+4*tconv-1n} {0.9+v3/2} {t0+4*tconv} {0.9+v4/2}
+ {t0+5*tconv-1n} {0.9+v4/2} {t0+5*tconv} {0.9+v5/2} {t0+6*tconv-1n} {0.9+v5/2} {t0+6*tconv} {0.9+v6/2}
+ {t0+7*tconv-1n} {0.9+v6/2} {t0+7*tconv} {0.9+v7/2} {t0+8*tconv-1n} {0.9+v7/2} {t0+8*tconv} {0.9+v8/2})
vsn sn 0 pwl(0 {0.9-v0/2}
+ {t0+1*tconv-1n} {0.9-v0/2} {t0+1*tconv} {0.9-v1/2} {t0+2*tconv-1n} {0.9-v1/2} {t0+2*tconv} {0.9-v2/2}
+ {t0+3*tconv-1n} {0.9-v2/2} {t0+3*tconv} {0.9-v3/2} {t0+4*tconv-1n} {0.9-v3/2} {t0+4*tconv} {0.9-v4/2}
+ {t0+5*tconv-1n} {0.9-v4/2} {t0+5*tconv} {0.9-v5/2} {t0+6*tconv-1n} {0.9-v5/2} {t0+6*tconv} {0.9-v6/2}
+ {t0+7*tconv-1n} {0.9-v6/2} {t0+7*tconv} {0.9-v7/2} {t0+8*tconv-1n} {0.9-v7/2} {t0+8*tconv} {0.9-v8/2})
rsp sp inp 100
rsn sn inn 100

xdut vdd 0 inp inn vrefp vrefn vcm clk rst_n cal_en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 df2 df1 df0 valid ovr dorsap

* bench load on the outputs
cd9 d9 0 10f
cd8 d8 0 10f
cd7 d7 0 10f
cd6 d6 0 10f
cd5 d5 0 10f
cd4 d4 0 10f
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f
cdf2 df2 0 10f
cdf1 df1 0 10f
cdf0 df0 0 10f
cvalid valid 0 10f
covr ovr 0 10f

.nodeset v(xdut.ibias)=0.78 v(xdut.x1.cm)=0.78 v(xdut.outp)=0.9 v(xdut.outn)=0.9
+ v(xdut.x1.topp)=0.9 v(xdut.x1.topn)=0.9

.option klu

.control
set num_threads=1
save d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 df2 df1 df0 valid ovr xdut.outp xdut.outn xdut.ibias xdut.x1.cm vdd#branch sp sn
+ xdut.dp xdut.dm xdut.sd2 xdut.sd1 xdut.sd0
let tstop = t0 + 8*tconv + (4 + latency + 1)*tclk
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
let ocm = (v(xdut.outp) + v(xdut.outn))/2

* bias and output common mode settled before the first measured input
let ta = t0 + 19.5*tclk
let tb = t0 + 8*tconv + 19.5*tclk
meas tran bias_a find v(xdut.ibias) at=$&ta
meas tran bias_b find v(xdut.ibias) at=$&tb
meas tran cmfb_a find v(xdut.x1.cm) at=$&ta
meas tran cmfb_b find v(xdut.x1.cm) at=$&tb
let drift = max(abs(bias_a - bias_b), abs(cmfb_a - cmfb_b))
if drift > 5m
  echo "bias or cmfb not settled before the measured inputs: $&drift V"
  quit 1
end

* analog supply power over the 8 measured conversions
let tp0 = t0 + 1*tconv
let tp1 = t0 + 9*tconv
meas tran iavg avg vdd#branch from=$&tp0 to=$&tp1
let analog_mw = -iavg*supply*1000
echo "analog_mw = $&analog_mw"

* one record per conversion: input at its c4 rise, code and fine code half a
* cycle after the edge that registers them, residue at the next c0 rise with
* the p and s that stage 2 takes it with
echo "latency $&latency"
echo "inputs 8"
echo "warmup 1"
let k = 0
while k < 9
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
