Design failures
===============

Each failure met while building the circuits and their benches is kept here with its cause and the fix
that was made.

Reference core
--------------

Core stayed at zero current after a 1 us edge
   Injecting current into the unit-current node cannot start the core while vref is below the threshold
   voltage. The start-up injector now pulls the mirror gate down instead.

Slow settling after start-up
   vref overshot to 1.2-1.5 V and discharged at one unit current, so the bias took 20-25 us to settle. The
   start-up pulse is now set by 70 fF on its sense node.

Core parked at vref = 0.45 V on a 1 ms ramp at slow_cold, -40 C
   The timed start-up pulse ended as soon as a small current flowed. A second injector, held on by a
   detector that compares vref with a diode-stack bleed of about 30 nA, now pulls until vref is within about
   0.1 V of its threshold.

Reference crept for tens of microseconds after the second injector let go
   The second injector let go about 0.1 V below the final vref, where the core's own current is a small
   part of its final value, so vref crept up the rest of the way: within 2 mV only 53 us after the start
   of a 10 us ramp at slow_cold, -40 C, and the power-up release came 32.8 us after the rail reached
   3.0 V. The detector's pull-up copy of the bleed was raised from 1/20 to 1/6.5, which holds the injector
   until vref is near its final value: 16 to 26 us over the six corner and temperature ends in a transient,
   run by hand, of the reference core's schematic with its amplifier and bias. A 1/2 copy was tried first
   and held the injector on at fast, -40 C, where the final vref rose by 20 mV; 1/6.5 leaves every final
   vref where it was, also after a 1 ms ramp. The power-up bench then gave 6.8 us at slow_cold, -40 C.

vref moved 10 mV/V with the supply
   Drain-induced barrier lowering in the loop devices was the cause. NMOS cascodes on a two-diode bias line
   hold their drains near 0.5 V, which leaves 0.35 mV/V.

Phase margin of 61 degrees at slow_cold, -40 C
   Only 0.7 uA was left in the second stage. The divider current was cut from 1.5 to 1.0 uA with longer
   units, and the margin is now at least 68 degrees.

Loop bench read 270 degrees
   Breaking the loop at the amplifier output unloaded the divider, and the choke was too small. The loop is
   now broken at the inverting gate with a 1 MH choke.

Bias current 5.09% off at fast_hot, 3.0 V
   R1/R2 was retuned from 8/22 to 9/22 by the zero-TC sweep.

Signal path
-----------

Binary-tree tap selector settled in 42 ns
   Every internal node of the tree hung on the string, 361 fF in all. A one-hot predecoded selector with
   small NMOS switches loads it with 79 fF, including wires.

Single-piece 10 mV steps shorter than the kit's rhigh minimum
   A 10 mV step needs about 660 ohm, below the 0.96 um minimum length at practical widths. Steps are built
   from equal pieces in parallel.

String capacitance from parallel pieces
   Steps of 2 or 4 parallel pieces carried most of the string's capacitance and took 4.3 ns to settle.
   The fewest 1 um pieces that reach the minimum length bring it to 1.5 ns.

Comparator second stage left unloaded
   The second-stage drain was an internal node instead of the ``i2`` port, so ``low`` was wrong. The drain
   is now ``i2``.

Comparator rising delay of 31-37 ns
   A 2/2 um second stage loaded the first stage. A 1/1 um device at the same W/L gives 15-18 ns.

Output side
-----------

Rail detector in ready stuck half-way
   The PMOS-pair output of the always-on rail detector rose only to the tail node, about 1.6 V, so the
   gate it enabled sat half on and drew 47 uA. An NMOS common-source stage with a PMOS current load now
   gives the detector a full swing.

Rail detector forced to "rail low" at fast_hot
   Its failed-state pull-down was gated by the analog sense node, which sat at 1.18 V. The pull-down is now
   gated by the inverted bias check.

Bias check judged by an inverter threshold
   The trip of the bias-current check spread from 0.34 of iok at slow_cold to 1.12 at fast_hot, so iok
   never counted as good at fast_hot. The check now senses with a PMOS threshold below the always-on
   rail. This removes the supply dependence and partly cancels the rhigh temperature coefficient, giving
   0.40 to 0.68 of iok.

Level-shifter preset released too high
   With a 1 um by 4 um NMOS the core-rail detector of the level shifters released at 0.78 V at
   slow_cold, too close to the 0.8 V at which the shifters must take the pins' code. The device was widened
   to 1.5 um, giving 0.64 to 0.75 V.

Reset request lagged the rail at slow_cold
   The weak pull-up's RC let ``rst_req`` fall below 70% of the always-on rail early in a fast ramp. A
   7 um by 7 um MIM capacitor from the always-on rail to ``rst_req`` now couples it up with the rail.

