Design review
=============

The plan was read against the specification before any circuit was drawn, and each fault was worked
through as a concrete failing case. The table keeps every finding, its fix and the run that covers it.
Rows are named as they appear in ``signoff/dibor.toml`` and its included limits file. A covering run that is
not met yet stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At slow_cold the core rail droops to 0.6 V for 150 ns. An output buffer powered from that rail has
       about 0.1 V of overdrive, takes 150-200 ns to switch, and the rail recovers before reset is asserted.
     - High
     - All buffering is in the always-on domain. The one output inverter has its PMOS source on the core
       rail and its NMOS gate swinging to the always-on rail.
     - ``whole`` (0.6 V droop, checked 100 ns after its start) at every corner; ``out_delay`` (vddc 0.6 V,
       every corner).
   * - During a 1 ms always-on ramp at slow_cold the core rail reaches 1.2 V with the always-on rail near
       1.3 V, long before the reference starts. With no bias, ``low`` and ``ok`` float and reset can release.
     - High
     - ``rst_req`` has a weak always-on pull-up. Only an NMOS stack gated by ``ok`` and by not-``low`` can
       pull it down.
     - ``powerup_held`` at both ramps; ``whole`` plateaus at 1.5 V and 2.0 V; ``ready_early``.
   * - On a 10 us ramp with a 5 us core-rail time constant, ``ok`` taken at half bias releases reset with
       the reference still 100 mV low, and reset asserts again.
     - Medium
     - ``ok`` compares the bias current with its own rhigh current from the always-on rail, then waits about
       5 us on a MIM capacitor.
     - ``powerup_held`` and ``powerup_valid`` with the core-rail time constant in the bench.
   * - The core rail returns from 0 V with the always-on rail steady. The level shifters hold a stale code
       until they work at about 1.0 V, and reset releases early.
     - High
     - A detector in the always-on domain presets code 31 and clears ``tm_h`` while the core rail is below
       about 0.7 V. The shifters take the pins' code at 0.8 V.
     - ``whole`` (collapse and return, held at 0.6, 0.9 and 1.05 V); ``lshift_take`` and
       ``lshift_preset``.
   * - At fast_hot a rail step to 1.00 V gives the comparator only 30-45 mV, because the overdrive reaches
       its input multiplied by vref/trip. A comparator sized for 60 mV misses 100 ns.
     - Medium
     - The comparator meets 45 ns for a 30 mV step from 100 mV the other way. The tap settles in 5 ns. vref
       is decoupled by at least 2 pF. Every bench that needs a code trims it first.
     - ``response`` at every corner and temperature; ``comp_delay``; ``tap_settle``.
   * - The plan's R1/R2 of 0.15 came from the reference paper's process. On this kit it gives a bias
       current temperature coefficient near -1.7e-3 /K, about 10% off at each end of the range.
     - Medium
     - R1/R2 is set by a zero-TC sweep of the output transistor on the kit, built from unit rppd resistors.
     - ``bias_tc`` at every process and supply corner.
   * - Offset and supply drift also reach the rail multiplied by up to 1.8, leaving little margin in the
       trim budget. The CI estimate counted runs, not time points.
     - Medium
     - Trim at 1.085 V, 2 mV allocations referred to the rail, 1 ms ramps with a 100 ns step cap. Operating
       points of the whole circuit do not converge, so the trim is a successive-approximation search in a
       transient in test mode, and the trips are read on 5 mV/us ramps in windows about each expected
       trip. CI's wall time is recorded.
     - ``trip_trimmed`` and ``trip_trimmed_mismatch``; the wall time in the README.
   * - During a 1 ms always-on ramp with the core rail already at 1.2 V, the bias settles near 2.2 V and
       ``ok`` follows 5 us later, so reset releases at about 2.25 V. Nothing senses the always-on rail.
     - High
     - ``ready`` holds ``ok`` low until a divider of the always-on rail exceeds vref, which places the
       release between 2.5 V and 3.0 V. A release below 2.5 V counts as an error.
     - ``powerup_release_level`` at both ramps; ``ready_release_level``; the first-release check in
       ``whole``.
   * - On a 10 us always-on ramp the rail passes 2.2 V at 6.7 us and reaches 3.0 V at 9.1 us, so release is
       due by 29.1 us. Start-up within 20 us plus a fixed 5 us wait, and a fuse read after ``ok``, give
       31.7 to 36.7 us.
     - High
     - Start-up within 10 us on every mismatch sample. A settle check on vref replaces the fixed wait, and
       the fuse read will run during it.
     - ``powerup_valid`` on both ramps; the start-up runs of ``make mismatch``. The fuse read is not built
       yet (``dibor-fuse-read`` in ``signoff/pending``).
   * - A 2 us always-on dip with the core rail at 1.2 V scrambles latched fuse codes. The level-shifter
       preset does not act, a code of 26 or more trips above 1.2 V, and a read that waits for the core
       rail never runs, so reset stays asserted for good.
     - High
     - The fuse read starts on bias-good and the always-on level only. Latched codes clear to 31 at every
       always-on power-up or dip, and reset stays asserted about 100 ns after the read.
     - Not built yet (``dibor-fuse-read`` in ``signoff/pending``).
   * - An always-on trip of 2.90 V with up to 80 mV of hysteresis rises above the 3.0 V supply of
       slow_cold, so reset never releases there.
     - High
     - The always-on falling trip is placed at 2.80 V and searched at 2.8125 V. The trimmed always-on
       monitor replaces the untrimmed release level of the ready block.
     - Not built yet (``dibor-second-instance`` in ``signoff/pending``).
   * - With the release level at vref x 24/7, the 2.5 to 2.95 V window confines vref to 0.729 to 0.860 V,
       while process and 3 sigma of a 15 mV mismatch sigma span 92 mV on each side.
     - High
     - vref sigma at most 12 mV. The untrimmed level is bounded on both sides at every corner and CI
       sample, and its 3 sigma spread is recorded until the second instance replaces it.
     - ``trim_range_mismatch``; ``ready_release_level``; ``ready_release_level_mismatch``, the CI's 20
       samples on the ready bench with the real reference and bias, in place of samples of the
       whole-circuit power-up bench, which would cost 20 more whole-circuit runs;
       ``powerup_release_level``; ``make mismatch`` (recorded in the mismatch results), and the 3-sigma
       excess listed as ``dibor-release-level-3sigma``.
   * - 150 core-minutes of simulation on two cores take 75 minutes, against the 30-minute aim, and a
       second trip bench at the first circuit's cost would need 414.
     - Medium
     - A hard budget of 150 core-minutes with an aim of 60. Windowed transients replace slow ramps, and
       long sweeps are make targets.
     - The README's recorded wall time and summed simulation time of the clean-clone run.

