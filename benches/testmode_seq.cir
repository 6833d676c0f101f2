* DIBOR test mode, sequencer run
.include macro.inc
.include drivers.inc

* The sequencer runs first. Then the circuit is read again without it, because its Icarus run
* can only start once, and the falling trips of the codes around the sequencer's code give the
* static trip code.
.param phase = 0
.param seq_code = 16
.func probe(k) {min(max(seq_code - 1 + k, 0), 31)}
.func bit(code, n) {floor(code / 2**n) - 2 * floor(code / 2**(n + 1))}

.if (phase == 0)

* rails from 0 V, core rail forced to 1.085 V
vsa vdda_s 0 dc 0 pwl(0 0 5u {vdd})
vsc vddc_s 0 dc 0 pwl(0 0 5u 1.085)

* tester signals at the core-rail level
* The clock runs at 1 MHz. The tester holds test mode, releases its reset at 2 us and starts at
* 30 us, once the macro has powered up.
vclk clk_a 0 dc 0 pulse(0 1.085 0.5u 5n 5n 0.495u 1u)
vrst rst_tst_a 0 dc 0 pwl(0 0 2u 0 2.01u 1.085)
vstart start_a 0 dc 0 pwl(0 0 30u 0 30.01u 1.085)
vfuse fuse_a 0 dc 0

* test mode held by the tester, code from the sequencer
vtmsel tmsel 0 dc 1

* sequencer in Icarus through d_cosim
* The core code is searched, so the select input, the always-on monitor's output and its fused
* code are held low, and the always-on code pins drive no load.
aadc [clk_a rst_tst_a start_a tm fuse_a rst_n fuse_a fuse_a fuse_a fuse_a fuse_a fuse_a
+ fuse_a fuse_a fuse_a fuse_a fuse_a]
+ [d_clk d_rst d_start d_tm d_select d_trip d_trip_aon d_f4 d_f3 d_f2 d_f1 d_f0
+ d_fa4 d_fa3 d_fa2 d_fa1 d_fa0] adc_core
.model adc_core adc_bridge(in_low=0.4 in_high=0.7 rise_delay=1n fall_delay=1n)
aseq [d_clk d_rst d_start d_tm d_select d_trip d_trip_aon d_f4 d_f3 d_f2 d_f1 d_f0
+ d_fa4 d_fa3 d_fa2 d_fa1 d_fa0]
+ [d_t4 d_t3 d_t2 d_t1 d_t0 d_a4 d_a3 d_a2 d_a1 d_a0 d_so d_done] seq
.model seq d_cosim(simulation="ivlng" sim_args=["dibor_seq_cosim.vvp"])
adac [d_t4 d_t3 d_t2 d_t1 d_t0 d_a4 d_a3 d_a2 d_a1 d_a0 d_so d_done]
+ [bit4 bit3 bit2 bit1 bit0 aon4 aon3 aon2 aon1 aon0 so done] dac_unit
.model dac_unit dac_bridge(out_low=0 out_high=1 t_rise=2n t_fall=2n)

.else

* static trips of four codes, from seq_code - 1 up
* From the operating point in test mode the core rail falls from 1.15 to 1.02 V at 5 mV/us once
* for each code, and returns to 1.15 V before the next code is set with 100 ns edges.
vsa vdda_s 0 dc {vdd}
vsc vddc_s 0 dc 1.15 pwl(0 1.15 5u 1.15 31u 1.02 33u 1.15 37u 1.15 63u 1.02 65u 1.15
+ 69u 1.15 95u 1.02 97u 1.15 101u 1.15 127u 1.02)
vtmsel tmsel 0 dc 1
vbit4 bit4 0 dc 0 pwl(0 {bit(probe(0), 4)} 34u {bit(probe(0), 4)} 34.1u {bit(probe(1), 4)}
+ 66u {bit(probe(1), 4)} 66.1u {bit(probe(2), 4)} 98u {bit(probe(2), 4)} 98.1u {bit(probe(3), 4)})
vbit3 bit3 0 dc 0 pwl(0 {bit(probe(0), 3)} 34u {bit(probe(0), 3)} 34.1u {bit(probe(1), 3)}
+ 66u {bit(probe(1), 3)} 66.1u {bit(probe(2), 3)} 98u {bit(probe(2), 3)} 98.1u {bit(probe(3), 3)})
vbit2 bit2 0 dc 0 pwl(0 {bit(probe(0), 2)} 34u {bit(probe(0), 2)} 34.1u {bit(probe(1), 2)}
+ 66u {bit(probe(1), 2)} 66.1u {bit(probe(2), 2)} 98u {bit(probe(2), 2)} 98.1u {bit(probe(3), 2)})
vbit1 bit1 0 dc 0 pwl(0 {bit(probe(0), 1)} 34u {bit(probe(0), 1)} 34.1u {bit(probe(1), 1)}
+ 66u {bit(probe(1), 1)} 66.1u {bit(probe(2), 1)} 98u {bit(probe(2), 1)} 98.1u {bit(probe(3), 1)})
vbit0 bit0 0 dc 0 pwl(0 {bit(probe(0), 0)} 34u {bit(probe(0), 0)} 34.1u {bit(probe(1), 0)}
+ 66u {bit(probe(1), 0)} 66.1u {bit(probe(2), 0)} 98u {bit(probe(2), 0)} 98.1u {bit(probe(3), 0)})
vprobe0 probe0 0 dc {probe(0)}
vprobe1 probe1 0 dc {probe(1)}
vprobe2 probe2 0 dc {probe(2)}
vprobe3 probe3 0 dc {probe(3)}

.endif

.control
set num_threads=1

* search with the sequencer from all nodes at 0 V, then read the shifted code
save v(so) v(done) v(clk_a) v(rst_n)
tran 2n 100u 0 250n uic
meas tran t_done when v(done)=0.5 rise=1
let seq_code = 0
foreach bit 4 3 2 1 0
  let t_bit = t_done - (0.5 + $bit) * 1u
  meas tran so_bit find v(so) at=$&t_bit
  let seq_code = seq_code * 2 + (so_bit gt 0.5)
end
set seq_code = "$&seq_code"
echo "seq_code = $seq_code"

* falling trips of the codes around it
* Each window holds the trip of a code within a step of the sequencer's code, so a trip outside
* it fails its measure and the run.
alterparam phase = 1
alterparam seq_code = $seq_code
reset
save v(rst_n) v(half) v(vddc)
tran 2n 127u 0 500n
set static_code = -1
foreach window 0 1 2 3
  let start = 5u + $window * 32u
  let stop = start + 26u
  meas tran t_trip when v(rst_n)=v(half) fall=1 from=$&start to=$&stop
  meas tran trip_v find v(vddc) at=t_trip
  let code = @vprobe$window[dc]
  echo "code $&code falls at $&trip_v V"
  if trip_v le 1.085
    set static_code = "$&code"
  end
  unlet t_trip
  unlet trip_v
end

* the static trip code is the highest code whose falling trip is at or below 1.085 V
* With no such code among the four, the static code lies at least two steps below.
if $static_code < 0
  let static_code = $seq_code - 2
else
  let static_code = $static_code
end
let code_error_steps = abs($seq_code - static_code)
echo "static_code = $&static_code"
echo "code_error_steps = $&code_error_steps"
.endc
