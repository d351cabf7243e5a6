* records of the converter's conversions, for dorsap.post
* The deck that includes this runs its transient in a .control block of its
* own before it, saves the nodes read here, and sets tclk, t0, tconv,
* latency, warmup and inputs as .csparam.
.control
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

* one record per conversion: input at its c4 rise, code and fine code half a
* cycle after the edge that registers them, residue at the next c0 rise with
* the p and s that stage 2 takes it with
echo "latency $&latency"
echo "inputs $&inputs"
echo "warmup $&warmup"
let k = 0
while k < warmup + inputs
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