Whole circuit and benches
-------------------------

Whole-circuit operating point did not converge
   With every block in place, the operating point failed from a cold guess, and code sweeps failed part-way
   with "timestep too small" at the reference's mirror gate. The reference's start-up node is held by
   leakage alone, which Newton's method resolves badly. Every bench of the whole circuit now runs a
   transient from all nodes at 0 V, and the trim search steps the code in a transient instead of solving
   operating points. A code sweep that stopped early had also read past the end of its vector and kept code
   31. The search now reads a fixed set of time points, and a missing point fails the run.

``alter`` before the first analysis dropped the operating-point options
   The transient operating-point settings were lost after an ``alter``. The benches no longer depend on an
   operating point.

Power-up transient stopped with "timestep too small"
   Near 2-5 us into the power-up ramp the time step collapsed at the reference's mirror gate. A tighter
   truncation-error factor (``trtol=1``) lets every bench pass the ramp.

Trim transient stopped at code edges at fast_hot and in mismatch samples
   The time step still collapsed at the reference's mirror gate when a code edge disturbed the supplies,
   in every fast_hot run and in about half of the mismatch samples of the first full run. A shunt of
   1 TOhm from every node to ground (``rshunt=1e12``, 1 pA per volt, well below junction leakage) gives
   the leakage-held nodes a defined conductance, and the failing fast_hot search then completed.

Trim transient still stopped in mismatch samples
   With the shunt in place, 18 of the 60 mismatch runs of the trip bench still stopped at a 10 ns code edge
   of the trim search, with the same symptom. A separate run of one failing sample (-40 C, sample 11)
   with 100 ns code edges finished and kept code 19. Every code edge of the benches' searches and of the
   trip bench now takes 100 ns, as a fuse or register write through the pin resistance would. A run of
   sample 6 at -40 C then stopped in the trip bench itself, 30 us into the power-up with no edge near,
   while the reference was still creeping up; see the reference's slow settling above.

Power-up transient stopped at fast_hot, -40 C with no edge near
   With the faster start-up, the 10 us power-up ramp at fast_hot, -40 C stopped with "timestep too small"
   at the reference's mirror gate 7.67 us in, while the second injector let go. The stop came at the same
   time with ``itl4=100``, the trapezoidal method, ``gmin=1e-15``, ``rshunt=1e10`` and ``reltol=1e-3``,
   and went away with a looser Newton voltage tolerance (``vntol=1e-5``), a looser current tolerance
   (``abstol=1e-11``) or a changed charge tolerance, each run by hand on that point. Newton's iteration
   was cycling on the high-impedance gate. Every simulation then ran with ``vntol=1e-5``: 10 uV, a
   hundredth of the millivolt figures that the benches read, while ``reltol`` stays at 1e-4.

