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
``--block-only`` stops after the block bench and ``--pairs=N`` runs fewer pairs.

``signoff sim --samples 2 --seed S`` runs sample k with ``.option seed`` 10000 S + k, and it
refuses a single sample, so the samples come in pairs. A seed in the tables below is that
``.option seed``, and you reproduce it with ``--samples 2 --seed`` of its pair.

Results
-------

The figures below are from the schematic at the typical corner, 3.3 V. The comparator's offset
drift is not in the drift figures, because the block bench does not measure it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
     - Unit
   * - vref at 27 C
     - 0.7592
     - 0.0070
     - 0.7472
     - 0.7722
     - V
   * - trimmed trip drift, 27 C to -40 C
     - -3.10
     - 0.25
     - -3.54
     - -2.64
     - mV
   * - trimmed trip drift, 27 C to 85 C
     - -9.85
     - 0.16
     - -10.13
     - -9.50
     - mV
   * - start-up at -40 C, tail current within 5 %
     - 12.84
     - 0.63
     - 11.68
     - 14.28
     - us
   * - tail current at 27 C
     - 9.61
     - 0.43
     - 8.97
     - 10.48
     - uA

The table holds the first 24 samples (seed pairs 1 to 12) of a run on the reference as it was
before its local rail was added, and that run was stopped there. You must repeat it on the
present circuit, whose vref at typ, 27 C moved from 0.760 V to 0.7599 V. The 200-sample run
and the trip bench on the worst five samples have not been run on any circuit yet.

The drift is almost entirely the nominal curvature of vref (vref falls 7 mV from 27 C to 85 C
at every corner), and mismatch adds a sigma of 0.16 to 0.25 mV of trip. The worst samples by drift
are seeds 30001, 50002, 90001, 20001 and 70001, all within 0.3 mV of the mean at 85 C.

The always-on release level of the ready block is vref x 24/7 today. Its mean is 2.60 V and its
3-sigma spread from mismatch is 72 mV.

Misses
------

Every sample misses the 10 us start-up aim (11.7 to 14.3 us), and every sample meets the
specification's 20 us. The drift of every sample stays within 20 mV.
