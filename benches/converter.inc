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
.param warmup = 1
.param inputs = 8
.csparam tclk = {tclk}
.csparam t0 = {t0}
.csparam tconv = {tconv}
.csparam latency = {latency}
.csparam warmup = {warmup}
.csparam inputs = {inputs}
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
let tstop = t0 + (warmup + inputs - 1)*tconv + (4 + latency + 1)*tclk
tran 0.2n $&tstop 0 0.2n

* bias and output common mode settled before the first measured input
* a failed measure keeps its old value, so each starts from a sentinel
let ta = t0 + (warmup - 1)*tconv + 19.5*tclk
let tb = t0 + (warmup + inputs - 1)*tconv + 19.5*tclk
let bias_a = -1
let bias_b = -1
let cmfb_a = -1
let cmfb_b = -1
meas tran bias_a find v(xdut.ibias) at=$&ta
meas tran bias_b find v(xdut.ibias) at=$&tb
meas tran cmfb_a find v(xdut.x1.cm) at=$&ta
meas tran cmfb_b find v(xdut.x1.cm) at=$&tb
if (bias_a < 0) | (bias_b < 0) | (cmfb_a < 0) | (cmfb_b < 0)
  echo "bias or cmfb measure failed"
  quit 1
end
let drift = max(abs(bias_a - bias_b), abs(cmfb_a - cmfb_b))
if drift > 5m
  echo "bias or cmfb not settled before the measured inputs: $&drift V"
  quit 1
end

* analog supply power over the measured conversions
let tp0 = t0 + warmup*tconv
let tp1 = t0 + (warmup + inputs)*tconv
let iavg = 1
meas tran iavg avg vdd#branch from=$&tp0 to=$&tp1
if iavg >= 0
  echo "supply current measure failed or not drawn from vdd"
  quit 1
end
let analog_mw = -iavg*supply*1000
echo "analog_mw = $&analog_mw"
.endc
.include benches/records.inc