Whole-circuit transient stopped at fast_hot, -40 C on the 1.5 V plateau
   With ``vntol=1e-5`` the next full run stopped the whole-circuit bench at fast_hot, -40 C, 5.5 us in,
   on the always-on rail's 1.5 V plateau, again at the reference's mirror gate; ``vntol=1e-4`` stopped at
   the same time, and ``abstol=1e-11`` (10 pA, a six-thousandth of the reference's 60 nA unit current)
   ran through with no error, each run by hand on that point. The stops move with any small change of
   the circuit or the tolerances and always name the same gate, so the cause is taken as Newton's
   iteration on the nanoampere currents there, not as a fault of the circuit; it is not proven. Every
   simulation now runs with ``abstol=1e-11`` and ``vntol=1e-5``, and the runner of the trimmed benches
   runs a transient that still stops once more at the kit's default, tighter tolerances, logging both;
   a second stop fails the bench.

Trim search spent most of its time on code edges
   The search scanned all 32 codes, and each code change cost about 300 time points while the level
   shifters and the tap selector switched, so the search took twice the points of the trip bench that
   followed it. The benches' search is now a successive approximation from the top bit, run in Icarus
   under d_cosim as the tester's side of the production trim; it decides 5 codes in place of 32 and keeps
   the same code (16 at typ, 20 for sample 6 at -40 C) in about a third of the points.

Code steps with ideal edges
   A code computed with ``floor`` jumped instantly on every pin, and the transient failed at the first code
   change. The trim pins now switch with 10 ns edges, and since then with 100 ns edges.

Reference under mismatch
------------------------

Follower currents set by differences of mirror copies
   In the first reference each follower of the threshold-voltage monitor carried the difference of
   mirrored unit currents (two sinks against one source on node b, five against four on node d), so a few
   percent of mirror error became tens of percent of the follower current and entered vref through
   n.Vt.ln(I). In a 30-sample start-up run at typ, -40 C vref spread from 0.746 to 1.054 V, and in a
   60-sample block run two samples moved the trimmed trip by +79 and +236 mV from 27 C to -40 C. Node b's
   sinks also sat in triode at slow_cold. Each follower now has its own unit copy in its drain, and an
   NMOS shunt on its source closes a flipped-follower loop that sinks whatever else reaches that node.
   The loop and mirror copies went from 2u/4u to 4u/8u. A 24-sample block run then gave a vref sigma of
   7.0 mV at 27 C and a trimmed-trip drift sigma of 0.25 mV to -40 C.

A flat temperature coefficient moved vref down
   With equal follower currents the flat point of vref fell to about 0.76 V at typ and 0.708 V at
   fast_hot, 85 C. A 1 um xn7 raised vref by 20 mV but spoiled the temperature coefficient and the
   matching, so vref was kept near 0.76 V and the tap string was regenerated for it.

Start-up without the timed injector
   Without the timed injector the reference took 22 to 29 us to settle, because vref crept down after
   overshooting to about 1.18 V. A smaller injector capacitor changed nothing and a capacitor from the
   mirror gate to vdda made it slower. Smaller amplifier-bias copies on the mirror gate brought 17.5 us
   down to 12.3 us, and the timed injector was kept.

Operating points of the mismatch bench
   Some samples of the first mismatch bench failed their operating point with "timestep too small". The
   bench now takes every figure from transients, and its script fails on any missing figure.

Flipped-follower loops read as positive feedback
   The loop bench printed a failed margin for both flipped followers, with a return ratio of about
   -1430 (63 dB) and 180 degrees at DC. The operating point matched the transient one, and a plain L/C
   break at the follower's drain gave the same ratio as the Tian probe, so the probe was right. Opening a
   flipped follower leaves the core's own positive-feedback loop above unity gain, so the opened circuit
   has one unstable pole and the return ratio starts at -180 degrees. Its Nyquist curve encircles -1 once
   counterclockwise, which is the stable case, and a current step into the node settles in a transient.
   The bench now follows the phase continuously from its DC value and reads the margin at the crossover.

Amplifier phase margin of 61.6 degrees at slow_cold, -40 C
   With the real inverting-gate load on the feedback node, the margin fell to 61.6 degrees. A longer
   nulling resistor gave 65.4 degrees and a larger Miller capacitor 64.9 degrees. Eight load units and three
   common-source devices in the second stage give at least 67 degrees over every loop.

vref moved 6 to 9 mV on a 0.6 V step of vdda
   A 3.6 to 3.0 V step of vdda in 100 ns dipped the unit current by about 17 % on the edge, because every
   mirror copy and the cascode line hung on vdda and the nanoampere nodes could not follow a 6 V/us edge.
   The amplifier pair's bodies moved to its tail (7.1 to 5.6 mV at typ) and capacitors on the mirror gate,
   the unit-current node and the cascode line (4.6 mV) helped little, and a capacitor from the mirror gate
   to vdda did not help. An NMOS source follower for a local rail was rejected on device figures, because
   at slow_cold its body effect needs about 1.1 V of gate drive above a rail that vdda = 3.0 V must still
   feed. The core now runs from an RC-filtered local rail (rhigh from vdda into a MIM capacitor, with an
   NMOS diode that charges it on power-up), which left 2.5 to 3.7 mV. Doubling the capacitor left 2.97 mV.
   Runs of the pieces on a steady supply split the rest into about 2.9 mV coupled into vref by the ready
   block's input devices on the falling edge and about 2.5 mV from the core itself while its local rail
   sags by 0.27 V.

False operating points of the bias-current bench
   The operating point of the reference landed 11 to 13 mV off in vref at some temperatures, which read as
   a 6 to 8 % bias deviation. A transient started from such a point relaxes to the true value, so the
   bench takes each temperature's values at the end of a 100 us transient.

Output side, power-down
-----------------------

Hold alone left the power-down late
   With only the core-domain hold in the output stage, reset still asserted at vdda 2.39 V on a 10 us fall
   at typ, because the rhigh divider of the always-on detector lagged the rail by about 30 mV at its tap
   (about 100 mV of rail). Shorter divider units with speed-up MIM capacitors in the same 7:17 ratio
   removed the lag.

Rail detector too slow on a falling ramp
   The 0.125 uA detector needed about 0.3 us after the crossing. Its tail was raised to 2 uA with a wider
   pair, and the 10 us fall at typ then asserted at 2.508 V.

An RC copy of vref could not see a creeping reference
   A slow copy of vref through a 5 us RC with a 20 mV window released at typ with vref 14 mV off its final
   value, because the window was wide (the pair was in moderate inversion) and the copy followed vref. The
   copy is now a held sample of vref, taken again whenever vref leaves the window, with a 16u/1u pair.

Dip case never judged
   The power-down bench selects its event by a parameter, and the dip event arrived as 3 + 4e-16, so its
   checks never ran. The bench now compares the event number with a margin.

Matched speed-up capacitors still lagged a falling rail
   With the divider's capacitors matched to its resistor ratio, a 10 us fall lagged 39 mV at the tap and
   the detector took 93 ns more, so reset asserted 71 mV below the level (2.339 V at fast_hot). The
   capacitors are now tilted toward vdda (10 units on top, 17 below), so the tap leads a falling rail by
   about the detector's own delay. A slow ramp sees no lead.

Release level below 2.5 V at fast_hot
   The rebuilt reference gives vref = 0.708 V at fast_hot, and the divider's 24/7 put the always-on
   release level at 2.44 V there. The divider is now 43/12, which gives 2.567 V at fast_hot and 2.913 V
   at slow_cold in the ready bench.

Settle window missed a slow hump of vref
   With a window of about 12 mV and a 4.7 us timer, vref at fast_hot, 85 C rose 8 mV after the sample
   and came back without leaving the window, and the release came 14.4 mV off. A narrower window was
   rejected because a 20-seed run moved each edge by about 3.5 mV (one sigma), and an edge across zero
   holds reset for good. The timer went to about 12 us, before the whole check was removed (see "Settle check closed on itself").

Hold divider lagged a 1 us fall
   With 1 us edges on the dip, rst_n rose to the core rail for 0.12 us, because the rhigh divider that
   senses half of vdda in the output stage lagged the rail. Four MIM units across each half removed it.

1 ms fall stopped the power-down run
   At fast_hot, -40 C the 1 ms fall stopped with "timestep too small" when the always-on detector
   tripped, with a 200 ns step cap. It runs through with 100 ns.

First planted fault not caught
   A hold inverter moved onto vdda stopped the normal release rather than the hold, and a void measurement
   of the assert time hid it. A different slip was planted (the series PMOS gate grounded), and the
   informational measurements are listed as allowed to fail.

Settle check closed on itself
   The window check of vref in the ready block resampled its held copy whenever vref left the window
   and ``ok`` was low. Closing the sample switch moved the copy back inside the window, which ended the
   resample, so near the window edge the switch, the window pair and the flags formed a closed loop
   with the switch half on. The whole-circuit transients then stopped with "timestep too small" at
   typ, 23.2 us in, and at slow_cold, -40 C, 11.3 us in, and the rerun at tighter tolerances stopped
   too. Runs of the failing trip deck with the switches replaced by a 1 Mohm resistor, or with the
   ready block of the first circuit, ran through, and a series rppd resistor ahead of the switches only
   moved the stop to 31.3 us. The check also held the power-up release at slow_cold, 85 C until
   30.9 us after vdda reached 3.0 V, because vref still crept 10 mV between 20 and 40 us there. The
   check was removed and the fixed wait of about 5 us restored; a check with a timed, latched resample
   is the next step.

Trim search started before the reference had settled
   The search now fails when vref moves by more than 1 mV during it. Started at 20 us, the rebuilt
   reference moved 1.76 mV at typ, and started at 40 us it still moved 1.76 mV at ss, 27 C. The search
   now starts at 60 us.

Windowed ramps saved less than expected
   The cost of a whole-circuit run lies in events, not in simulated time. A power-up from 0 V takes
   1400 to 1600 time points, each trim decision about 430 and each trip crossing about 270, whatever
   the ramp rate, while quiet ramps cost 2 to 5 points a microsecond. Windowed ramps therefore cut the
   points of a trip run only from 9914 to 8197.

Power-up in every bench
   The trip, trim-search, step, power-down and test-mode static-trip runs now start from the whole
   circuit's operating point instead of powering up from 0 V, which the power-up and whole-circuit
   benches still do. With the rebuilt reference, the shunt and the extracted core the operating point
   converges after dynamic gmin stepping with the reference running, unlike the first attempts in "DC
   reading of the trips". Each run checks that vref is above 0.5 V at the start, so an operating point
   with the reference off fails the run. Side by side on an idle machine at typ, -40 C, a trip run went
   from 55 to 37 s and a trim search from 45 to 32 s; a step run went from about 40 to 10 s. The figures
   agree with the power-up runs within 0.2 mV for the falling trips and 0.1 ns for the response; the
   rising trip at -40 C came out 2 mV higher, because the reference had not quite settled 45 us after
   power-up. The first time step after the operating point stopped at the reference's local rail
   (``vloc``) in 2 of the 63 trip runs at typ with mismatch, and both passed the first rerun. At
   fast_hot, -40 C with mismatch samples, which CI does not run, one sample needed the third rerun.

Cost of a code change
   A run with every node saved shows where a code change spends its 300 time points: the tap selector's
   predecode and select lines glitch rail to rail for about 20 ns while the five level shifters flip at
   slightly different times. The glitches end before the comparator can respond and do not reach rst_n,
   so the cost is left in place. Relaxing reltol to 1e-3 in the search alone cut its time by 40 % but
   was not kept, because the search decides on differences below a millivolt; trtol=7, itl4 of 40 and
   100, and trapezoidal integration saved little or nothing.

250 ns steps on the 1 ms power-down fall, second try
   With the runs starting from the operating point, 250 ns steps on the 1 ms fall took 143 to 145 s at
   typ, slow_cold and fast_hot, 85 C, against 110 to 125 s with 100 ns, so the step cap is not what sets
   that run's cost, and fast_hot, -40 C stopped again at 297.9 us. The cap stays at 100 ns.

Transient stops at -40 C
   In a 20-sample trip run at typ, -40 C, five samples stopped with "timestep too small" at 79.6 to
   80.6 us (the rising trip) or near 8.4 us (the first release), each naming the always-on rail node
   vdda, and in the next CI run the slow_cold, -40 C trip deck stopped at 173.5 us (the code-31 window)
   and stopped again in its rerun at the kit's tighter tolerances. No time point was accepted between
   the last 500 ns step and the stop, so Newton's iteration failed outright at the event. Those six decks
   ran through by hand with the Sparse 1.3 solver in place of KLU, and gave the trips of the tighter
   reruns within 0.03 mV, so the runner's rerun was changed to Sparse. The CI run after the tap
   selector's change then stopped 17 transients, and Sparse got only 3 of the 12 that reached it
   through. Run by hand, the tighter tolerances got 8 of the 9 that Sparse had not through; the last
   one (sample 10 at -40 C, stopped at 177.3 us) ran through with KLU at ``pivrel=0.1`` and with
   ``trtol=0.5``, not with Sparse at the tighter tolerances. No one setting got through every stopped
   deck, and no circuit node was found at fault. The runner now reruns a stopped transient at the
   tighter tolerances, then with KLU at ``pivrel=0.1``, then with Sparse. The stops were later traced
   to long steps landing inside fast logic edges (see below). On the trip deck at typ, 27 C, Sparse ran 1.33 times and KLU at ``pivrel=0.1``
   2.2 times longer than KLU at its default.

Looser time-step control to cut the CI time
   The trip bench's deck at typ, 27 C, code 16 (60 s, 4517 time points, most of them in the 8 switching
   events and the power-up) was run by hand with ``trtol`` 2, 3 and 7, ``reltol`` 3e-4 and 1e-3, a looser
   ``chgtol`` and the trapezoidal method. ``trtol=7``, ``trtol=3`` and the looser ``chgtol`` stopped with
   "timestep too small"; ``trtol=2`` read the code-0 and code-31 falling trips 9.6 and 9.3 mV high, and
   the trapezoidal method found no trip in either window; ``reltol=3e-4`` moved the rising trip by
   2.2 mV and ``reltol=1e-3`` the code-16 trip by 6.8 mV. The same deck with the step capped at 50 ns in
   place of 500 ns agreed with the project's settings within 6 uV, so those stay, and the CI time is cut
   by searching each die's trim code once in each bench (see the README).

