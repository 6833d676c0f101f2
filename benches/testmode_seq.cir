* DIBOR test mode, sequencer run
.include macro.inc
.include drivers.inc
vsa vdda_s 0 dc {vdd}
vsc vddc_s 0 dc 1.085

* tester signals at the core-rail level
* The clock runs at 1 MHz. The tester holds test mode, releases its reset at 2 us and starts at 5 us.
vclk clk_a 0 dc 0 pulse(0 1.085 0.5u 5n 5n 0.495u 1u)
vrst rst_tst_a 0 dc 0 pwl(0 0 2u 0 2.01u 1.085)
vstart start_a 0 dc 0 pwl(0 0 5u 0 5.01u 1.085)
vfuse fuse_a 0 dc 0

* static code from the search run
vstatic static_node 0 dc {trimcode}

* test mode held by the tester, code from the sequencer
vtmsel tmsel 0 dc 1

* sequencer in Icarus through d_cosim
aadc [clk_a rst_tst_a start_a tm rst_n fuse_a fuse_a fuse_a fuse_a fuse_a]
+ [d_clk d_rst d_start d_tm d_trip d_f4 d_f3 d_f2 d_f1 d_f0] adc_core
.model adc_core adc_bridge(in_low=0.4 in_high=0.7 rise_delay=1n fall_delay=1n)
aseq [d_clk d_rst d_start d_tm d_trip d_f4 d_f3 d_f2 d_f1 d_f0]
+ [d_t4 d_t3 d_t2 d_t1 d_t0 d_so d_done] seq
.model seq d_cosim(simulation="ivlng" sim_args=["dibor_seq_cosim.vvp"])
adac [d_t4 d_t3 d_t2 d_t1 d_t0 d_so d_done] [bit4 bit3 bit2 bit1 bit0 so done] dac_unit
.model dac_unit dac_bridge(out_low=0 out_high=1 t_rise=2n t_fall=2n)

.control
set num_threads=1
save v(so) v(done) v(clk_a) v(rst_n)

* search with the sequencer, then read the shifted code
* The tester holds test mode and the Icarus run can only start once, so this is the only analysis.
tran 2n 80u 0 50n
meas tran t_done when v(done)=0.5 rise=1
let seq_code = 0
foreach bit 4 3 2 1 0
  let t_bit = t_done - (0.5 + $bit) * 1u
  meas tran so_bit find v(so) at=$&t_bit
  let seq_code = seq_code * 2 + (so_bit gt 0.5)
end

let static_code = @vstatic[dc]
let code_error_steps = abs(seq_code - static_code)
echo "static_code = $&static_code"
echo "seq_code = $&seq_code"
echo "code_error_steps = $&code_error_steps"
.endc
