Sequencer
=========

The test-mode sequencer (``rtl/dibor_seq.sv``) is clocked by the tester. In test mode it searches the
5-bit tap code by successive approximation from the MSB while the tester forces the core rail, and then
shifts the code out on ``so``. Each trial code is held for eight clocks, and its bit is kept only if the
macro's ``rst_n``, sampled through two flip-flops, shows reset released. Five shift clocks follow, MSB
first, and ``done`` is set one clock after the last bit, so a search takes 46 clocks from the edge that
takes ``start``. Outside test mode the fused codes go straight to the trim pins.

The sequencer searches either of the macro's two codes. ``select``, taken at ``start``, chooses the core
code (0) or the always-on monitor's code (1). For the always-on search the tester forces vdda to
2.8125 V, half a step above the 2.80 V target, and the decision comes from ``trip_aon`` (the macro's
``aon_ok``) instead of ``trip``. The searched code drives its own pins in test mode, and the other pins
carry their fused code.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - tester clock, 1 MHz in the benches
   * - ``rst_n_tst``
     - input
     - tester's reset, asynchronous, asserted low
   * - ``start``
     - input
     - starts a search in test mode, held until ``done``
   * - ``tm``
     - input
     - test mode
   * - ``select``
     - input
     - code to search, 0 for the core code and 1 for the always-on code, taken at ``start``
   * - ``fuse_code[4:0]``
     - input
     - fused core code
   * - ``fuse_code_aon[4:0]``
     - input
     - fused always-on code
   * - ``trip``
     - input
     - the macro's ``rst_n``, high while reset is released
   * - ``trip_aon``
     - input
     - the macro's ``aon_ok``, high while vdda lies above the always-on trip
   * - ``trim[4:0]``
     - output
     - the search code in a core search in test mode, ``fuse_code`` otherwise
   * - ``trim_aon[4:0]``
     - output
     - the search code in an always-on search in test mode, ``fuse_code_aon`` otherwise
   * - ``so``
     - output
     - shifted code, MSB first
   * - ``done``
     - output
     - set after the shift, cleared by the next search

Sequencer bench
---------------

The ``seqtb`` bench compiles the sequencer, the real-number model (``model/dibor.sv``) and the testbench
(``benches/seqtb.sv``) in Icarus with ``iverilog -g2012`` and runs them through ``benches/seqtb.tcl``. The
model reads the example parameter file ``model/params_typ.txt``, which the model bench wrote at the
typical corner, and its ``rst_n`` drives the sequencer's ``trip``. The tester's clock runs at 1 MHz, its
inputs change 250 ns after each rising edge and it strobes the outputs 900 ns after it. The always-on
rail ramps to 3.3 V in 10 us, and the core rail is then forced to each level in 2 us. You run the bench
with::

   signoff sim signoff/dibor.toml seqtb --corner typ

or with ``make seqtb``, which leaves its files in ``build/seqtb``. It prints ``failures`` and
``unknown_outputs``, which the ``seq_bench`` and ``seq_reset`` rows hold at 0.

At every strobe from the first reset on, the bench compares ``trim``, ``so`` and ``done`` with a
reference sequencer of its own, which follows the protocol above by counting clocks from the start, and
counts every mismatch as a failure. A search also fails when the code shifted out, read as the five
``so`` samples before ``done`` rises, lies more than one step from the static trip code. That code is the
highest code whose falling trip, from the model's own ``falling_trip`` and parameters, lies at or below
the forced rail, and a search can only end at code 0 when no code qualifies. The searches are:

* seeds 1001 to 1010, each of which adds an offset to the model's comparator that moves the falling trip
  of code 16 by -140 to +130 mV on the core rail, with one search at the production level of 1.085 V
  and one at a level drawn over the trip range of codes 0 to 31, widened by 15 mV on each side;
* 50 mV below the falling trip of code 0 and 50 mV above that of code 31, with the model's own offset;
* one at 1.085 V after a reset that cut a search short;
* seeds 2001 to 2010 on the always-on code, with vdda forced to 2.8125 V, each of which moves the
  always-on trips by -350 to +350 mV.

