* comparator noise, .noise estimate over the integration window found by a
* transient of the comparator alone. the including deck supplies vdd and dvdd.

* comparator clocked on a 1 mv input from the stage-1 top plates
vclk clocksource 0 pulse(0 {dvdd} 1n 100p 100p 4.9n 10n)
rclk clocksource clock 100
vcompp compsp 0 0.9005
vcompn compsn 0 0.8995
rcompp compsp compinp 500
rcompn compsn compinn 500
ccompp compinp 0 2.3p
ccompn compinn 0 2.3p
xcomp vdd 0 compinp compinn clock compoutp compoutn comp
cloadp compoutp 0 5f
cloadn compoutn 0 5f
.ic v(compoutp)=0 v(compoutn)={dvdd}

* the comp input stage with the clock high, drains held at the mid-window
* x-node voltage
vpaircm paircm 0 0.9
vdiff diff 0 0 ac 1
epairp gp paircm diff 0 0.5
epairn gn paircm diff 0 -0.5
xpair 0 vdd gp gn dp dn comp_input
vxnode xnode 0 1.5
vsensep xnode dp 0
vsensen xnode dn 0
hsensep currentp 0 vsensep 1k
hsensen currentn 0 vsensen 1k

.control
set num_threads=1

* comp integration window: tail clock edge until the x-node difference peaks,
* where the nmos pair of the latch takes over
save v(vdd) v(xcomp.clkd) v(xcomp.xp) v(xcomp.xn)
tran 5p 12n
let half = v(vdd)[0]/2
let xdifference = v(xcomp.xn) - v(xcomp.xp)
let xslope = deriv(xdifference)
let xcm = (v(xcomp.xp) + v(xcomp.xn))/2
let tstart = -1
let trising = -1
let tstop = -1
meas tran tstart when v(xcomp.clkd)=half rise=2
let xpeak = -1
meas tran xpeak max xdifference from=tstart to=12n
if xpeak <= 0
  echo "noise: no comp x-node signal"
  quit 1
end
let xhalf = xpeak/2
meas tran trising when xdifference=xhalf rise=1 from=tstart
meas tran tstop when xslope=0 fall=1 from=trising
if tstart < 0 or trising < tstart or tstop < trising
  echo "noise: no comp integration window"
  quit 1
end
let window = tstop - tstart
let tmiddle = tstart + window/2
let xmiddle = -1
meas tran xmiddle find xcm at=tmiddle
if xmiddle < 0
  echo "noise: no comp x-node level"
  quit 1
end
set windowvalue = $&window
set xnodevalue = $&xmiddle

* the pair integrates its differential current over the window t, which
* weights its input-referred density by (sin(pi f t)/(pi f t))^2. the tran
* save list is dropped first, since it would leave the noise run without data.
delete all
alter vxnode dc=$xnodevalue
set lastplot = $curplot
noise v(currentp,currentn) vdiff dec 50 1k 1t
strcmp unchanged $curplot $lastplot
if $unchanged = 0
  echo "noise: comparator run failed"
  quit 1
end
setplot previous
let x = pi*frequency*$windowvalue
let weighted = inoise_spectrum^2 * (sin(x)/x)^2
let n = length(frequency)
let area = mean(0.5*(weighted[1,n-1] + weighted[0,n-2])*(frequency[1,n-1] - frequency[0,n-2]))*(n-1)
let comp_uv = 1e6*sqrt(area)

* referred to the converter input
let comp1_uv = comp_uv/(32/43.3)
let comp2_uv = comp_uv/8/0.95
let window_ps = 1e12*$windowvalue
echo comp1_uv = $&comp1_uv
echo comp2_uv = $&comp2_uv
echo comp_uv = $&comp_uv
echo window_ps = $&window_ps
.endc