Longer steps in the power-down bench
   The power-down bench caps the step at 50 ns (10 us fall and dip) and 100 ns (1 ms fall). With 200 and
   500 ns, run over its 18 points, the figures that came out agreed with the shorter steps within 0.1 mV
   and 1 %, but five runs stopped with "timestep too small" at the always-on rail node, four of them
   within 1.5 us of the start of the fall as the rail detector tripped; with the Sparse solver four runs
   still stopped there. The bench keeps its 50 and 100 ns caps.

Transient stops traced to steps into logic edges
   In the first CI run with the drawn core, seven trip decks at typ, -40 C stopped, at 79.5 to 81.2 us
   (the rising trip), 8.5 us (the first release), 107 us and 176 us. Every node of the deck of sample 4
   was saved over 80.5 to 82.5 us with the step capped at 250 ns. The node ``drive`` of the output
   buffer fell at 40 V/ns at the rising trip, and the step there fell to 1.3 ps. With a 500 ns cap, the
   step from 81.24 us lands inside that edge and Newton's iteration fails for every shorter step as
   well. A larger ``itl4`` (40 and 100) changed nothing. With the step capped at 250 ns, six of the seven
   decks ran through with the same trips within 10 uV, and a deck that never stopped (typ, 27 C,
   sample 2) ran in the same time (62.6 s against 63.1 s) and gave its five trips within 2 uV. The trip,
   whole-circuit, step and trim bodies now cap the step at 250 ns. Sample 14 still stops at the first
   release with 250 ns (not with 200 ns), and sample 11 there with 200 ns (not with 250 ns), so no one
   cap removes every stop and the runner's reruns stay.

