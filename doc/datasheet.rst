DIBOR datasheet
===============

DIBOR is a brown-out and power-on reset macro for the 1.2 V core rail of a low-power radio in IHP
SG13G2. It runs from the 3.0 to 3.6 V always-on rail on sg13_hv MOS, holds ``rst_n`` low through
power-up, and asserts it when the core rail falls below a trimmed 1.08 V. The specification asks for
reset within 100 ns of a droop.

The threshold comes from a temperature- and process-compensated reference after Ueno et al., "A
46-ppm/°C Temperature and Process Compensated Current Reference with On-Chip Threshold Voltage
Monitoring Circuit". A subthreshold threshold-voltage monitor sets ``vref``, a Miller op-amp with an
rppd divider lifts it to the zero-temperature-coefficient gate voltage of an output transistor, and
that transistor's current biases the comparator. The comparator compares ``vref`` with a tap of an
rhigh string on the core rail. The tap is chosen by the 5-bit trim code, 10 mV a step, and a second
tap three steps higher sets the rising threshold, so the hysteresis raises only the rising trip.

::

    vdda (3.0-3.6 V)                                               vddc (1.2 V core rail)
      |                                                              |
    [vref] --vref--+--> [amp] x(1+R1/R2) --vzt--> [iout] --iref--> [bias] --itail, i2--> [comp]
      |            |                                                 |        --iok----> [ready]
      |            |                                              [string] rhigh, 35 taps
      |            |                                                 |
      |            +------------------------- inn [comp] inp <-- [tapsel] T(k), T(k+3) by low
      |                                              | low
    trim[4:0], tm --> [lshift] --code, tm_h--> [tapsel]  +--> [ready] --rst_req--> [outbuf] --> rst_n

Pins
----

The macro is the subcircuit ``dibor`` in ``cells/dibor.sp``, with its ports in this order:
``vdda vddc vss trim4 trim3 trim2 trim1 trim0 tm rst_n``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Direction
     - Function
   * - ``vdda``
     - always-on, 3.0 to 3.6 V
     - supply
     - supply of every block except the tap string and the output pull-up
   * - ``vddc``
     - core, 1.2 V
     - supply, sensed
     - the monitored rail, which feeds the tap string and sets the high level of ``rst_n``
   * - ``vss``
     - common
     - ground
     - ground of both domains
   * - ``trim4`` to ``trim0``
     - core
     - input
     - trim code with ``trim4`` as the most significant bit. Code 0 gives the lowest trip and code
       31 the highest, and code 16 is designed to trip at 1.08 V at the typical corner, 27 C.
   * - ``tm``
     - core
     - input
     - test mode, active high. The comparator always judges the falling-trip tap, so the hysteresis
       is off.
   * - ``rst_n``
     - core
     - output
     - reset, asserted low, for a load of one ``sg13g2_buf_4`` input and 100 fF

You drive ``trim4`` to ``trim0`` and ``tm`` from core-domain logic. The level shifters take them with a
core-rail high level down to 0.8 V, and while the core rail is below about 0.7 V they are preset to
code 31 with test mode off, so the comparator never judges the rail with an unwritten code.

Operation
---------

Reset is asserted whenever the core rail is below the falling trip of the trim code, and released
again once the rail rises above the rising trip, which lies three steps higher. The pull-down of
``rst_n`` is driven from the always-on domain, so it keeps its drive however far the core rail has
fallen. The high level of ``rst_n`` is the core rail.

At power-up ``rst_n`` is held low with no bias at all. The ready block releases the reset request only
after the bias current has come up, the always-on rail has passed its release level and a fixed delay
of about 5 us has passed. ``vref`` can still lie above its final value then, so for a short time after
the release the trip is higher than its trimmed value. Reset then follows the comparator. When the
always-on rail drops while the core rail is still held up, a core-domain pull-down keeps ``rst_n``
low.

Electrical characteristics
--------------------------

The table holds every row of the specification and the project's own rows, with the figures of the
signoff runs named in its first line. Unless a row names fewer, it runs at the typical corner (tt,
3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, wcs passives) and fast_hot (ff, 3.6 V, 85 C, bcs
passives), and at the temperatures, ramps, events or mismatch samples of its own. Worst is the
figure with the least margin to the limit (the largest magnitude for a row without a limit), and Best
the one with the most. Typical is the figure at the typical corner at 27 C, or at the temperature
nearest 27 C where the row does not run there. Where several such points remain (both ramps, several
events), it is the worst of them, and for a mismatch row it is the median of the samples.