Review of the first circuit
---------------------------

The first whole circuit met every built row on CI's 20 samples. Its netlists and waveforms were then
read against the specification, and the faults below were found by runs that those rows do not make.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A 30-sample start-up run at typ, -40 C gave vref from 0.746 to 1.054 V and a tail current from
       7.3 to 35 uA, and two of 60 samples moved the trimmed trip by +79 and +236 mV from 27 C to
       -40 C. Each follower carried a difference of mirrored unit currents.
     - High
     - Each follower has its own unit copy and an NMOS shunt that closes a flipped-follower loop. Mirror
       copies are 4u/8u, xn7 and R1/R2 were retuned.
     - ``make mismatch`` (200 samples: vref sigma 7.7 mV, worst trimmed-trip drift -10.3 mV); ``bias_tc``;
       ``startup``.
   * - vdda falls to 0 V in 10 us, or dips to 0 V for 2 us, while the core LDO holds vddc at 1.2 V. The
       output PMOS, its gate in the vdda domain, turns on and releases reset.
     - High
     - A core-domain pull-down on rst_n and a series PMOS in the pull-up, driven from half of vdda
       through a vddc-domain inverter, hold reset whenever vdda is below about 1.1 V. The always-on
       detector asserts reset above 2.5 V on the way down.
     - ``powerdown_held`` (10 us fall and dip) and ``powerdown_held_slow`` (1 ms fall), every corner,
       -40 and 85 C; the planted fault ``series_gate_grounded``.
   * - After a 2 us dip of vdda to 0 V, vref overshot to 1.11 V and reset released 5 us after the
       return with vref near 0.88 V.
     - Medium
     - The reference's local rail cut the overshoot after a dip to about 25 mV at typ, back within 2 mV
       8 to 9 us after the return. A window check of vref against a held sample was built and removed
       (see the design failures), so the fixed 5 us wait is still in place, and vref still lies 10.4 to
       44.7 mV, referred to the core rail, from its final value at the first release (CI run, every
       corner, -40 and 85 C).
     - ``powerdown_vref`` (vref error at the first release after the dip), missed and listed in
       ``signoff/pending`` with the settle check.
   * - The ready bench drove vref from an ideal 0.8 V, so its release level read 2.76 V at every corner
       while the real one spread from 2.565 to 2.877 V.
     - High (sign-off untrue)
     - The bench runs the real reference and bias. The divider became 43/12 for the new vref, and the
       release level is bounded on both sides at every corner and on CI's samples.
     - ``ready_release_level``, ``ready_release_level_mismatch``, ``powerup_release_level``,
       ``powerup_release_level_slow``; the 3-sigma spread in the mismatch results.
   * - The loop bench opened only the amplifier, and its break removed the inverting gate's load. The
       reference core's loops were never measured.
     - Medium
     - Tian probes at seven ports of the reference and the amplifier, with the real gate load, read
       every loop; the amplifier's second stage was strengthened for margin.
     - ``stability`` at every corner, -40, 27 and 85 C.
   * - Comments gave wrong currents and levels (amplifier load, unit current, cascode line, a cascoded
       comparator tail that does not exist).
     - Low
     - Each comment was corrected against a run.
     - Read against the ``ibias``, ``startup`` and ``loops`` runs.
   * - The step bench never judged that reset was released before the step; the test-mode bench started
       from an operating point and compared the sequencer with the same search algorithm; the bias
       bench held the tail node at vdd - 1.5 V.
     - Medium
     - The step and trip benches fail when reset is not released before their first event; the
       test-mode bench starts from 0 V and takes the static trip code from falling trips of the codes
       around the sequencer's code; the bias bench is loaded by the real comparator and ready block.
     - ``response``, ``trip_trimmed``, ``testmode``, ``bias_tc``.
   * - Transients stopped with "timestep too small" and were rerun at tighter tolerances without a known
       cause.
     - Medium
     - The stops of the first revision at typ and slow_cold were traced to the window check of the ready
       block, which was removed. The stops left come at switching events, mostly at -40 C, and name the
       always-on rail node. Stopped decks were run by hand at tighter tolerances, with the Sparse solver
       and with KLU at a pivot threshold of 0.1; each setting got through some decks that another did
       not, and every deck got through one of them, with the same trips within 0.03 mV. No circuit node
       was found at fault, and the cause is not proven. The runner reruns a stopped transient with each
       setting in turn.
     - Every whole-circuit bench; the runner logs each rerun; the runs are in the design failures.
   * - The tap settles in 19.6 ns at slow_cold against 5 ns.
     - Low
     - Three attempts are recorded. The response row keeps more than 70 ns of margin.
     - ``tap_settle``, listed in ``signoff/pending``.
   * - A 3.6 to 3.0 V step of vdda in 100 ns moved vref by 10.6 mV.
     - Medium
     - The reference core runs from an RC-filtered local rail, which leaves 2.5 to 3.7 mV against 2 mV.
     - ``burst_vref``, listed in ``signoff/pending``.