Power-up transient stopped as the logic woke up
   On the 1 ms ramp at slow_cold, -40 C the power-up transient stopped with "timestep too small" at
   238.4 us in every rerun of the runner, naming vloc. It still stopped there with the schematics of
   all four drawn cells, without vref's wiring capacitance, with plain resistors in the rail filter and
   without the charging diode, so neither the layout nor that node was the cause. A run with the step
   capped at 300 ns went through, and its saved nodes show the tap selector's predecoder switching at
   about 239.5 us, where vdda reaches 0.72 V and the high-voltage logic resolves. Its nodes there moved
   several hundred times faster than a microsecond earlier, and the step fell to 2 ns. A 1 us step, and
   a 500 ns one, lands inside that switching, where Newton's iteration fails and no shorter step
   recovers. The 1 ms ramp now steps at most 250 ns.

Two-level tap selector to cut the CI time
   The tap selector holds 374 of the macro's 580 transistors, most of them in the one-hot decode of the
   32 codes, and every whole-circuit simulation evaluates all of them at every step. A selector with a
   lower switch for each tap on the predecoded lines of bits 1:0 and an upper switch for each group of
   four on those of bits 4:2 needs 198. On the trip deck at typ, 27 C it ran 22 % faster (76 s against
   98 s, both on the loaded machine) and gave the same five trips within 0.06 mV, but in the tap-settling
   bench the tap settled in 15.9 ns at typ and 24.5 ns at slow_cold against 12.6 and 19.4 ns for the
   one-hot selector (wider upper switches gave 17.6 and 27.2 ns), because each group node hangs on a tap
   of the string. It was not adopted: it moves a figure that already misses its limit further off.
   The select lines are now made instead from a transmission gate on each predecoded line of bits 1:0,
   switched by the line of bits 4:2, with an NMOS holding the select low (278 transistors). The tap's
   path is unchanged, the tap settled in 12.63 and 19.36 ns as before, and the trip deck ran 17 % faster
   (65 s against 79 s side by side) with the same five trips within 1 uV.

