Fuse read path
==============

The fuse read path lets a die take its two trim codes from ten external fuses instead of the trim
pins. Each fuse runs from its own pin to ``vss``. Five fuses hold the core code and five the
always-on code. A fuse that is blown reads as a one, so a die whose fuses are all intact reads
code 0 on both groups.

The block is ``cells/fuse.sp``. It is not yet wired into ``cells/dibor.sp``, and its testbench
runs outside CI through its own configuration, ``blocks/fuse.toml``.

Design
------

The read starts when the input ``start`` rises, which is bias good and always-on level good from
the ready block. It never waits on a comparator output, so a code that holds the comparator in
reset cannot stop its own read. While ``start`` is low the ten latches are held at one, so the
selected codes are 31 (the highest trips) until the read has run. ``start`` falls at every
always-on power-up and at every dip that the ready block sees. A dip deep enough to upset a latch
always takes the rail below that level, so no separate power-up detector is needed.

The fuses are read one at a time. One divider of rppd units runs from ``vdda`` through the
selected fuse to ``vss``, and a reference divider with every part repeated four times in series
(a 1.6 kohm reference in four units) runs beside it at a quarter of the current. The sense level
is a ratio of rppd values, so it moves with neither the supply nor the corner. The lower part of
each divider lifts both sense levels to about 0.85 V, where a PMOS pair with a resistor tail can
compare them. An intact fuse sits about 28 mV below the reference and a blown one about 85 mV
above it at 3.3 V.

Ten read steps of 85 to 210 ns (about 130 ns at typ) come from rhigh and MIM delay stages, and a
last stage of 63 to 123 ns holds ``reading`` after the last bit. Each bit phase ends on the next step's early node and
the next phase starts on its late node, so two fuses are never selected together and a latch
closes before the next bit reaches the comparator. Every branch turns off with the last bit, so
nothing draws current after the read.

``fuse_en`` picks the latched codes over the pin codes, and in test mode (``tm_h`` high) the pins
always win. ``fuse_en`` comes from the core domain through an instance of the trim shifters'
``lshift_zero`` with its preset off, because below a 0.7 V core rail the core monitor holds reset
whatever code it is given.

Fuse limits
-----------

============================== ================
Fuse                           Resistance
============================== ================
intact                         at most 500 ohm
blown                          at least 5 kohm
reference (four units)         4 x 1.6 kohm
============================== ================

The select switch in the fuse branch is matched by one switch below each reference unit, so its
resistance adds equally to both sides.

Ports
-----

================================= ========= ========== ==================================================
Port                              Direction Domain     Function
================================= ========= ========== ==================================================
``vdda``                          supply    always-on  supply of the whole block
``vss``                           ground               common ground, the far end of every fuse
``vddc``                          supply    core       supply of the ``fuse_en`` shifter's input side
``fuse4`` to ``fuse0``            analog    pin        core code fuses, one pin each
``fuse_aon4`` to ``fuse_aon0``    analog    pin        always-on code fuses, one pin each
``fuse_en``                       input     core       high selects the latched codes
``tm_h``                          input     always-on  test mode from ``lshift``; the pin codes win
``code4`` to ``code0``            input     always-on  core pin code from ``lshift``
``code_aon4`` to ``code_aon0``    input     always-on  always-on pin code from the second shifter
``start``                         input     always-on  bias good and always-on level good; low clears
``sel4`` to ``sel0``              output    always-on  selected core code, to the core tap selector
``sel_aon4`` to ``sel_aon0``      output    always-on  selected always-on code, to its tap selector
``reading``                       output    always-on  high while the latched codes are not yet valid
================================= ========= ========== ==================================================

``reading`` is high whenever ``start`` is low and stays high until 63 to 123 ns after the last
bit, so the ready block can add it to ``rst_req``.

Read sequence
-------------

The figure shows one read. Each ``phaseN`` selects one fuse and writes its latch.

