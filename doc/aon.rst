Always-on rail monitor
======================

The always-on monitor is a second instance of the trip path that watches vdda itself. An rhigh
string on vdda feeds a tap selector and a comparator (``comp``) that compares the selected tap with
the same vref as the core monitor. The comparator runs from vdda, its bias comes from copies of the
bias unit on the reference's ``iref`` gate line, and its code arrives from the core domain through
its own level shifters. Its output ``low_aon`` is high while vdda lies below the trip, and an output
stage with the power-down hold turns it into the core-domain status ``aon_ok``.

Design
------

Tap k (k = 0 to 33) of the string has the design falling trip

.. math::

   V_k = 2.80\,\mathrm{V} + 25\,\mathrm{mV}\,(k - 16)

and the resistance below it is

.. math::

   R_k = R_\mathrm{tot}\,\frac{0.76\,\mathrm{V}}{V_k}, \qquad R_\mathrm{tot} = 800\,\mathrm{k\Omega}

so that the tap reaches vref when vdda reaches its trip. Because only ratios set the trip, a die
whose vref differs from 0.76 V trips at :math:`V_k \cdot v_\mathrm{ref} / 0.76\,\mathrm{V}`. The step
between taps is :math:`R_{k} - R_{k+1} = R_\mathrm{tot} \cdot 0.76\,\mathrm{V} \cdot (1/V_k - 1/V_{k+1})`,
about 2.4 kohm near the mid code, one 1 um wide rhigh piece each. Code k selects tap k for the falling
trip and tap k + 2 while ``low_aon`` is high, so the rising trip lies :math:`2 \times 25 = 50` mV above
the falling trip (scaled by :math:`v_\mathrm{ref} / 0.76` V like the trip). In test mode (``tm`` high)
tap k is always selected. The code range is 2.40 V (code 0) to 3.175 V (code 31). The string draws
4.1 uA at 3.3 V.

The tap selector is a two-level tree of NMOS switches: each tap passes to one of eight group nodes on
its lower predecode line, and each group to the bus on its upper line. It needs 198 transistors
against 278 for the one-hot selector of the core monitor. The group nodes slow the tap's settling
after a code change, which matters only where the tap must settle in a few nanoseconds, and every
macro simulation would evaluate 80 transistors fewer at every step. The figures under Results were
made with a one-hot selector like the core's. With the tree, ``aon_trip`` at the six corner and
temperature points, ``aon_codes`` and ``aon_step`` at typ (the commands under Results) gave the same
codes and trips within 0.1 mV and the same current, and the step response rose from 145 to 147 ns
(``low_aon``) and from 146 to 148 ns (``aon_ok``). The samples were not run again with the tree.

The comparator bias is four tail units and two second-stage units, so i2 is half of itail as in the
core comparator, at 40 % of its current. The 1 us response leaves room for that.

While vddc is below about 0.7 V the level shifters preset the code to 31 and tm_h to 0. The monitor
then trips at about 3.18 V falling and 3.23 V rising, so on a 3.0 V rail ``low_aon`` stays asserted
until the core rail is up and the trim pins are read. This errs on the side of reset.

You regenerate the two generated cells with::

   tclsh scripts/gen_string.tcl -cell string_aon -rail vdda -step 0.025 -trip 2.80 -taps 34 0.76 800e3 > cells/string_aon.sp
   tclsh scripts/gen_tapsel.tcl -cell tapsel_aon -offset 2 -tree 1 > cells/tapsel_aon.sp

Without options both generators still write ``cells/string.sp`` and ``cells/tapsel.sp`` byte for
byte (checked with ``cmp`` after the options were added).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Domain
     - Meaning
   * - vdda
     - always-on
     - watched rail and supply of the string, selector, comparator and shifters
   * - vss
     - ground
     -
   * - vddc
     - core
     - supply of the shifters' inputs and of the status output
   * - vref
     - always-on
     - reference voltage, the same node as the core comparator's
   * - iref
     - always-on
     - gate line of the bias block's 6u/8u PMOS units
   * - trim_aon4 to trim_aon0
     - core
     - trip code, 25 mV a step, code 16 at 2.80 V
   * - tm
     - core
     - test mode, hysteresis off
   * - low_aon
     - always-on
     - high while vdda is below the trip
   * - aon_ok
     - core
     - low while ``low_aon`` is high or vdda is absent

Testbenches
-----------

``make aon`` runs the block testbenches through ``aon/aon.toml``, which includes the specification's
limits and repeats the macro's library with the four new cells. CI does not run them. Each testbench
holds the real reference core (vref, amp, iout and bias), the core comparator and ready block as the
bias loads, the monitor with its rails through 1 ohm and 100 pF and 10 ohm and 100 pF, its trim pins
driven at the core rail level through 2 kohm, and ``aon_ok`` loaded with an sg13g2_buf_4 input and
100 fF. Every run starts from the operating point.

.. list-table::
   :header-rows: 1

   * - Testbench
     - What it measures
   * - aon_trip
     - trim search at 27 C with vdda forced to 2.8125 V in test mode (five operating points, the
       highest code whose falling trip is at or below that level), then at the run's temperature the
       trimmed falling and rising trips in normal mode on 10 mV/us ramps, hysteresis, and vref's
       move on each ramp
   * - aon_codes
     - falling trips of codes 0, 16 and 31 in test mode on 20 mV/us ramps, range and mean step
   * - aon_step
     - monitor current at 3.3 V, response of ``low_aon`` and ``aon_ok`` to a 3.3 to 2.7 V step with a
       100 ns edge, wrong decisions at 2.5 V (trimmed code, then code 0), vref and the core
       tail current at 2.5 V against 3.3 V