One deck for three ready cases
   The ready bench simulated its three cases (100 us ramps without and with the bias, the 1 ms ramp)
   in one deck, and so each of its 23 runs, 20 of them mismatch samples that only need the 1 ms ramp,
   took the shortest step of any case at every time point. The 1 ms ramp now runs alone in
   ``benches/ready_slow.sp``: the bench's time fell from 13.2 to 2.8 core-minutes, with the same
   release levels at the three corners. The mismatch samples draw their devices anew in the smaller
   deck, so their levels differ (2.686 to 2.794 V against 2.700 to 2.789 V).

Longer steps in the power-down bench, second attempt
   With the step on the 1 ms fall capped at 250 ns in place of 100 ns, the six runs of that fall took
   about half the time, but the run at typ, -40 C stopped with "timestep too small" at 213 us, where
   the rail detector trips, and the power-down bench is a plain deck with no rerun. The cap stays at
   100 ns. A zero-amplitude pulse source that would hold the step short only around such events gave
   22250 time points on a 100 us test deck, because every breakpoint restarts the step small.

DC reading of the trips
   On the first circuit the whole-circuit operating point converged in about 2 s and agreed with the
   transient. With the rebuilt reference it failed in gmin stepping, source stepping and the transient
   fallback, with NaN on every node, and it still diverged when started from node voltages saved after
   a power-up. The trips are read on transients.

Warm start from the end of the search
   A bench started from every node voltage saved at the end of the trim search jumped vref to 1.86 V
   within 100 ns and held reset, because saved node voltages are not a consistent state. Every bench
   powers up from 0 V.

Tap string centred on the old vref
   The string was generated for vref = 0.800 V, and the rebuilt reference gives 0.760 V at typ and
   0.708 V at fast_hot, which left code 31 tripping only about 10 mV above 1.08 V at fast_hot. The
   string was generated again for 0.760 V.

Tap settling, third attempt
   A 65 kohm string with the comparator's input pair cut from 1u/0.5u to 0.6u/0.45u settled in 4.8 ns at
   typ and 8.2 ns at slow_cold in a block run, and wider tap switches made it worse (18.7 ns at 1 um).
   At slow_cold the rhigh sheet resistance raises the string's resistance at the tap, and the kickback
   adds to it. Meeting 5 ns there needs a string near 40 kohm (about 30 uA) or a tap buffer, and the
   smaller pair raises the comparator's offset 2 to 2.7 times, which the mismatch rows could not be run
   against in time, so no cell was changed.