The drawn core in the macro
---------------------------

With the four drawn cells simulated from their extraction in every bench, the CI run found the faults
below. The first three were traced to one parasitic, the mirror gate's wiring, and the fourth to the
benches' step caps.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The reference starts in up to 24.1 us at slow_cold, -40 C against 20 us (14.3 us on the
       schematic).
     - High
     - The mirror gate pg ran beside loop nodes on long Metal3 lines (64 fF to them), and every
       capacitance from pg to a node other than vloc is charged through the mirror's diode when vloc
       moves. pg now rises from the cascode's drain on its own column and runs above the PMOS row
       with a vloc shield line, and a vloc roof covers it and the gate heads under the MIM plates.
       Start-up is at most 17.8 us.
     - ``startup``.
   * - rst_n reaches 1.03 of the core rail at fast_hot, 85 C while vdda falls below 2.5 V (0.0064 at
       worst on the schematic), so the planted power-down fault can no longer be told from the circuit.
     - High
     - The same shield. Reset asserted 58 ns late because vref sagged 21 mV during the fall; with pg
       shielded every point holds reset at 0.0064 of the core rail at most, and the fault is caught
       again.
     - ``powerdown_held``; ``series_gate_grounded``.
   * - vref moves 8.3 to 15.7 mV for a 3.6 to 3.0 V step of vdda (2.9 to 3.9 mV on the schematic), and
       after a dip it lies up to 95 mV, rail referred, from its final value at the release.
     - Medium
     - The same shield and roof take the step to 3.5 to 6.8 mV. pg's remaining 19 fF to vss, spread
       over its columns and rows, accounts for most of the rest. Both rows also miss on the schematic
       and stay open.
     - ``burst_vref``, ``powerdown_vref``.
   * - Two transients at -40 C stop for good at the reference's local rail node: a trip run of one
       mismatch sample and the 1 ms power-up ramp at slow_cold.
     - Medium
     - Neither stop came from the layout. A step of 500 ns or more landed inside a fast logic edge
       (the output buffer at a trip, the tap selector's logic waking up at 0.72 V of vdda). The
       whole-circuit bodies cap the step at 250 ns, the 1 ms power-up ramp at 250 ns as well, and
       both points run.
     - The mismatch trip rows and the power-up rows.
