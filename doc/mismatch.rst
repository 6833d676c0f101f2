Reference mismatch
==================

The reference sets the trip through vref and the comparator's speed through the tail current, so
its device mismatch reaches the core rail in three ways: the untrimmed trip, the drift of the
trimmed trip from its 27 C trim point, and the start-up time. Each follower of the threshold-voltage
monitor carries its own unit current in a flipped-follower loop, and every current in the loop is a
single 4u/8u mirror copy. A mirror error then enters vref as a threshold-voltage shift of the same
size, which is nearly independent of temperature, instead of as a difference of mirrored currents.

Running it
----------

The run is outside CI. You start it from the project's root with::

   make mismatch

It calls ``scripts/mismatch.tcl``, which runs the ``refmc`` block bench (reference, amplifier,
output transistor and bias mirrors, loaded by the comparator and the ready block) on seed pairs 1
to 100 at the typical corner, 200 samples in all. Each sample powers up from 0 V at -40 C with a
1 us edge and reports its start-up time, then settles at 27 C and 85 C. The script turns each
sample's vref drift into trimmed trip on the core rail as 1.08 V x (vref(T) - vref(27 C)) /
vref(27 C), writes ``build/mismatch/samples.csv`` and then runs the trimmed whole-circuit ``trip``
bench on the pairs that hold the five worst samples, at 27 C and at their worse temperature end.
``--block-only`` stops after the block bench, ``--pairs=N`` runs fewer pairs and ``--jobs=N`` runs N
pairs at a time (2 by default, each on two cores).

``signoff sim --samples 2 --seed S`` runs sample k with ``.option seed`` 10000 S + k, and it
refuses a single sample, so the samples come in pairs. A seed in the tables below is that
``.option seed``, and you reproduce it with ``--samples 2 --seed`` of its pair.

Results
-------

The figures below come from ``make mismatch`` with ``--block-only`` on the schematic at the typical
corner, 3.3 V, 200 samples (seed pairs 1 to 100), with the reference on its RC-filtered local rail.
During that run the ready block that loads vref still held a window check of vref, since removed,
which added one PMOS gate to the vref node; the static figures below do not depend on it. The
comparator's offset drift is not in the drift figures, because the block bench does not measure it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
     - Unit
   * - vref at 27 C
     - 0.7599
     - 0.0077
     - 0.7400
     - 0.7811
     - V
   * - trimmed trip drift, 27 C to -40 C
     - -3.17
     - 0.26
     - -4.35
     - -2.55
     - mV
   * - trimmed trip drift, 27 C to 85 C
     - -9.90
     - 0.16
     - -10.27
     - -9.28
     - mV
   * - start-up at -40 C, tail current within 5 %
     - 14.64
     - 0.88
     - 12.28
     - 17.55
     - us
   * - tail current at -40 C
     - 9.39
     - 0.52
     - 8.05
     - 10.73
     - uA
   * - tail current at 27 C
     - 9.69
     - 0.46
     - 8.48
     - 10.87
     - uA
   * - tail current at 85 C
     - 9.31
     - 0.39
     - 8.26
     - 10.31
     - uA

vref's sigma of 7.7 mV is inside the 12 mV budget, and it keeps the untrimmed trip inside the code
range (vref from 0.740 to 0.781 V moves the mid-code trip from 1.051 to 1.110 V). The drift of the
trimmed trip is almost entirely the nominal curvature of vref, which falls about 7 mV from 27 C to
85 C, and mismatch adds a sigma of 0.16 to 0.26 mV. The worst sample by drift, seed 50001, moves the
trip by -10.27 mV at 85 C, so a trimmed trip at the low edge of its 5 mV quantisation (1.075 V) falls
to 1.065 V, 15 mV inside the specification's 1.05 V. The five worst seeds by drift are 50001, 150002,
900001, 590002 and 580002, all within 0.4 mV of the mean at 85 C.

