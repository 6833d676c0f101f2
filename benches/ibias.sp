ibias: comparator bias current over temperature
.include ../cells/vref.sp
.include ../cells/amp.sp
.include ../cells/iout.sp
.include ../cells/bias.sp

* Supply and reference core
vdda vdda 0 {vdd}
xref vdda 0 vref ibamp vref
xamp vdda 0 vref vzt ibamp amp
xout vdda 0 vzt irefm iout
vmref iref irefm 0
xbias vdda 0 iref itail i2 iok bias

* Hold the outputs where the comparator and ready sensor hold them
vtail itail tailnode 0
vtailnode tailnode 0 {vdd-1.5}
vi2 i2 0 1.0
vok iok 0 1.0

* Start the operating point in the running state, since the start-up has its own testbench
.nodeset v(xref.pg)={vdd-0.8} v(xref.n1)=0.5 v(vref)=0.8
* Guide the amplifier too, because the solver can land on a nonphysical point near 50 C
.nodeset v(vzt)=1.1 v(xamp.fb)=0.8 v(xamp.xcore.tail)=1.9 v(xamp.xcore.x)=0.6 v(xamp.xcore.y)=0.6

.control
set num_threads=1
set templist = ( -40 -20 0 27 50 85 )
let currents = vector(6)
let references = vector(6)
let biases = vector(6)
let k = 0

* Sweep temperature
foreach t $templist
  option temp=$t
  op
  let currents[k] = i(vtail)
  let references[k] = v(vref)
  let biases[k] = i(vmref)
  let itail_ua = currents[k] * 1e6
  echo "temp $t itail_ua $&itail_ua"
  let k = k + 1
end

* Report the largest deviation from 27 C
let deviation = 100 * abs(currents - currents[3]) / currents[3]
let dev_pct = vecmax(deviation)
let vref_v = references[3]
let vref_span_mv = 1e3 * (vecmax(references) - vecmin(references))
let iref_ua = biases[3] * 1e6
echo "dev_pct = $&dev_pct"
echo "vref_v = $&vref_v"
echo "vref_span_mv = $&vref_span_mv"
echo "iref_ua = $&iref_ua"
.endc
.end