``aon_step`` takes its code from vref and the design ratio (the highest code whose scaled trip is
at or below 2.8125 V), not from a search, to stay short.

Results
-------

The figures come from ``tclsh scripts/aon.tcl`` (``make aon``), which runs ``signoff sim
aon/aon.toml BENCH --corner typ,slow_cold,fast_hot --at temp=-40,85 --samples 0 -j 2`` and ``signoff
sim aon/aon.toml BENCH --corner typ --samples 20 -j 2`` for each testbench. They are from the
schematic, with the drawn core from its extraction. The summary is in ``build/aon/summary.txt``.

Trimmed trips of ``aon_trip`` at the corners (the slow_cold run at -40 C stopped with "timestep too
small" at 20.8 us, in the rising window, and has no figure):

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Code
     - Falling trip (V)
     - Rising trip (V)
     - Hysteresis (mV)
   * - typ
     - 27 C
     - 16
     - 2.7966
     - 2.8540
     - 57.5
   * - typ
     - -40 C
     - 16
     - 2.7874
     - 2.8448
     - 57.4
   * - typ
     - 85 C
     - 16
     - 2.7683
     - 2.8253
     - 57.1
   * - slow_cold
     - 85 C
     - 10
     - 2.7745
     - 2.8336
     - 59.1
   * - fast_hot
     - -40 C
     - 23
     - 2.7794
     - 2.8360
     - 56.6
   * - fast_hot
     - 85 C
     - 23
     - 2.7646
     - 2.8207
     - 56.1

The trim at 27 C leaves the falling trip 3.4 mV below 2.80 V at typical. Judged at 85 C it moves to
35 mV below 2.80 V at fast_hot, inside the 50 mV budget. The highest rising trip is 2.854 V, below
2.95 V. At a standalone slow_cold run at -40 C (``signoff sim aon/aon.toml aon_trip --corner
slow_cold``, with the earlier bias of ten and five units) the code was 10, the falling trip 2.7993 V,
the rising trip 2.8574 V and the hysteresis 58.1 mV.

The static hysteresis from the tap ratios is 50 mV at typical. The ramps add about 7 mV, because
vref sits 0.7 to 1.0 mV low on the falling ramp and up to 0.4 mV high on the rising one, and each
millivolt of vref is 3.7 mV on the rail.

Typical corner, 27 C (``signoff sim aon/aon.toml aon_codes --corner typ`` and the same for
``aon_step``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - falling trip, codes 0, 16 and 31
     - 2.3952, 2.7951, 3.1701 V
   * - range about 2.80 V
     - -404.8 to +370.1 mV
   * - mean step
     - 24.997 mV
   * - monitor current at 3.3 V (vdda, vddc)
     - 8.81 uA, 0.0002 uA
   * - ``low_aon`` after the start of the 3.3 to 2.7 V step
     - 145 ns
   * - ``aon_ok`` below half of vddc after the start of the step
     - 146 ns
   * - wrong decisions at 2.5 V (trimmed code, code 0)
     - 0 (tap 85 mV below and 41 mV above vref)
   * - vref at 2.5 V less vref at 3.3 V
     - -8.2 mV
   * - core comparator tail current at 2.5 V against 3.3 V
     - -5.3 %

With the monitor's 8.8 uA the macro's idle current at typical would be about 46 uA against the 37.1
uA of the last CI run, inside 60 uA. This sum is an estimate, and the idle current was not measured
on a circuit that holds both.

Twenty mismatch samples at typical, 27 C (``tclsh scripts/aon.tcl``, its ``aon_trip`` step with
``--corner typ --samples 20``) trimmed to codes 14 to 19 and gave falling trips between 2.7814 and
2.8055 V, and hysteresis between 57.8 and 65.0 mV where the rising trip was read. Samples 5 and 11
stopped with "timestep too small" on the always-on rail node in the rising window, so their
hysteresis is missing, and the script ended there, before the corners and samples of ``aon_codes``
and ``aon_step``. With the step cap of ``aon_trip`` cut from 400 ns to 200 ns, the slow_cold,
-40 C run (``signoff sim aon/aon.toml aon_trip --corner slow_cold --at temp=-40``) trimmed to code 10
with a falling trip of 2.7976 V, a rising trip of 2.8567 V and 59.1 mV of hysteresis, and samples 1 to
11 at typical (``--corner typ --samples 11``) all ran, samples 5 and 11 included, with the same falling
trips as before and hysteresis between 57.0 and 62.5 mV. The other corner points and the samples 12
to 20 were not run again with the 200 ns cap.

Each run of ``aon_step`` took 19 to 20 s of wall time, ``aon_codes`` 23 s and ``aon_trip`` 28 s with
two runs at a time on the shared machine, so ``aon_codes`` and ``aon_trip`` are above the 20 s aimed at.

Not yet done
------------

- The instance is not in ``cells/dibor.sp``, and ``ready`` still releases on its untrimmed
  always-on level.
- The model and the sequencer do not know the instance, its code or its pins.
- The mismatch samples of ``aon_codes`` and ``aon_step`` and their corners did not run, because
  ``scripts/aon.tcl`` stops at the first failing step (two ``aon_trip`` samples stopped).
- vref falls by 8.2 mV and the bias current by 5.3 % at 2.5 V, so the reference's sinks leave
  saturation near there. The monitor still decides correctly at 2.5 V, but each millivolt of vref is
  3.3 mV of trip at 2.5 V. The sinks were not probed one by one.
- The kit's rhigh model warns that the voltage of the top string pieces to their body exceeds its
  ``vmax``. The warning was not followed up.

The failures met while these blocks were built are in the design failures, section "Always-on
monitor blocks".
