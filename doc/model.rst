Real-number model
=================

``model/dibor.sv`` is a timed real-number SystemVerilog model of the macro for the chip team's
benches. Module ``dibor`` has the macro's ports, with the two rails as ``real`` inputs, so it drops in
where the macro is instantiated. It follows the macro's own equations. The comparator sees the core
rail through the tap ratio of the selected code and compares it with vref plus its input offset, so
the falling trip of code k on the core rail is

   falling trip(k) = (vref + offset) / tap_ratio[k]

While the comparator output ``low`` is high outside test mode, the tap selector takes the hysteresis
tap T(k+3), so only the rising trip moves, to (vref + offset) / hysteresis_ratio[k]. In test mode
(``tm`` = 1) both trips are the falling one. The comparator's decision reaches ``rst_n`` through the
comparator delay, the ready block's request gate and the output stage, each with its own assertion and
release time. The comparator and the two gates are inertial, so a droop that ends before the
comparator delay has passed never asserts reset. At power-up reset is held until the always-on rail
is above both the ready block's rail level and its bias level, and then for the ready delay. Reset
asserts again when the always-on rail falls below either level, and below the hold level the output
stage's core-domain pull-down holds ``rst_n`` low at once.

No figure is typed into the model. Every parameter comes from a parameter file, whose path is the
module's string parameter ``PARAMETER_FILE`` (default ``model_params.txt``), and the model bench
writes that file from block simulations at the run's corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - ``vdda``
     - ``input real``
     - always-on rail in volts
   * - ``vddc``
     - ``input real``
     - core rail in volts, the monitored rail
   * - ``trim``
     - ``input logic [4:0]``
     - tap code; an unknown bit makes ``rst_n`` unknown
   * - ``tm``
     - ``input logic``
     - test mode, hysteresis off; unknown makes ``rst_n`` unknown
   * - ``rst_n``
     - ``output logic``
     - reset, asserted low

Parameters
----------

The parameters are variables of the module, so a bench can read them hierarchically and change them
once ``loaded`` is set. A change acts at once. A bench that draws a seeded trip offset, for example,
waits for the file and adds to ``offset``::

   dibor #(.PARAMETER_FILE("model/params_typ.txt")) macro (.*);

   initial begin
     wait (macro.loaded);
     macro.offset += 0.002 * $dist_normal(seed, 0, 1000) / 1000.0;
   end

The functions ``falling_trip(code)`` and ``rising_trip(code, test_mode)`` return the trips of the
present parameters. Triggering the event ``update`` after a change is allowed and changes nothing.
Every value below comes from the model bench's block runs (``benches/model.tcl``), which simulate the
drawn core from its extraction and the other blocks from their schematics at the run's corner. The
typical column is the file ``model/params_typ.txt``.

.. list-table::
   :header-rows: 1

   * - Variable
     - Unit
     - Typical
     - Block run and measurement
   * - ``vref``
     - V
     - 0.7599
     - ``model_offset``: reference core (vref, amp, iout, bias) with the comparator, ready block and
       output stage as loads, operating point
   * - ``offset``
     - V
     - 0.00053
     - ``model_offset``: DC sweep of the comparator's tap input (through 25 kohm) against the real vref
       with the real bias, switching point of ``low`` less vref
   * - ``tap_ratio[k]``
     - 
     - 0.8261 (code 0) to 0.6179 (code 31)
     - ``model_taps``: string and tap selector, DC sweep of the code with ``low`` off, vtap over a
       1.08 V core rail
   * - ``hysteresis_ratio[k]``
     - 
     - 0.8000 to 0.6032
     - ``model_taps``: the same with ``low`` on and ``tm_h`` off
   * - ``comp_fall_delay``, ``comp_rise_delay``
     - ns
     - 17.0, 25.5
     - ``model_timing``: tap input stepping 30 mV below vref from 100 mV above (and back) with a 1 ns
       edge, to ``low`` at half of the always-on rail
   * - ``request_assert_delay``, ``request_release_delay``
     - ns
     - 0.66, 0.78
     - ``model_timing``: ``low`` to ``rst_req`` in the ready block
   * - ``out_assert_delay``, ``out_release_delay``
     - ns
     - 0.41, 4.39
     - ``model_timing``: ``rst_req`` to ``rst_n`` at half of a 1.08 V core rail, one sg13g2_buf_4 input
       and 100 fF
   * - ``rail_level``
     - V
     - 2.722
     - ``model_timing``: DC sweep of the always-on rail down to 0.3 V, where the ready block's rail
       check fails
   * - ``bias_level``
     - V
     - 1.038
     - ``model_timing``: the same sweep, where the ready block's bias check fails
   * - ``hold_level``
     - V
     - 1.148
     - ``model_timing``: the same sweep, where the output stage's hold turns on with the core rail at
       1.08 V
   * - ``ready_delay``
     - ns
     - 4231
     - ``model_timing``: the always-on rail stepping in 1 us from 2.3 V to 50 mV above ``rail_level``,
       as on a slow power-up, from the rail check passing to ``rst_req`` released

