Crossings
=========

The sign-off corners pair slow MOS with a low supply, cold, and the wcs corner of the resistors and
capacitors, and fast MOS with a high supply, hot, and the bcs corner. The specification's ranges also
allow the crossings of these. ``make crossings`` runs the shortest bench of every block once at each
of them, outside CI, from the corners in ``crossings/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Always-on rail
     - Resistors and capacitors
   * - slow_cold (sign-off corner)
     - ss
     - 3.0 V
     - wcs
   * - fast_hot_low
     - ff
     - 3.0 V
     - bcs
   * - slow_bcs
     - ss
     - 3.0 V
     - bcs
   * - fast_wcs
     - ff
     - 3.6 V
     - wcs

Every bench runs at each corner at -40 C and at 85 C, which also covers slow and hot and fast and
cold. The whole-circuit benches are not part of the target. The results below are from the schematic,
run on the circuit of this revision (``build/crossings/summary.txt`` and each bench's
``spec/values.csv``).

Results
-------

The figures come from the schematic. The run was made before the tap selector's select lines became
transmission gates on the predecoded lines. The tap's path is the same, and side by side on the trip
deck at typ, 27 C the two selectors gave the same five trips within 1 uV and the tap-settling bench the
same times within 3 ps, so the crossings were not run again.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
     - Worst point
     - Result
   * - startup
     - at most 20 us
     - 11.84 us
     - 14.26 us
     - slow_cold, -40 C
     - met
   * - bias_tc
     - at most 5 %
     - 4.25 %
     - 4.52 %
     - slow_cold, 3.6 V
     - met
   * - stability
     - at least 60 deg
     - 67.3 deg
     - 68.2 deg
     - slow_cold, -40 C
     - met
   * - burst_vref
     - at most 2 mV
     - 2.89 mV
     - 3.92 mV
     - fast_hot_low, -40 C
     - missed, as at the sign-off corners
   * - comp_delay
     - at most 45 ns
     - 9.2 ns
     - 12.9 ns
     - slow_cold, 85 C
     - met
   * - comp_delay_rise
     - at most 45 ns
     - 15.0 ns
     - 18.0 ns
     - fast_wcs, 85 C
     - met
   * - tap_settle
     - at most 5 ns
     - 8.3 ns
     - 19.4 ns
     - slow_cold, -40 C
     - missed, as at the sign-off corners
   * - out_delay
     - at most 10 ns
     - 0.27 ns
     - 0.48 ns
     - slow_cold, 85 C
     - met
   * - lshift_take, lshift_preset
     - 0 errors
     - 0
     - 0
     -
     - met
   * - ready_early
     - 0 errors
     - 0
     - 1
     - fast_wcs, 85 C
     - missed
   * - ready_release_level
     - 2.5 to 2.95 V
     - 2.549 V
     - 2.890 V
     - fast_hot_low, 85 C
     - met

The tap settling follows the rhigh sheet resistance, so it is worst wherever the passives are wcs and
cold, and the MOS corner hardly matters. The burst figure is worst with fast MOS at 3.0 V.

Miss at fast MOS with wcs passives, 85 C
----------------------------------------

In the ready bench's second case (a 100 us ramp of vdda to 3.6 V with the bias present) rst_req falls
at vdda just below 2.5 V, 69.4 us into the ramp, where the bench requires it held. The release level of
the 1 ms ramp at the same point is 2.551 V. The speed-up capacitors of the always-on divider are tilted
toward vdda so that a falling rail is detected at its DC level, and on a rising ramp of 36 mV/us the
same tilt makes the tap lead the rail, so the release comes about 50 mV early. The case is listed in
``signoff/pending`` and is not mended in this revision.
