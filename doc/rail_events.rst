Always-on rail events
=====================

The macro must hold reset whenever the always-on rail is too low to judge the core rail, and it must not
assert reset while the always-on rail only steps down inside its range. The power-down rows judge a 10 us
fall to 0 V, a 1 ms fall to 0 V and a 2 us dip to 0 V with 10 us edges. The power-down bench
(``benches/powerdown.sp``) holds three more events that no row judges, and this page records them. In every
event the core rail comes from the power-up bench's LDO model, so it stays at 1.2 V until the filtered
always-on rail falls below that.

Running it
----------

You run the three events at the three corners and both temperature ends with::

   signoff sim signoff/dibor.toml powerdown --at event=4,5,6 -j 3 --out build/margins/powerdown

The figures below come from that run on 25 December 2026, on commit 62ce4ab (the vref layout with the
shielded mirror gate), with the drawn core simulated from its extraction and the other blocks from their
schematics.

Results
-------

.. list-table::
   :header-rows: 1

   * - Event
     - What it drives
     - Figure
     - Least
     - Greatest
     - Worst point
   * - 4
     - 2 us dip of vdda to 0 V with 1 us edges
     - rst_n over the core rail while vdda is below 2.5 V
     - 0.0018
     - 0.259
     - fast_hot, -40 C
   * - 4
     - the same dip
     - vref at the first release less its final value, referred to the core rail
     - 6.9 mV
     - 99.6 mV
     - fast_hot, 85 C
   * - 5
     - 1 ms fall of vdda from 3.6 to 2.4 V
     - vdda at which reset asserts
     - 2.534 V
     - 2.871 V
     - fast_hot, 85 C (lowest)
   * - 5
     - the same fall
     - rst_n over the core rail while vdda is below 2.5 V
     - 1.6e-9
     - 5.1e-8
     - fast_hot, 85 C
   * - 6
     - 3.6 to 3.0 V step of vdda in 100 ns, held 2 us
     - least rst_n over the core rail (reset must stay released)
     - 1.0
     - 1.0
     - every point that ran
   * - 6
     - the same step
     - largest move of vref
     - 4.0 mV
     - 7.5 mV
     - fast_hot, 85 C

Reset is held through every dip and fall, and it stays released through the step. The dip with 1 us
edges comes closest to the 0.3 bound that the power-down rows use (0.259 at fast_hot, -40 C), because the
core-domain hold has less time to turn on than with 10 us edges. After a dip the release still comes with
vref up to 99.6 mV off, as in the dip that ``powerdown_vref`` judges, because the ready block waits a
fixed 5 us instead of checking that vref has settled. At fast_hot, 85 C reset released 7.4 us after the
dip's return, with vref still 65 mV high; the other points released after 9.9 to 10.9 us and lay 6.9 to
9.5 mV off. The step moves vref by as much as the ``burst_vref`` row
reads with the extracted core.

Misses
------

The step at typ, -40 C gave no figure: its transient stopped with "timestep too small" 1.3 us into the
power-up, at the reference's local rail node, before the event. The power-down bench has no rerun.