The From column says what was simulated:

- extracted core: the drawn core (``vref``, ``amp``, ``iout`` and ``bias``) from its extraction, the
  other blocks from their schematics with estimated wire loads. The signoff report calls these rows
  "on the schematic", because some blocks are not drawn.
- schematic: schematics only.
- model: the real-number model.
- layout: measured on the GDS of the drawn core.

The Status column is signoff's verdict on the row. A row marked missed stands in ``signoff/pending``
with its reason.

.. include:: datasheet_table.rst

Typical curves
--------------

Each plot prints the run and the points that made it under its axes. The transistor-level curves
simulate the drawn core from its extraction and the other blocks from their schematics.

.. figure:: datasheet/trip_temp.png

   Trimmed falling trip against temperature at the three corners (trip bench). Each die is trimmed
   at 27 C and judged at its own temperature, so the curve shows the drift of the trimmed trip.

.. figure:: datasheet/trip_code.png

   Falling trip against trim code at the three corners, from the model's parameter files
   (``model_params.txt``) that the model bench writes from its block runs.

.. figure:: datasheet/step.png

   ``rst_n`` and the core rail on a 1.20 to 1.00 V step of the core rail with a 10 ns edge, at the
   typical corner (step bench). The legend gives the response time that the run measured.

.. figure:: datasheet/powerup.png

   Power-up on the 10 us and 1 ms ramps of the always-on rail, with the core rail following through
   the LDO model of the bench (powerup bench, typical corner). On the 1 ms ramp reset is released
   during the ramp, at the ready block's release level.

.. figure:: datasheet/ibias_temp.png

   Comparator tail current against temperature at each corner's own supply (ibias bench). The legend
   gives the row's figure, the largest deviation from the 27 C value.

Trim and test mode
------------------

Every die is trimmed once in production at 27 C, with the always-on rail at 3.3 V and the core rail
forced to 1.085 V, half a step above 1.08 V. In test mode the comparator always judges the
falling-trip tap, so the hysteresis is off and ``rst_n`` shows directly whether the trial code trips
above the forced rail. The search keeps the highest code whose falling trip lies at or below the forced
level, which puts the trimmed trip within about half a step of 1.08 V at the trim condition.

The search is run by the test-mode sequencer ``dibor_seq`` (``rtl/dibor_seq.sv``), which is placed in
the core domain beside the macro and clocked by the tester.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - tester clock
   * - ``rst_n_tst``
     - input
     - asynchronous reset from the tester, active low
   * - ``start``
     - input
     - starts a search in test mode and must stay high until ``done`` rises
   * - ``tm``
     - input
     - test mode, also wired to the macro's ``tm``
   * - ``select``
     - input
     - code to search, taken at ``start``: 0 for the core code, 1 for the always-on monitor's code,
       which the macro does not have yet (keep it low)
   * - ``fuse_code[4:0]``
     - input
     - the fused code, passed to ``trim`` outside test mode
   * - ``fuse_code_aon[4:0]``
     - input
     - the always-on monitor's fused code, passed to ``trim_aon`` except in an always-on search
   * - ``trip``
     - input
     - the macro's ``rst_n``, synchronised by two flip-flops
   * - ``trip_aon``
     - input
     - the always-on monitor's status output, which takes the place of ``trip`` in an always-on
       search (tie it low until the macro has the monitor)
   * - ``trim[4:0]``
     - output
     - to the macro's trim pins, the search code in a core search in test mode and ``fuse_code``
       otherwise
   * - ``trim_aon[4:0]``
     - output
     - for the always-on monitor's trim pins, unused until the macro has the monitor
   * - ``so``
     - output
     - the found code, shifted out most significant bit first
   * - ``done``
     - output
     - high once the code has been shifted out, until the next start

To trim a die:

1. Power the die at the trim condition with ``tm`` high, and release ``rst_n_tst``.
2. Wait until the macro has come out of power-up reset (the test-mode bench raises ``start`` 30 us
   after the rails start to rise), then raise ``start``.