The parameter file holds one ``name value`` line for each scalar and one ``name code value`` line for
each ratio. Lines that begin with ``#`` are comments. The model stops with ``$fatal`` when the file is
missing, when a line cannot be read, names no parameter or has anything after its value, and when a
parameter or a code's ratio is absent.

Making a parameter file
-----------------------

The ``model`` bench in ``signoff/dibor.toml`` runs the three block decks (``benches/model_taps.cir``,
``benches/model_offset.cir`` and ``benches/model_timing.cir``) at the run's corner through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, and writes ``model_params.txt`` into its run folder. You
make the typical file with::

   signoff sim signoff/dibor.toml model --corner typ

which leaves it in ``build/signoff/dibor.sim.model/spec/model/typ/``. ``make model-params`` copies it
to ``model/params_typ.txt`` with two lines that name the run, and runs the bench first if the file is
missing. Use ``--corner slow_cold`` or ``--corner fast_hot`` for the other corners.

The block decks start from operating points. At each of the three corners, at -40, 27 and 85 °C,
vref at the operating point of the offset deck matched vref at the end of a 100 us transient from it
within 1 uV, and the deck fails when the operating point leaves the reference off (vref below
0.5 V). The three decks take about 25 s at a corner.

Running the model
-----------------

You compile the model with your bench, for example::

   iverilog -g2012 -o build/my_bench.vvp model/dibor.sv my_bench.sv
   vvp -n build/my_bench.vvp

The bench drives ``vdda`` and ``vddc`` as ``real`` variables and must move them in steps that are
small next to the trips' resolution, because the model judges each value that it is given. The
benches of this project use 1 ns steps for droops and 100 ns steps for the always-on ramp. ``make
model`` compiles the model bench's two Icarus benches to ``build/model``.

The model bench
---------------

The ``model`` bench compares the model with the transistors on the falling trip. At the run's corner it
runs the block decks and writes ``model_params.txt`` for the run's corner and
``model_params_trim.txt`` for the trim condition of the same corner (27 °C, always-on rail 3.3 V). The
model is then trimmed in Icarus by the production search (``benches/trim_search.sv``, core rail at
1.085 V, test mode) and its falling trip is read on a 5 mV/us fall of the core rail at the run's corner
(``benches/model_trip_tb.sv``). The transistors go through the same production trim search on the
whole circuit (``benches/trimmed.tcl`` with ``benches/trim.cir``), and then through the same fall in
``benches/model_trip.cir``. The bench prints ``trip_error_mv``, the difference of the two falling trips,
with the codes and trips of both. The ``modelcodes`` bench runs the same block decks alone and prints
the least and largest step of the model's falling trip between adjacent codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow_cold
     - fast_hot
   * - ``model.trip_error_mv``
     - at most 5
     - 0.520
     - 0.455
     - 0.589
   * - ``model.model_code``
     - 
     - 16
     - 10
     - 22
   * - ``model.transistor_code``
     - 
     - 16
     - 10
     - 22
   * - ``model.model_trip_v``
     - 
     - 1.08045
     - 1.07673
     - 1.06581
   * - ``model.transistor_trip_v``
     - 
     - 1.07993
     - 1.07627
     - 1.06522
   * - ``modelcodes.least_step_mv``
     - at least 0
     - 9.985
     - 10.341
     - 9.441
   * - ``modelcodes.largest_step_mv``
     - at most 24
     - 10.022
     - 10.483
     - 9.614

The model figures come from the model with parameters from the block runs, and the transistor figures
from the whole circuit with the drawn core extracted and the other blocks on the schematic. They were
made by ``signoff sim signoff/dibor.toml model --corner CORNER`` for each corner at commit 5acc141, and
the step figures by ``signoff sim signoff/dibor.toml modelcodes --corner CORNER`` at commit 19fdab8.
Both trips are read on the same 5 mV/us fall, so each includes the same few tenths of a millivolt
from the response delay.

The 24 mV bound on the largest step follows from the specification's trimmed trip of 1.08 V ± 30 mV.
The trim leaves a part with its falling trip up to one step below 1.085 V, and the drift budget of
the trimmed trip on the rail is 10.8 mV (vref, offset and supply, 3.6 mV each), so a step above 24 mV
could leave a trimmed part below 1.05 V. The least step must not be negative, because the successive-approximation
search keeps a trial bit only while the trip rises with the code. The planted fault
``string_piece_length`` makes both pieces of the string step between t12 and t13 ten times too long.