Layout
------

Resistors lost when the marker layer went into the top cell
   Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD. With EXTBlock added over the
   bodies in the top cell, Magic read the GDS back and extracted no resistor at all. The layer script
   now adds the layers inside each resistor's own cell, which Magic names after the device, and it
   fails on a body that it leaves unmarked.

Follower drains side by side in the reference
   In the first layout of vref the two follower drain lines (e3 and e5) ran next to each other and
   coupled by 41 fF in the extraction. They now have a diode or vref line between them, and that
   coupling is no longer among the largest of the cell.

Full-width buses in the bias array
   With every drain bus running the whole length of the mirror array, the comparator's second-stage
   current line (i2) carried about 48 fF. Each bus now spans only its own drains, and i2 runs thin and
   apart from the others, which leaves 19.8 fF.

Metal2 of narrow devices below the area rule
   The kit's generators give 0.5 um wide devices, the start-up bleed gate and the rhigh end pads less
   Metal2 than M2.d allows. The layout script adds Metal2 there, and the MIM capacitors of 37 and 58 um
   need the generator's size limit raised from 30 to 75 um.

Power-down hold missed with the extracted core
   With the drawn core in the macro, ``powerdown_held`` read 1.03 at fast_hot, 85 C on the 10 us fall.
   The hold itself works: reset asserts 58 ns after vdda passes 2.5 V, at 2.479 V, against 2.529 V on the
   schematic. A run of that point by hand shows vref sagging from 0.709 to 0.688 V while vdda falls at
   360 mV/us, so the always-on detector, which trips at vref x 43/12, trips about 60 mV low. It is the
   same coupling from the always-on rail into vref that ``burst_vref`` reads (15.7 mV with the extracted
   core). The shielded mirror gate below removed it: every power-down point then held reset, at most
   0.0064 of the core rail.

Mirror gate coupled to the loop nodes
   The first layout of vref ran the mirror gate pg on Metal3 along the unit NMOS array between d and e5,
   beside a in the PMOS row and beside ibamp in the bias row, and the extraction gave pg 185 fF of
   wiring, 64 fF of it to loop nodes. The start-up bench at slow_cold, -40 C and the burst bench at
   fast_hot, 85 C were run on the extracted netlist with groups of capacitances taken out. With every
   capacitance of pg except the one to vloc removed, start-up took 13.7 us against 24.1 us and the burst
   move was 3.7 mV against 15.7 mV, close to the runs with no wiring at all (13.0 us and 3.8 mV). When
   vloc moves, pg has to follow it, and the charge of every capacitance from pg to a node other than
   vloc flows through the diode xpm1, which moves every mirror copy at once. pg now rises from the
   cascode's drain on its own Metal4 column, runs at the top of the PMOS row with a vloc line between
   it and the loop nodes, and is kept from ibamp by another vloc line. Its wiring to loop nodes fell to
   about 15 fF, start-up to 18.2 us and the burst move to 7.4 mV at the same corners. The shield itself
   couples its neighbour to vloc, so that neighbour was chosen by adding 20 fF from each node to vloc
   in the netlist: the burst move rose 3.0 mV for c, 1.7 mV for a and 0.8 mV for n1 and vref, and by
   less than 0.1 mV (or fell) for b, d, e3, e5, vc and ibamp. The line below the shield is e5.
   Moving pg's remaining 22 fF to vss onto vloc in the netlist took the burst move to 3.9 mV and
   start-up to 15.9 us. Extractions of the cell with pg cut into labelled pieces put 2.5 fF of it in
   the start-up pulse's column, 2.7 fF in the spine column, 2.6 fF in the cascode's column and 8.9 fF
   in the PMOS row, 5.7 fF of that from the bottom plates (vss) of the two large MIM capacitors above
   the gate heads. A Metal4 roof at vloc over the pg line alone took off 1 fF. A roof over the shield,
   the pg line, the gate straps and the gate heads of both PMOS rows took off 3.5 fF and is kept: pg's
   wiring to vss is 19.0 fF, start-up 17.8 us and the burst move 6.8 mV.

Sequencer flow
--------------