The real-number model does not yet hold the always-on monitor, so the bench stands in for it with a
table of its own: code k falls at 2.40 V plus 25 mV a step plus the seed's offset, test mode has no
hysteresis, and ``trip_aon`` follows vdda against the trip of the code on ``trim_aon`` after 500 ns.
The always-on searches therefore check the sequencer's selection and decision path, not the monitor.

Outside test mode the bench drives every fuse code from 0 to 31 on ``fuse_code`` and its complement on
``fuse_code_aon`` and checks both on the trim pins, once after reset and once after the searches. ``start`` is held high for codes 16 to 31, and it must not start a
search outside test mode.

The reset test counts every strobe from the first reset on at which any output is unknown (X or Z). The
bench starts with every input unknown. The tester then asserts ``rst_n_tst`` in test mode while the
clock, ``start``, ``select`` and the core fuse pins are still unknown, and checks the outputs every 500 ns for 3 us. It
then starts the clock, and drives ``start`` and the fuse pins only once the rails are up, 15 us later. Later it asserts reset 350 ns after a rising edge,
once after a search and once during one, and checks the reset values of the outputs 10 ns later.

The always-on fuse pins pass straight to ``trim_aon`` during a core search, so the tester drives them
(code 16) from power-on. The figures below come from ``tclsh benches/seqtb.tcl`` on the working tree
that added the select input, on the RTL with the real-number model and not from transistors. The run
took about 2 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - ``failures``
     - at most 0
     - 0
   * - ``unknown_outputs``
     - at most 0
     - 0
   * - searches within one step of the static trip code
     -
     - 33 of 33, all of them exact
   * - strobes checked
     -
     - 2073

The planted fault ``trial_bit_sense`` (``tests/faults/trial_bit_sense.patch``) keeps a trial bit when
the macro asserts reset and clears it when reset is released. With the patch applied to a copy of the
project the bench gave 1927 failures and no exact search, so ``seq_bench`` fails. The fault check of
``signoff run --only faults``, on a configuration that held only this bench and this fault, caught it.

Place and route
---------------

``scripts/seqflow.sh`` runs the stock OpenROAD-flow-scripts flow on the sequencer with the settings in
``flow/seq/`` and times the routed design, with the parasitics that OpenROAD extracts, at the slow and
fast corners with a 5% derate (see the README). The ``seqflow`` bench runs it, and you run it by hand
with ``make seqflow``. The figures below came from ``bash scripts/seqflow.sh`` on the sequencer with its select input (the
flow took 82 s). Before that input was added, the script gave 5.108, 0.295, 5.627 and 0.125 ns on a
loaded machine and under ``signoff run -j 2`` of a configuration that held this bench, ``seqtb``,
``ibias`` and ``iq`` as in ``signoff/dibor.toml``, next to four busy loops, the same figures as the
earlier runs with Yosys's bundled ABC.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Unit
   * - ``route_violations``
     - at most 0
     - 0
     -
   * - ``setup_slack_slow_ns``
     - at least 0
     - 4.952
     - ns
   * - ``hold_slack_slow_ns``
     - at least 0
     - 0.296
     - ns
   * - ``setup_slack_fast_ns``
     - at least 0
     - 5.550
     - ns
   * - ``hold_slack_fast_ns``
     - at least 0
     - 0.125
     - ns

In two CI runs Yosys hung in the flow's ABC step. Yosys drives its bundled ``yosys-abc`` as one
interactive process over two pipes, and both processes waited on each other for good. What set it off
was not found. The hang never came back outside those runs, neither in 24 synthesis runs next to four
busy loops nor with standard input closed, under an outer make or with Yosys's reads from ABC delayed.
The flow therefore names ABC to Yosys by a wrapper (``flow/seq/yosys.sh``, ``abc_exe.tcl`` and
``abc.sh``). For any ABC executable other than its bundled one, Yosys starts one process for each call,
which reads its script from a file and exits, and Yosys reads that output to its end, so no ABC call can
wait on Yosys. The synthesised netlist is the same as with the bundled ABC. Each stage of the flow also
runs in a process group of its own, which is killed whole, Yosys and ABC included, when the stage
outlives its limit (5 minutes for synthesis, 10 for the others), when the flow outlives 15 minutes, or
when the bench is stopped, and a killed stage fails the bench.
