ibias: comparator bias current over temperature
.include ../cells/vref.sp
.include ../cells/amp.sp
.include ../cells/iout.sp
.include ../cells/bias.sp
.include ../cells/comp.sp
.include ../cells/ready.sp

* Supply and reference core
vdda vdda 0 {vdd}
xref vdda 0 vref ibamp vref
xamp vdda 0 vref vzt ibamp amp
xout vdda 0 vzt irefm iout
vmref iref irefm 0
xbias vdda 0 iref itail i2 iok bias

* Comparator on vref and a tap above it, through the string's source impedance
vtap tapsource 0 {vcore*0.7}
rtap tapsource tap 30k
vmtail itail itailcomp 0
xcomp vdda 0 tap vref itailcomp i2 low comp
xready vdda 0 iok low vref rst_req ready

* Start the operating point in the running state, since the start-up has its own testbench
.nodeset v(xref.vloc)={vdd-0.35} v(xref.pg)={vdd-1.05} v(xref.n1)=0.5 v(vref)=0.76 v(xref.vc)=1.11
.nodeset v(xref.a)=0.53 v(xref.b)=0.07 v(xref.c)=0.63 v(xref.d)=0.14 v(xref.e3)=0.57 v(xref.e5)=0.61
* Guide the amplifier too, because the solver can land on a nonphysical point near 50 C
.nodeset v(vzt)=1.1 v(xamp.fb)=0.76 v(xamp.xcore.tail)=1.9 v(xamp.xcore.x)=0.6 v(xamp.xcore.y)=0.6

.control
set num_threads=1
save vref i(vmtail) i(vmref)
set templist = ( -40 -20 0 27 50 85 )
let currents = vector(6)
let references = vector(6)
let biases = vector(6)
let k = 0

* Sweep temperature
* The operating point can stop at a point that is not an equilibrium, with vref up to 13 mV
* off, so each temperature takes its values at the end of a 100 us transient started there.
foreach t $templist
  option temp=$t
  tran 1u 100u 0 2u
  let last = length(time) - 1
  let current = i(vmtail)
  let reference = v(vref)
  let bias = i(vmref)
  let currents[k] = current[last]
  let references[k] = reference[last]
  let biases[k] = bias[last]
  let itail_ua = currents[k] * 1e6
  let vref_now = references[k]
  echo "temp $t itail_ua $&itail_ua vref $&vref_now"
  let k = k + 1
end

* Report the largest deviation from 27 C
let deviation = 100 * abs(currents - currents[3]) / currents[3]
let dev_pct = vecmax(deviation)
let vref_v = references[3]
let vref_span_mv = 1e3 * (vecmax(references) - vecmin(references))
let iref_ua = biases[3] * 1e6
let itail_ua = currents[3] * 1e6
echo "dev_pct = $&dev_pct"
echo "vref_v = $&vref_v"
echo "vref_span_mv = $&vref_span_mv"
echo "iref_ua = $&iref_ua"
echo "itail_ua = $&itail_ua"
.endc
.end