Synthesis hung in the CI runs
   In the first CI run with the ``seqflow`` bench, Yosys stopped in the stock flow's ABC step right after
   writing the gate netlist for ABC and stayed there until the bench's 10-minute time-out, late in the run
   while the whole-circuit benches still held the other cores. Yosys waited on the pipe from its ABC
   process (``yosys-abc -s``), which waited on the pipe from Yosys. With five minutes for synthesis and a
   second try, the next CI run hung the same way twice. The same script ran through in 2 min 39 s by hand
   with the bench's environment and an empty home folder, in about 3 min next to eight busy loops, under
   ``signoff sim`` next to 21 trip runs, and under ``signoff run`` of a configuration that held only this
   bench, so the cause was not found. The bench is left out of ``signoff/dibor.toml`` and its rows stay
   open with the figures of the hand runs.

ABC hang avoided
   The trigger was still not found. The hang did not come back in 24 synthesis runs next to four busy
   loops, with standard input closed, under an outer make with and without jobs, or with Yosys's reads
   from ABC delayed. Yosys now reaches ABC through a wrapper script, so it runs one ABC process per call on
   a script file instead of the interactive ``yosys-abc -s``, and no ABC call can wait on Yosys. The
   netlist and every figure are unchanged. Each flow stage runs in its own process group, which is killed
   whole at its limit, and that fails the bench. The flow then passed under ``signoff run`` next to other
   simulations and four busy loops, and the bench is back in ``signoff/dibor.toml``.

Always-on monitor blocks
------------------------

Code bits read wrong at code 16
   The trim pins were driven by B sources with a parameter expression inside the source, and at code
   16 trim0 stood at 3.2 V, so the search judged code 16 too high. The bits now come from voltage
   sources that the control block sets, and the B sources only scale them by vddc.

Runs of 56 to 75 s
   alterparam and reset between runs load the kit's libraries again each time. The testbenches now
   set their sources with alter.

Return to the run's temperature at -273 C
   ``@r[temp]`` of a resistor reads 0 before the first analysis, so the trim search returned to 0 K
   and the next operating point failed with NaN. The run's temperature is now read from ``$temp``.

Figures lost between analyses
   Vectors of one analysis are not seen from the next. Figures that later lines use are declared
   before the first analysis, so they live in the const plot.

Trim search in one transient took twice as long
   A transient stopping at each trial took 24 s against 10 to 15 s for five operating points. The
   operating points are kept.

Added current of 14.6 uA
   Ten tail and five second-stage units, as in the core comparator, brought the monitor to 14.6 uA.
   Four and two units bring it to 8.8 uA, and the step response stays at 145 ns.

Timestep too small at slow_cold, -40 C
   ``aon_trip`` stopped at 20.8 us in the rising window with a 400 ns step cap, and two of twenty
   typical samples stopped there too. With a 200 ns cap the slow_cold run and both samples ran.

Fuse read path block
--------------------

signoff refused the block
   ``fuse`` uses ``lshift_zero``, and a cell's schematic must hold every subcircuit that it uses.
   ``lshift_zero`` is now its own cell in ``blocks/fuse.toml``, with ``cells/lshift.sp`` as its
   schematic.

One testbench run took 9 min 47 s
   Four read paths, about 1600 MOS, ran in one deck over 17.5 us. The testbench now runs one die a run,
   selected by the parameter ``core``, the select uses transmission gates in place of NANDs, and the
   block's own configuration uses reltol 1e-3. A run still takes 27 to 41 s, which is open.

Nested conditionals in ``.param``
   ngspice rejects a nested ``?:`` in a parameter. The run's code is now the parameter itself, and the
   always-on code its complement.

Read current up to 121 uA over 50 ns at typ
   Each read step draws a few hundred microamperes for about 10 ns. Threshold devices of 8 um in the
   delay stages had little effect. The budget is held as the mean over the read, the 50 ns figure is
   reported, and the edge current is not yet traced.

Wrong codes and clears at -40 C
   The read steps are 150 ns at -40 C because of rhigh's temperature coefficient, so the read ran into
   the testbench's ``fuse_en`` toggle at 3.0 us. The toggles now come at 3.6 us.

Branches on for 2.09 us at slow_cold, -40 C
   rhigh's temperature coefficient lengthens every step. Capacitors of 14 um square, together with a
   longer upper divider (175 um units) and tail resistor (360 um) to cut the fast_hot read current,
   gave 1.68 us there but two wrong bits at fast_hot (code 10 at -40 C and sample 1 of codes 0 and 10),
   where the steps became too short for the slower comparator, and the read current barely fell. With
   the divider and tail as before and 15 um capacitors, the branches are on for at most 1.88 us and
   every code reads correctly.

Mean read current 99 to 119 uA at fast_hot
   The 3.6 V supply and the bcs rppd raise the branch and tail currents. Longer upper divider units and
   a longer tail resistor are the likely fix, not yet tried.

Timestep too small at fast_hot, -40 C, code 31
   The run stopped at the sharp ``fuse_en`` edge of the testbench. It has not been rerun.