The trimmed whole-circuit trip bench was then run on the pairs that hold those five seeds, at 27 C and
85 C, with the command that the script runs for them (``signoff sim signoff/dibor.toml trip --corner typ
--samples 2 --seed P --at temp=27,85 -j 2``, P = 5, 15, 90, 59 and 58), by hand from the recorded
ranking, since the block run's sample table was not kept. The circuit was that of the block run with
the transmission-gate select lines of the tap selector, which the block bench does not contain. Every
figure below comes from the schematic.

.. list-table::
   :header-rows: 1

   * - Seed
     - Code
     - Falling trip, 27 C
     - Falling trip, 85 C
     - Drift
     - Hysteresis, 85 C
     - Trim range margin, least
   * - 50001
     - 15
     - 1.0833 V
     - 1.0730 V
     - -10.30 mV
     - 33.2 mV
     - 153.7 mV
   * - 150002
     - 13
     - 1.0814 V
     - 1.0709 V
     - -10.51 mV
     - 32.5 mV
     - 136.9 mV
   * - 900001
     - 14
     - 1.0796 V
     - 1.0693 V
     - -10.34 mV
     - 32.3 mV
     - 149.3 mV
   * - 590002
     - 16
     - 1.0816 V
     - 1.0710 V
     - -10.62 mV
     - 30.5 mV
     - 142.8 mV
   * - 580002
     - 15
     - 1.0806 V
     - 1.0698 V
     - -10.80 mV
     - 32.5 mV
     - 152.1 mV

The transistor-level drift agrees with the block bench's estimate (-10.30 against -10.27 mV for seed
50001). The lowest trimmed trip, 1.0693 V, keeps 19.3 mV above 1.05 V, more than the 5 mV margin plus
the 5 mV trim step, and every code lies well inside the trim range.

The always-on release level of the ready block is vref x 43/12. Its mean at typ is 2.723 V and its
3-sigma spread from mismatch is 83 mV. Added to the corner figures of the ready bench in CI (2.549 V
at fast_hot, 2.890 V at slow_cold), that spread passes both 2.5 V and 2.95 V, so a 3-sigma sample at
those corners misses the release window. A trimmed monitor of the always-on rail replaces this
untrimmed level.

With the drawn core
-------------------

The block run was repeated with the four drawn cells simulated from their extraction (``make mismatch``
with ``--block-only`` on commit 62ce4ab, where the vref layout shields the mirror gate pg, same 200
samples). The static figures barely move, and start-up becomes slower, because pg's remaining wiring to
nodes other than its source rail is charged through the mirror's diode while the filtered rail rises.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
     - Unit
   * - vref at 27 C
     - 0.7610
     - 0.0080
     - 0.7413
     - 0.7806
     - V
   * - trimmed trip drift, 27 C to -40 C
     - -3.24
     - 0.28
     - -4.02
     - -2.50
     - mV
   * - trimmed trip drift, 27 C to 85 C
     - -9.99
     - 0.17
     - -10.45
     - -9.53
     - mV
   * - start-up at -40 C, tail current within 5 %
     - 17.84
     - 0.96
     - 15.33
     - 20.39
     - us
   * - tail current at 27 C
     - 9.75
     - 0.48
     - 8.54
     - 10.82
     - uA

The release level vref x 43/12 has a 3-sigma spread of 86.3 mV about 2.727 V. The five worst seeds by
drift are 720001, 470002, 270002, 640001 and 210002 (-10.45 to -10.28 mV at 85 C), and the trimmed trip
bench was not run on them.

Misses
------

On the schematic every sample misses the 10 us start-up budget of the power-up chain (12.3 to 17.5 us),
and every sample meets the specification's 20 us. With the drawn core every sample misses the 10 us
budget as well (15.3 to 20.4 us), 25 of the 200 take more than 19 us, and two exceed 20 us (seed
900001 at 20.39 us and seed 180001 at 20.11 us). The specification's start-up row is judged at the
corners without mismatch, where the worst point (slow_cold, -40 C) takes 18.2 us. The drift of every
sample stays within 20 mV.