::

   start    ____/¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯
   clear    ¯¯¯¯\___________________________________________________________
   sense    ____/¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯\______________
   phase0   ____/¯¯¯¯¯\_____________________________________________________
   phase1   ___________/¯¯¯¯¯\______________________________________________
   ...                              ...
   phase9   _____________________________________________/¯¯¯¯¯\___________
   reading  ¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯¯\_____
   sel      31 (cleared)                                     fuse codes
                |<-- about 130 ns a bit, ten bits --------->|<-100 ns>|

Phases 0 to 4 read ``fuse0`` to ``fuse4`` and phases 5 to 9 read ``fuse_aon0`` to
``fuse_aon4``. A fall of ``start`` at any time clears the latches and stops the read, and the
next rise starts it again from bit 0.

Connection to the macro
-----------------------

The block needs a ``start`` output from the ready block, and ``rst_req`` must take ``reading``.
Neither is made yet, and ``cells/ready.sp`` is unchanged. The change that will make them is:

- ``ready`` gains an output ``start``, the complement of its node ``enableb`` (bias good and rail
  good) through one inverter (PMOS 1 um by 0.45 um, NMOS 0.5 um by 0.45 um).
- The NAND that makes ``rst_req`` gains a third input, the complement of ``reading``, with one
  PMOS in parallel and one NMOS in series, both 2 um by 0.45 um.
- When the second instance replaces the untrimmed level in ``rst_req`` by ``low_aon``, the
  untrimmed level must stay in ``start``, because the read must never wait on a comparator output.

In ``cells/dibor.sp`` the tap selectors then take ``sel4`` to ``sel0`` (and ``sel_aon4`` to
``sel_aon0``) in place of ``code4`` to ``code0``, and the macro gains the pins ``fuse_en`` and the
ten fuse pins. ``ok`` in the ready block comes about 5 us after ``start``, long after ``reading``
falls, so ``reading`` only matters once the settle check makes that wait shorter than the read.

Testbench
---------

``benches/fuse.sp`` runs one die a run. Its ten fuses are rppd resistors at the intact limit
(500 ohm) or the blown limit (5 kohm), each with 1 pF of pad and board capacitance. The run's
parameter ``core`` sets the core code, and the always-on code is its complement, so the four runs
with codes 0, 21, 10 and 31 read each of those codes on both groups. The logic inputs come from
their own rail through 2 kohm with 10 ns edges, and each output carries 30 fF.

The always-on rail ramps to the corner's supply in 1 us, and ``start`` rises at 1.4 us. The
pins ``fuse_en`` and ``tm`` then toggle (pin codes 5 and 26), and at 3.9 us the always-on rail
dips to 0 V for 2 us with 100 ns edges while the core rail stays at 1.2 V. ``start`` falls 50 ns
into the dip and rises 0.3 us after the rail has returned, which starts the re-read.

=================== ==========================================================================
Figure              Meaning
=================== ==========================================================================
``code_errors``     wrong selected codes after the power-up read and after the re-read
``clear_errors``    selected codes not 31 just before the power-up read and before the re-read
``select_errors``   selected codes not the pin codes with ``fuse_en`` low or in test mode
``gap_errors``      reads in which ``reading`` fell before the branches turned off
``read_us``         ``start`` to the end of ``reading``, worse of the two reads
``current_us``      time the branches are on, worse of the two reads
``hold_ns``         end of the last bit to the end of ``reading``, lesser of the two reads
``read_current_ua`` highest 50 ns mean of the block's supply current while the branches are on
``peak_current_ua`` highest instantaneous supply current during the read, logic edges included
``idle_current_na`` mean supply current after the read
=================== ==========================================================================

Run the block with::

   make fuse

It calls ``scripts/fuse.tcl``, which runs ``signoff sim blocks/fuse.toml fuse`` at the typical,
slow_cold and fast_hot corners, at -40 and 85 C for each of the four codes, and three mismatch
samples of each code. The script fails when a row is missed or a run gives no row. The rows and their figures go to ``build/fuse/summary.txt``.

