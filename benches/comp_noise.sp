comp input-referred noise, .noise estimate over the integration phase

* supplies
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* clocked comp for the integration window, 1 mv input
vclk clks 0 pulse(0 {dvdd} 20n 100p 100p 4.9n 10n)
rclk clks clk 100
vsrcp srcp 0 0.9005
vsrcn srcn 0 0.8995
rsrcp srcp inp 500
rsrcn srcn inn 500
ctopp inp 0 2.3p
ctopn inn 0 2.3p
xdut vdd 0 inp inn clk outp outn comp
cloadp outp 0 5f
cloadn outn 0 5f
.ic v(outp)=0 v(outn)={dvdd}

* stand-in for the comp input pair and tail with the clock high, drains held
* at the mid-window x-node voltage; sizes follow XMT, XMIP and XMIN in comp
vcm cm 0 0.9
vdiff diff 0 0 ac 1
einp gp cm diff 0 0.5
einn gn cm diff 0 -0.5
xmtail tail vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMT
xmpairp dp gp tail 0 sky130_fd_pr__nfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMIP
xmpairn dn gn tail 0 sky130_fd_pr__nfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMIN
vhold hold 0 1.5
vsensep hold dp 0
vsensen hold dn 0
hsensep currentp 0 vsensep 1k
hsensen currentn 0 vsensen 1k

.control
set num_threads=1
save v(vdd) v(xdut.clkd) v(xdut.xp) v(xdut.xn)

* integration window: tail clock edge until the x-node difference peaks,
* where the nmos pair of the latch takes over
tran 2p 40n
let half = v(vdd)[0]/2
let xdifference = v(xdut.xn) - v(xdut.xp)
let xslope = deriv(xdifference)
let xcm = (v(xdut.xp) + v(xdut.xn))/2
let tstart = -1
let trising = -1
let tstop = -1
meas tran tstart when v(xdut.clkd)=half rise=2
let xpeak = -1
meas tran xpeak max xdifference from=tstart to=40n
if xpeak <= 0
  echo comp_noise: no x-node signal
  quit 1
end
let xhalf = xpeak/2
meas tran trising when xdifference=xhalf rise=1 from=tstart
meas tran tstop when xslope=0 fall=1 from=trising
if tstart < 0 or trising < tstart or tstop < trising
  echo comp_noise: no integration window
  quit 1
end
let window = tstop - tstart
let tmiddle = tstart + window/2
let xmiddle = -1
meas tran xmiddle find xcm at=tmiddle
if xmiddle < 0
  echo comp_noise: no x-node level
  quit 1
end
set windowvalue = $&window
set holdvalue = $&xmiddle

* ngspice has no periodic noise analysis, so the figure is an estimate. the
* pair integrates its differential current on the x nodes over the window t,
* which weights the input-referred density by |sin(pi f t)/(pi f t)|^2 (white
* noise alone gives density^2/(2 t)). the sum runs from 1 khz. the latch devices
* and the integration that goes on at the latch nodes are left out.
delete all
alter vhold dc=$holdvalue
noise v(currentp,currentn) vdiff dec 200 1k 1t
setplot noise1
let f = frequency
let x = pi*f*$windowvalue
let weighted = inoise_spectrum^2 * (sin(x)/x)^2
let n = length(f)
let area = mean(0.5*(weighted[1,n-1] + weighted[0,n-2])*(f[1,n-1] - f[0,n-2]))*(n-1)
let comp_uv = 1e6*sqrt(area)
let window_ps = 1e12*$windowvalue
echo window_ps = $&window_ps
echo comp_uv = $&comp_uv
quit 0
.endc

.end
