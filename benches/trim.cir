* Production trim search
.include macro.inc
.include drivers.inc

* rails at the trim condition, test mode
* The run starts from the operating point, so the reference has settled before the search begins;
* power-up is judged by its own benches.
vsa vdda_s 0 dc 3.3
vsc vddc_s 0 dc 1.085
vtmsel tmsel 0 dc 1

* successive approximation of the code
* The search holds trial code 16 until 2 us, then decides one bit at each rising clock edge from
* 3 to 7 us: a trial bit stays set only if reset is released, which means that the code's falling
* trip lies below the forced rail. Code edges take 100 ns, as slow as a fuse or register write
* through the 2k pin resistance; 10 ns edges stopped some mismatch samples with "timestep too
* small" at the reference's mirror gate.
vclk clk 0 dc 0 pulse(0 1 3u 5n 5n 0.5u 1u)
vrun run 0 dc 0 pwl(0 0 2u 0 2.01u 1)
brel released 0 v = v(rst_n) > v(half) ? 1 : 0
asearch_in [clk run released] [d_clk d_run d_rel] search_in
.model search_in adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1n fall_delay=1n)
asearch [d_clk d_run d_rel] [d_b4 d_b3 d_b2 d_b1 d_b0 d_done] search
.model search d_cosim(simulation="ivlng" sim_args=["trim_search.vvp"])
asearch_out [d_b4 d_b3 d_b2 d_b1 d_b0 d_done] [bit4 bit3 bit2 bit1 bit0 done] search_out
.model search_out dac_bridge(out_low=0 out_high=1 t_rise=100n t_fall=100n)

.control
set num_threads=1
option temp=27
save v(rst_n) v(half) v(xdut.vref) v(bit4) v(bit3) v(bit2) v(bit1) v(bit0) v(done)
* The step is capped at 250 ns. With 500 ns a step could land inside the output stage's edge,
* where Newton's iteration failed outright (at -40 C, as reset released).
tran 5n 8u 0 250n

* check that the operating point found the reference running
meas tran vref_start find v(xdut.vref) at=2u
if vref_start < 0.5
  echo "trim: vref is $&vref_start V at the operating point, so the reference did not start"
  quit 1
end

* check that the reference held still during the search
* A reference that still moves by 1 mV, 1.35 mV on the rail, could misplace the code by a step.
meas tran vref_end find v(xdut.vref) at=8u
let drift_mv = abs(vref_end - vref_start) * 1000
echo "trim: vref moved $&drift_mv mV during the search"
if drift_mv > 1
  echo "trim: the reference had not settled when the search started"
  quit 1
end

* read the code once the search is done
meas tran done_level find v(done) at=8u
if done_level < 0.5
  echo "trim: the search did not finish"
  quit 1
end
let trim_code = 0
foreach bit 4 3 2 1 0
  meas tran bit_level find v(bit$bit) at=8u
  let trim_code = trim_code * 2 + (bit_level gt 0.5)
end
if trim_code = 0
  echo "trim: code 0; every trial code up to 1 trips above 1.085 V, or code 0 is the answer"
end
echo "trim: code $&trim_code"
echo ".param trimcode = $&trim_code" > trim_code.inc
.endc