Results
-------

The figures below come from the schematic, from one ``make fuse`` run (``signoff sim
blocks/fuse.toml fuse --corner typ,slow_cold,fast_hot -j 2``) on the commit that adds this page.
Each corner ran at -40 and 85 C for each of the four codes, and the mismatch row ran three
fixed-seed samples of each code (signoff's samples 1 to 3) at each of the three corners. A run
took 27 to 41 s, against an aim of 20 s. The run ended with 12 rows missed or not measured, so
``make fuse`` fails. Every sample read its codes correctly, but the slow_cold samples are void for
the reason of note 2.

========================= ============ ============ ============ ============= ==================
Figure                    typ          slow_cold    fast_hot     typ samples   limit
========================= ============ ============ ============ ============= ==================
``code_errors``           0            0            0            0             0
``clear_errors``          0            0            0 (note 1)   0             0
``select_errors``         0            0            0 (note 1)   0             0
``gap_errors``            0            0            0 (note 1)   0             0
``read_us``               1.28-1.62    1.75 (note 2) 0.89-1.10   1.42-1.43     at most 5
``current_us``            1.19-1.51    1.62-2.09    0.83-1.02    1.32-1.33     at most 2
``hold_ns``               90-115       123 (note 2) 63-79        101           50 to 200
``read_current_ua``       72-85        54-61        99-119       74-82         at most 100
``window_current_ua``     104-121      76-92        134-166      100-125       reported
``peak_current_ua``       1107-1490    810          1476-1985    1264-1268     reported
``idle_current_na``       3.9-14       24 (note 2)  3.3-6.7      4.6-4.9       at most 100
========================= ============ ============ ============ ============= ==================

Note 1: the fast_hot run of code 31 at -40 C stopped with "timestep too small" at 3.6 us, on the
``fuse_en`` edge, so its later checks did not run and signoff voids it. The other seven fast_hot
runs are in the table.

Note 2: at slow_cold and -40 C the read outlasts the first window of the testbench, so
``read_us`` and ``hold_ns`` were not measured there (signoff voids those runs) and the figures
are those at 85 C. The branches were on for 2.09 us at -40 C.

Every code was read correctly on both groups in every run that finished, the codes were 31
before each read and after the dip, and ``fuse_en`` and test mode selected as described. Three
budgets are not met: the branches stay on 2.09 us at slow_cold and -40 C (budget 2 us), the mean
read current is 99 to 119 uA at fast_hot (budget 100 uA), and a run takes about 30 s.

A second run of the same command with ``-j 6`` (on the commit that adds this paragraph) followed a
change of the read steps' capacitors from 16 um to 15 um square. Every run of all 24 corner points and
36 samples gave figures, and every code, clear and select check passed. ``current_us`` came to 1.47 to
1.88 us at slow_cold (1.89 us on its samples at -40 C), inside the 2 us budget, and ``read_us`` to at
most 2.05 us. Two figures still miss. The mean read current at fast_hot is 100 to 122 uA against
100 uA, and the idle current after the read at slow_cold, -40 C is 131 to 136 nA against the 100 nA
bound set for this block (8.3 nA at 85 C). Typical and fast_hot read in 1.17 to 1.48 us and 0.82 to
1.00 us, with the hold after the read 63 to 159 ns over all points.

Not done yet
------------

- The block is not in ``cells/dibor.sp``, and the ready block does not give ``start`` or take
  ``reading``.
- The real-number model and the datasheet do not know the fuse pins or ``fuse_en``.
- The testbench drives ``start`` from a source. The macro's ready block and the second instance
  have not driven it.
- The fuses are kit rppd resistors, so they follow the resistor corner together with the
  reference. An external fuse would not, so the margins at the bcs and wcs corners are those of
  a fuse that tracks the reference.
- The block has no layout, and its wire loads are estimates.

The failures met while this block was built are in the design failures, section "Fuse read path
block".