3. Read the five bits of ``so`` on the five clock cycles before ``done`` rises, most significant bit
   first.
4. Lower ``start`` and blow the code into the fuses.

In the figure below, edge 0 is the first rising clock edge that samples ``start`` high. Each bit is
tried for eight cycles. The sequencer sets the bit, samples ``trip`` six cycles later and clears the
bit at the eighth edge if reset was asserted. The last decision falls on edge 40, the code appears on
``so`` on edges 41 to 45, and ``done`` rises on edge 46. A search therefore takes 46 clock cycles
after ``start``. The test-mode bench runs the clock at 1 MHz, and no other clock rate has been
simulated with the macro.

::

    edge            0           6   8           14  16     32          38  40  41  42  43  44  45  46
    start       ____/--------------------------------- ... --------------------------------------------------------
    trim        ____X bit 4         X bit 3         X  ... X bit 0         X code, held while tm = 1
    trip read                   ^               ^                      ^
    so          ______________________________________ ... ____________________X b4X b3X b2X b1X b0, held
    done        ______________________________________ ... ________________________________________/---------------

Outside test mode the sequencer passes ``fuse_code`` to the trim pins, so the macro sees the fused
code as static pins. The test-mode row of the table compares the sequencer's code, run in ngspice
with the sequencer in Icarus under ``d_cosim``, with the static trip code of the same die.

Real-number model
-----------------

``model/dibor.sv`` holds a timed real-number SystemVerilog model of the macro for chip-level
simulation. Its own user guide gives the details, and the essentials follow. The module ``dibor`` has the macro's ports, with ``vdda`` and
``vddc`` as ``real`` inputs in volts, ``trim[4:0]``, ``tm`` and ``rst_n`` as logic, and a 1 ns time
unit. It reads its parameters at time 0 from the file named by its ``PARAMETER_FILE`` parameter and
stops with an error if one is missing.

You take the parameter file of the corner that you simulate from a run of the model bench, which
writes ``model_params.txt`` in each of its run folders from block simulations at that corner. The
model's falling trip of code k is (``vref`` + ``offset``) / ``tap_ratio[k]``, its rising trip uses the
ratio of tap k + 3, and the comparator, reset request and output stage add their measured delays.
``rst_n`` is forced low while ``vdda`` is below the model's hold level, and unknown trim or test-mode
pins make the decision unknown. The model-agreement row of the table compares its trimmed falling
trip with the transistors' at the same corner.

Layout
------

.. figure:: layout.png

   The four drawn cells of the core (``vref``, ``amp``, ``iout`` and ``bias``), from the GDS that
   ``layout/core.tcl`` draws with the kit's device generators.

The string, tap selector, comparator, ready block, level shifters and output buffer are not drawn
yet, so every bench of the macro simulates them from their schematics with estimated wire loads.

Open items
----------

The rows marked missed in the table are open. For use, note that the supply rejection of ``vref``
during a fast always-on step and the settling of ``vref`` after a 2 us dip of the always-on rail
miss their limits, so the trip moves for a short time after such events. The tap-settling row is
missed as well, while the response row that it feeds is met. The ready block still waits a fixed
delay after bias-good instead of checking that ``vref`` has settled. The second instance that watches
the always-on rail and the fuse read path are not built yet, so the fused code reaches the macro
through the sequencer's ``fuse_code`` input from the chip's own fuse logic.

Generating this datasheet
-------------------------

The table and the curves are generated by ``scripts/datasheet.py`` from a finished signoff run:

::

    make test
    make datasheet RUN=build/signoff/dibor

``make datasheet`` installs matplotlib into a virtual environment under ``build/``, runs the script's
known-answer cases and then the script. It reads ``spec/values.csv`` and ``report.json`` of the run and
of the drawn core's run (``CORE_RUN``, by default the run folder with ``_core`` appended), the
waveforms that the step and powerup benches write into their run folders, the ibias bench's logs and
the model bench's ``model_params.txt``. ``WAVES`` can name further run folders, for example those of
``signoff sim``, from which the step and power-up waveforms are taken, and ``RUN_LABEL`` names the run
in the outputs. A missing file, row or waveform fails the script, and the output that needed it is not
written.