The clean-clone CI runs of 19151e4 and 949359a gave the same figures at the three corners.

Mismatch samples
----------------

``signoff sim signoff/dibor.toml model --corner typ --samples 10`` at commit faada94 ran the bench on
10 mismatch samples at typ. ``trip_error_mv`` came out 0.78 to 6.98 mV (sample 2 above the 5 mV limit,
sample 6 at 4.43 mV), and the two trim codes differed by up to five steps (sample 1: 21 for the model,
16 for the transistors). The kit's mismatch models draw a value for each device in the order in which
ngspice reads the netlist, from the run's one seed. The block decks hold each block alone, so their
devices get other draws than the same devices in the whole circuit, and the model then describes a
different die from the one whose transistors it is compared with. Both trimmed trips still lay within 1.074 to
1.084 V. The ``model_trip`` row is judged at the corners without mismatch, where both sides describe
the same circuit. A per-die comparison needs the block decks to draw the same mismatch as the whole
circuit, which they do not yet do.

Records
-------

Two records are too long for CI and run on the model with the typical parameter file and the model's
own trim code from that run. Both make targets run ``signoff sim signoff/dibor.toml model --corner typ``
first when its parameter file is missing.

``make model-ramp`` ramps the always-on rail from 0 to 3.3 V in 100 ms with the core rail at 1.2 V from
the start (``benches/model_ramp_tb.sv``), and compares ``rst_n`` every 100 ns with the model's expected
release. Reset must stay asserted until the rail reaches the larger of ``rail_level`` and
``bias_level``, and then for the ready delay, the request gate and the output stage. A sample that
differs from that, outside one 100 ns step around the expected edge, is a wrong state.

``make model-burst`` drives a thousand droops of the core rail from 1.2 V for each seed of
``BURST_SEEDS`` (default 1, 2 and 3), drawn by ``$random`` with that seed: depth 0 to 300 mV, a flat
part of 10 to 1000 ns, edges of 5 to 50 ns and gaps of 2 to 10 us (``benches/model_burst_tb.sv``). The
rail is set in 1 ns steps. The rule comes from the model's equations. A droop must assert reset when
the rail stays below the falling trip of the code for longer than ``comp_fall_delay``, because only then
does the comparator's decision outlast its delay, and no other droop may assert it. A missed reset is a
droop that must assert and does not within one path delay of its end. A false reset is an assertion
during a droop that must not assert, or outside any droop. A held reset is one still asserted at the
end of the gap. Note that the rule tests the model against its own equations. It says nothing about
short droops of the transistors, whose comparator needs longer at small overdrive.

.. list-table::
   :header-rows: 1

   * - Record
     - Seed
     - Result
   * - ``make model-ramp``
     - 
     - released at 82.50 ms with the always-on rail at 2.7226 V, 8.41 ms before it reached 3.0 V; 0 wrong
       states in 1,010,000 samples
   * - ``make model-burst``
     - 1
     - 598 of 1000 droops must assert; 598 resets, 0 missed, 0 false, 0 held
   * - ``make model-burst``
     - 2
     - 621 of 1000 droops must assert; 621 resets, 0 missed, 0 false, 0 held
   * - ``make model-burst``
     - 3
     - 606 of 1000 droops must assert; 606 resets, 0 missed, 0 false, 0 held

Both records used the parameter file of the typical run at commit 5acc141 (``model/params_typ.txt``
holds the same values) and code 16, the model's own trim code of that run. The ramp took 2 s in
Icarus and each seed of the burst under 1 s. A copy of the model whose comparator waited three times
its delay counted 9 missed resets for seed 1, so the burst count does catch a model that strays from
its equations.

What the model leaves out
-------------------------

- The reference's start-up time after power-up or a dip. Reset is released by levels and the ready
  delay alone, so on fast always-on ramps the model can release earlier than the transistors.
- The level shifters' preset of code 31 while the core rail is low. The model takes the pins as they
  are, and a core rail that low is below every trip in any case.
- The comparator delay's dependence on overdrive. Each delay is the one for a 30 mV step from 100 mV
  the other way, and the same for every droop.
- The settling of the tap voltage through the string, the supply dependence of vref within a run
  (each file holds one always-on level) and the temperature dependence (each file holds one
  temperature).
- Mismatch. A file describes the nominal die of its corner, and a bench adds offsets itself.
- Quiescent current and the rail-level events that the power-down bench judges, apart from the hold.
