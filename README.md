# DIBOR

DIBOR is a brown-out and power-on reset macro for the 1.2 V core rail of a low-power radio in IHP SG13G2.
It runs from the 3.0 to 3.6 V always-on rail on sg13_hv MOS and asserts `rst_n` when the core rail falls
below a trimmed 1.08 V, within 100 ns of the droop, and holds reset through power-up. The trip threshold
comes from a temperature- and process-compensated reference after Ueno et al., "A 46-ppm/°C Temperature
and Process Compensated Current Reference with On-Chip Threshold Voltage Monitoring Circuit": a
subthreshold threshold-voltage monitor sets vref, a Miller op-amp with an rppd R1/R2 divider lifts it to the
zero-temperature-coefficient gate voltage of an output transistor, and that transistor's current biases the
comparator.

```
 vdda (3.0-3.6 V)                                               vddc (1.2 V core rail)
   |                                                              |
 [vref] --vref--+--> [amp] x(1+R1/R2) --vzt--> [iout] --iref--> [bias] --itail, i2--> [comp]
   |            |                                                 |        --iok----> [ready]
   |            |                                              [string] rhigh, 35 taps
   |            |                                                 |
   |            +------------------------- inn [comp] inp <-- [tapsel] T(k), T(k+3) by low
   |                                              | low
 trim[4:0], tm --> [lshift] --code, tm_h--> [tapsel]  +--> [ready] --rst_req--> [outbuf] --> rst_n
```

## Results

The tables are the specification tables of the CI run of 26 December 2026 on a clean clone of commit
3baa230 (`make test`, which runs `signoff run` on `signoff/dibor.toml` and then on
`signoff/dibor_core.toml`), whose macro circuits, layouts, benches and configuration are unchanged since. The drawn
core (vref, amp, iout and bias) is simulated from its extraction in every bench, and the other blocks from
their schematics with estimated wire loads, so signoff calls every figure of the macro "on the schematic";
the model's row compares the model with those transistors, and the sequencer's rows come from Icarus and the
stock flow. The Where column names the corner and point of the worst
figure. A row that was not measured at every point has an empty figure; `signoff/pending` gives its reason
and the figures of the points that ran. Every row that is not met stands there too. The macro's
configuration ended at SIGNOFF OPEN and the drawn core's at SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit: power-up hold, release, droop assert, recovery release; wrong reset states counted | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| whole circuit as above, at every corner and both temperature ends | at most 0 | 0 |  | typ temp=-40 | 0 | 0 | met on the schematic |
| falling trip of the core rail with the trimmed code | at least 1.05, at most 1.11 | 1.0652 | V | fast_hot temp=85 | 1.0652 | 1.0799 | met on the schematic |
| falling trip with the trimmed code, mismatch samples | at least 1.05, at most 1.11 | 1.063 | V | typ temp=85 sample 16 | 1.063 | 1.0837 | met on the schematic |
| falling trip at the mid code (16) less 1.08 V, before trim; reported, gates nothing | no limit | -3.829 | mV | typ temp=-40 | -73.414 | 59.134 | measured on the schematic (stretch) |
| the lesser of 1.08 V less the code-0 falling trip and the code-31 falling trip less 1.08 V, at the run's temperature and supply | at least 0 | 69.934 | mV | fast_hot temp=85 | 69.934 | 148.67 | met on the schematic |
| trim range margin, mismatch samples | at least 0 | 113.89 | mV | typ temp=85 sample 14 | 113.89 | 160.46 | met on the schematic |
| rising less falling trip of the core rail, trimmed code, normal mode | at least 20, at most 40 | 32.479 | mV | slow_cold temp=27 | 29.69 | 32.479 | met on the schematic |
| hysteresis, mismatch samples | at least 20, at most 40 | 33.794 | mV | typ temp=27 sample 13 | 30.022 | 33.794 | met on the schematic |
| from the start of a 1.20 to 1.00 V core-rail step with a 10 ns edge to reset asserted | at most 100 | 29.682 | ns | slow_cold temp=85 | 22.66 | 29.682 | met on the schematic |
| stretch: the same response within 50 ns | at most 50 | 29.682 | ns | slow_cold temp=85 | 22.66 | 29.682 | met on the schematic (stretch) |
| highest reset-output level over the core rail before the final release, while the core rail is above 0.4 V | at most 0.3 | 0.035164 |  | fast_hot temp=-40 tramp=0.001 | 3.5741e-06 | 0.035164 | met on the schematic |
| final release less the time the always-on rail reaches 3.0 V | at most 20 | 5.6099 | us | slow_cold temp=85 tramp=1e-05 | -124.54 | 5.6099 | met on the schematic |
| largest deviation of the comparator bias current from its 27 C value over -40 to 85 C | at most 5 | 4.5138 | % | slow_cold vdd=3.6 | 3.847 | 4.5138 | met on the schematic |
| both rails together, idle, core rail at 1.2 V, taken from a transient | at most 60 | 37.133 | uA | typ | 37.133 | 37.133 | met on the schematic |
| code shifted out by the sequencer in d_cosim against the static trip code, core rail forced to 1.085 V | at most 1 | 1 | steps | fast_hot | 0 | 1 | met on the schematic |
| least phase margin over every feedback loop of the design | at least 60 | 67.33 | deg | slow_cold temp=-40 | 67.33 | 68.239 | met on the schematic |
| from a 1 us always-on edge, all nodes at 0 V, to the comparator bias current within 5% of its final value | at most 20 | 17.834 | us | slow_cold temp=-40 | 13.745 | 17.834 | met on the schematic |
| real-number model's falling trip against the transistors', same corner, parameters from block runs | at most 5 | 0.589 | mV | fast_hot | 0.455 | 0.589 | met on the schematic |
| self-checking bench of the sequencer around the model | at most 0 | 0 |  | typ | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | typ | 0 | 0 | met |
| violations after detailed routing in the kit's stock flow | at most 0 | 0 |  | typ | 0 | 0 | met |
| worst setup slack at the slow corner, 5% derate | at least 0 | 4.952 | ns | typ | 4.952 | 4.952 | met |
| worst hold slack at the slow corner, 5% derate | at least 0 | 0.296 | ns | typ | 0.296 | 0.296 | met |
| worst setup slack at the fast corner, 5% derate | at least 0 | 5.55 | ns | typ | 5.55 | 5.55 | met |
| worst hold slack at the fast corner, 5% derate | at least 0 | 0.125 | ns | typ | 0.125 | 0.125 | met |
| always-on rail at the first release of reset during the 10 us and 1 ms ramps | at least 2.5 | 2.5515 | V | fast_hot temp=85 tramp=0.001 | 2.5515 | 3.5998 | met on the schematic |
| always-on rail at the first release of reset during the 1 ms ramp; on the 10 us ramp the release comes after the ramp ends, so only this ramp is bounded from above | at least 2.5, at most 2.95 | 2.5515 | V | fast_hot temp=85 tramp=0.001 | 2.5515 | 2.8896 | met on the schematic |
| rst_req edge to rst_n at half of a 0.6 V core rail, one sg13g2_buf_4 input and 100 fF | at most 10 | 0.37704 | ns | slow_cold | 0.34867 | 0.37704 | met on the schematic |
| wrong shifter outputs after codes 0, 21, 10 and 31 with the core rail at 0.8 V and 1.2 V | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| shifter outputs not at code 31 and tm_h = 0 while the core rail ramps from 0 to 0.6 V | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| rst_req released while the bias is absent or the always-on rail is below 2.5 V | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| always-on rail level at which rst_req falls during a 1 ms ramp to 3.3 V | at least 2.5, at most 2.95 | 2.5502 | V | fast_hot | 2.5502 | 2.8912 | met on the schematic |
| always-on rail level at which rst_req falls during a 1 ms ramp to 3.3 V, real reference and bias, mismatch samples | at least 2.5, at most 2.95 | 2.7942 | V | typ sample 3 | 2.6857 | 2.7942 | met on the schematic |
| comparator delay, vtap stepping 30 mV below vref from 100 mV above, PMOS mirror bias | at most 45 | 12.865 | ns | slow_cold temp=85 | 9.3514 | 12.865 | met on the schematic |
| comparator delay, vtap stepping 30 mV above vref from 100 mV below | at most 45 | 17.751 | ns | slow_cold temp=85 | 15.528 | 17.751 | met on the schematic |
| vtap within 1 mV of its final value after a 1.20 to 1.00 V core-rail step with a 10 ns edge, code 16 | at most 5 | 19.366 | ns | slow_cold | 8.156 | 19.366 | missed on the schematic |
| largest move of vref while the always-on rail steps from 3.6 to 3.0 V in 100 ns and back after 2 us, core rail at 1.12 V | at most 2 | 6.7838 | mV | fast_hot temp=85 | 3.5062 | 6.7838 | missed on the schematic |
| highest reset-output level over the core rail while the core rail is above 0.4 V and the always-on rail below 2.5 V, 10 us fall to 0 V and a 2 us dip to 0 V | at most 0.3 | 0.006432 |  | slow_cold event=3 temp=-40 | 5.8526e-06 | 0.006432 | met on the schematic |
| the same during a 1 ms fall of the always-on rail to 0 V | at most 0.3 | 7.2161e-06 |  | fast_hot event=2 temp=85 | 1.4426e-07 | 7.2161e-06 | met on the schematic |
| vref at the first release after a 2 us dip of the always-on rail less its final value, referred to the core rail | at most 5 | 65.053 | mV | fast_hot event=3 temp=-40 | 23.763 | 65.053 | missed on the schematic |
| largest rise of the model's falling trip from one code to the next at the run's corner; the trim leaves a part up to one step below 1.085 V, so a step above 24 mV takes it below 1.05 V once the 10.8 mV drift budget of the trimmed trip (vref, offset and supply, 3.6 mV each on the rail) is spent | at most 24 | 10.483 | mV | slow_cold | 9.614 | 10.483 | met on the schematic |
| least rise of the model's falling trip from one code to the next at the run's corner; a fall would break the successive-approximation trim, which keeps a trial bit only while the trip rises with the code | at least 0 | 9.4414 | mV | fast_hot | 9.4414 | 10.341 | met on the schematic |

The drawn core alone, extracted (`signoff/dibor_core.toml`, DRC and LVS clean for the four cells, the
layout fault caught by LVS):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| drawn core, extracted: largest deviation of the comparator bias current from its 27 C value over -40 to 85 C | at most 5 | 4.4993 | % | slow_cold vdd=3.6 | 3.8355 | 4.4993 | met |
| parts of N+ areas outside a well farther than 20 um from a substrate tie (LU.b), own measurement | at most 0 | 0 |  | typ | 0 | 0 | met |
| 20 um less the largest distance from an N+ area outside a well to a substrate tie | at least 0 | 11.369 | um | typ | 11.369 | 11.369 | met |
| spaces beside wide lines on Metal1 to Metal5 and TopMetal2 below the kit's wide-line limits, own measurement | at most 0 | 0 |  | typ | 0 | 0 | met |
| least space beside a wide line less its limit, within 2 um | at least 0 | 0.21 | um | typ | 0.21 | 0.21 | met |

The CI run took 20 min 23 s of wall time on 8 cores, within the 25-minute limit, and its simulations,
the planted faults' reruns included, ran for 132.2 core-minutes, within the 150-minute limit but above the
60 aimed at (`make simtime`, which sums the bench runner's and the model bench's ngspice times and the
decks' file times; time that a run spends waiting for its die's trim code is not counted). The sequencer's
place and route is not a simulation and is not in the sum: it took 76 s on two cores in that run. Four
transients stopped with "timestep too small" and went through in the runner's first rerun. The sum varies
by about a tenth from run to run with the load of the machine: a clean-clone run of 949359a, with the same
macro, gave the same tables in 20 min 13 s and 130.6 core-minutes, and one of 19151e4, before the
sequencer's select input, took 21 min 57 s and 141.1 core-minutes. Most of the cut from the 160 to 176
core-minutes of the earlier runs came from starting the trip, trim-search, step, power-down and static-trip
runs from the operating point (see the design failures). The always-on monitor and the fuse read path are
built as blocks outside the macro and are not in CI.

| Bench | Runs | Core-minutes |
|---|---|---|
| trip | 69 | 71.5 |
| whole | 10 | 13.7 |
| powerdown | 18 | 11.3 |
| powerup | 12 | 9.0 |
| testmode | 3 | 6.3 |
| model | 3 | 3.9 |
| series_gate_grounded fault, powerdown | 12 | 3.6 |
| step | 9 | 3.2 |
| ready_slow | 23 | 2.0 |
| startup, loops, burst, modelcodes, ready, tapsettle, iq, ibias, compdelay, lshift, outdelay | 55 | 6.1 |
| string_piece_length fault, modelcodes | 3 | 0.9 |
| seqtb and the trial_bit_sense fault (Icarus, about two seconds each) | 2 | 0.0 |
| ibias of the drawn core | 9 | 0.6 |
| rules of the drawn core | 3 | 0.0 |
| all | 231 | 132.2 |

## Set-up and use

On a fresh machine with the kit under `$PDK_ROOT`, ngspice with XSPICE and Icarus co-simulation, and the
`signoff` command, two commands do all the set-up and work. Each installs what it needs first.

| Command | What it does |
|---|---|
| `make whole` | Builds the sequencer, draws the core and runs the whole-circuit bench at the typical corner, 27 °C, then prints the reset timeline |
| `make test` | Draws the core, runs the known-answer tests of the trim search, the rule script and the model, then `signoff run` on each configuration in `signoff/`, as CI does |

CI runs `.ci/run`, which calls `make test` and prints the open items of `signoff/pending`.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| `vdda` | supply | always-on, 3.0-3.6 V | supply of every block except the string and the output pull-up |
| `vddc` | supply, sensed | core, 1.2 V | monitored rail, drives the tap string and the `rst_n` high level |
| `vss` | ground | | common ground |
| `trim[4:0]` | input | core | tap code; code 16 trips at 1.08 V at typical, 10 mV a step |
| `tm` | input | core | test mode, selects the falling-trip tap and turns hysteresis off |
| `rst_n` | output | core | reset, asserted low; drives one sg13g2_buf_4 input and 100 fF |

## How it is checked

`signoff` is the project's sign-off command and is required. It runs each bench of `signoff/dibor.toml` at
the typical, slow_cold and fast_hot corners of the locked limits file, with fixed-seed mismatch where a
row asks for it, and holds each figure to the specification's limit. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing row stands in `signoff/pending` with its reason.

Benches that need a trimmed code run through `benches/trimmed.tcl`. It first starts the macro from its
operating point at the production trim condition (27 °C, always-on rail 3.3 V, core rail forced to
1.085 V, test mode) and, from 2 us on, searches the code by successive approximation from the top bit, with the tester's side of the
search in Icarus under `d_cosim` (`benches/trim_search.sv`): a trial bit stays set only if reset stays
released, so the search keeps the highest code whose falling trip is at or below the forced rail. The search
fails if vref moves by more than 1 mV while it runs. The search runs at 27 °C on rails of its own, so its
code depends only on the die: the corner's models, the mismatch seed and the circuit. The first run of a die
in a bench searches it and leaves it in `trimcodes/` beside that bench's run folders, under a hash of the
header without its title, temperature and parameter lines, the netlist and the search's files; every other
run of the die in the same bench, at another temperature or parameter, reads that code and says in its log
where it was searched, as a trimmed part carries one code. Benches share no codes. The runner then runs the bench at its own corner with that
code. `make test` first runs a known-answer test of the search (`benches/trim_search_tb.sv`, every trip
code from none to 31).

The trip, step and power-down benches and the test-mode bench's static trips also start from the
operating point, with a check that the reference is running, because a power-up from 0 V costs more than
a third of such a run; the power-up, start-up and whole-circuit benches power the macro up from 0 V. The
trip bench reads each trip where `rst_n` crosses half the core rail on a ramp through a window about the
expected trip, 5 mV/us for the trimmed code's falling and rising trips and 20 mV/us for codes 16, 0 and 31;
a crossing outside its window fails the run. The test-mode bench runs the sequencer from 0 V and compares
its code with the static trip code, the highest code whose falling trip, read in test mode, lies at or below
1.085 V. The power-down bench (`benches/powerdown.sp`) drops the always-on rail in 10 us and in 1 ms, and
dips it to 0 V for 2 us, while the core rail is held. The burst bench steps the always-on rail from 3.6 to
3.0 V in 100 ns under the reference with its real loads.

Every bench of the whole circuit is a transient from all nodes at 0 V, because operating points of the
whole circuit do not converge reliably. Every simulation runs with `reltol=1e-4`, Gear integration,
`trtol=1`, a 1 TOhm shunt from every node (`rshunt=1e12`), Newton tolerances of 10 uV and 10 pA
(`vntol=1e-5 abstol=1e-11`) and the KLU solver, set once in `signoff/dibor.toml`; the design failures list
the transient stops that led to each of these. A trimmed bench whose transient still stops with "timestep
too small" is run again at the kit's default, tighter Newton tolerances, then with KLU's pivot threshold
raised to 0.1, then with the Sparse 1.3 solver, and its log says so; a fourth stop fails the bench. The
stops come where a long step lands inside a fast logic edge, the output buffer at a trip or the tap
selector's logic waking up on the always-on ramp, mostly at -40 °C. The whole-circuit bodies therefore cap
the step at 250 ns, and the 1 ms power-up ramp at 250 ns as well, which leaves a few stops for the reruns;
the design failures give the runs.

The ready block is judged by two decks. `benches/ready.sp` ramps the always-on rail to 3.6 V in 100 us
with the bias mirrors cut and with them in place, and `benches/ready_slow.sp` ramps it to 3.3 V in 1 ms
and reads the release level, at the corners and on 20 mismatch samples. In one deck the three cases shared
every time step, and each sample took about six times longer.

The test-mode sequencer (`rtl/dibor_seq.sv`) is placed and routed by the stock OpenROAD-flow-scripts flow
for ihp-sg13g2 at `$FLOW_HOME`, whose Yosys reads the SystemVerilog directly. `scripts/seqflow.sh` runs the
flow on two cores with the configuration and constraints in `flow/seq/`: a 10 ns clock, inputs and outputs
delayed by 2 ns, and an 80 x 80 um core. Every output goes to `orfs/` under `$SIGNOFF_DIR`, or under
`build/seqflow/` when you run the script by hand. The script then reads the routed design and its extracted
parasitics into OpenROAD once for each corner, with only that corner's Liberty (slow at 1.08 V and 125 °C,
fast at 1.32 V and -40 °C) and a 5% derate (`set_timing_derate -early 0.95 -late 1.05`), and prints the
violations left by detailed routing and the worst setup and hold slacks as the `seqflow` bench. A failed
stage or a missing figure makes it exit non-zero. LVS of the sequencer is left out, because the flow's
`make lvs` fails as installed: for this platform it compares nothing and writes only "LVS not supported on
this platform".

Yosys reaches ABC through `flow/seq/yosys.sh` and `flow/seq/abc.sh`, so it runs one ABC process per call
on a script file instead of its interactive `yosys-abc -s`. In two clean-clone CI runs the interactive
process hung, with Yosys and ABC each waiting on the other's pipe. Each flow stage runs in a process group
of its own, which is killed whole at the stage's limit and fails the bench. The figures below come from
`bash scripts/seqflow.sh` on the sequencer with its select input for the always-on code (the flow took
82 s on a lightly loaded machine); before that input, the same script gave the same route and slacks
within 0.16 ns, alone and under a `signoff run` next to other simulations and four busy loops. The sequencer's self-checking bench, its reset test and its
planted fault are described in `doc/sequencer.rst`.

| Figure | Limit | Value | Unit |
|---|---|---|---|
| `route_violations` | at most 0 | 0 | |
| `setup_slack_slow_ns` | at least 0 | 4.952 | ns |
| `hold_slack_slow_ns` | at least 0 | 0.296 | ns |
| `setup_slack_fast_ns` | at least 0 | 5.550 | ns |
| `hold_slack_fast_ns` | at least 0 | 0.125 | ns |

## Model

`model/dibor.sv` is a timed real-number SystemVerilog model of the macro with its ports, the rails as
`real`. Its falling trip is vref plus the comparator's offset over the tap ratio of the selected code,
hysteresis moves only the rising trip and is off in test mode, and reset follows the comparator, request
gate and output-stage delays and the ready block's levels and delay. Every parameter comes from a
parameter file. The `model` bench simulates the blocks at the run's corner through the run's netlist,
writes that file, trims the model in Icarus with the benches' own search, trims the transistors the same
way, and prints the difference of the two falling trips at 5 mV/us as `trip_error_mv`. The `modelcodes`
bench makes the same block runs without the trims and prints the least and largest step of the model's
falling trip from one code to the next, which two own rows bound; the planted fault `string_piece_length`
lengthens one piece of the string tenfold and is caught there. `doc/model.rst` is the model's user guide,
with the long records made on it.

The sequencer's self-checking bench `seqtb` runs `rtl/dibor_seq.sv` around the model in Icarus: 23 searches
of the core code over seeded offsets of the model's comparator and forced rails, 10 searches of the always-on
code through the sequencer's select input against a trip table of the bench's own (the model does not hold
the always-on monitor yet), both fuse codes on the trim pins outside test mode, and every output compared with a reference on every tester cycle, from an unknown power-on state
through reset. The planted fault `trial_bit_sense` swaps the sense of the trip in the sequencer's decision
and is caught by that bench. `doc/sequencer.rst` gives its cases and figures.

## Always-on monitor and fuse read path

The second instance, which watches the always-on rail itself, is built as blocks but not yet wired
into the macro. `cells/aon.sp` holds a second rhigh string on vdda (`cells/string_aon.sp`), a tap
selector with a two-step hysteresis tap (`cells/tapsel_aon.sp`), a copy of the comparator biased by its
own mirror units on the bias block's gate line (`cells/bias_aon.sp`), a level shifter for the code pins
trim_aon[4:0] and an output stage for `aon_ok`. `doc/aon.rst` gives its design and the block benches'
figures, and `signoff/pending` says what is still open. The fuse read path (`cells/fuse.sp`), which
senses ten external fuses against rppd references and latches both codes in the always-on domain, is
also built as a block outside the macro, with its guide in `doc/fuse.rst`.

## Datasheet

`doc/datasheet.rst` is the user guide for the chip team. `make datasheet` regenerates its table of every row
(`doc/datasheet_table.rst`) and its curves (`doc/datasheet/`) from a finished run, by default
`build/signoff/dibor` and `build/signoff/dibor_core`; it installs matplotlib into a virtual environment
under `build/` first.

## Runs outside CI

Longer runs and the time sum are make targets outside CI; the runs' results are in `doc/`:

| Target | What it runs | Record |
|---|---|---|
| `make mismatch` | 200 fixed-seed samples of the reference block bench at -40, 27 and 85 °C, turned into trimmed-trip drift, then the trimmed trip bench on the five worst samples | `doc/mismatch.rst` |
| `make crossings` | every block's shortest bench at the crossings of process, supply, passives and temperature | `doc/crossings.rst` |
| `make model-ramp` | the model through a 100 ms always-on ramp with the core rail up, every wrong reset state counted | `doc/model.rst` |
| `make model-burst` | the model through a thousand core-rail droops of seeded random depth and width, for seeds 1 to 3, every missed or false reset counted | `doc/model.rst` |
| `make aon` | the always-on monitor's block benches (trim, codes, step response and current) at the corners and on 20 samples at typical, through `aon/aon.toml` | `doc/aon.rst` |
| `make fuse` | the fuse read path's block bench (codes 0, 21, 10 and 31 on both groups, read time and current) at the corners, -40 and 85 °C, and on three samples, through `blocks/fuse.toml` | `doc/fuse.rst` |
| `make seqflow` | the sequencer's place and route in the stock flow, with its slacks at the slow and fast corners | this README |
| `make datasheet` | the datasheet's table and curves from a finished run | `doc/datasheet.rst` |
| `make simtime` | sums the simulation time of the last `make test` by bench and fault, from the runner's logs and the decks' file times | this README |

## Drawn core

The reference, the amplifier, the output transistor and the bias mirrors are drawn by one Magic Tcl script,
`layout/core.tcl`, which places the kit's own device generators and wires them with explicit paths and vias.
The drawing helpers are defined once at its top, and the four cells follow one after the other. `make layout`
runs it once in batch and writes `build/gds/CELL.gds` for each cell, and `layout/resistor_layers.py` then adds
the EXTBlock and nSD layers that Magic leaves out of rppd and rhigh on this kit. GDS is never committed, and
`make layout-png` draws the picture below from it.

| Cell | Size (um) | Area (um²) | Arrangement |
|---|---|---|---|
| `vref` | 205.2 x 61.7 | 12650 | NMOS and PMOS unit-current copies in interdigitated arrays with dummies, the follower pairs side by side, the start-up pulse inside a substrate guard ring, the MIM capacitors over the core |
| `amp` | 155.1 x 100.6 | 15604 | R1/R2 rppd units in common centroid with a dummy at each end, input pair and mirror loads split in halves (ABBA), the mirror copies in one array with dummies |
| `iout` | 16.5 x 13.4 | 220 | one NMOS in a substrate tie ring and an n-tap guard ring |
| `bias` | 250.0 x 24.9 | 6218 | the 22 PMOS units and two dummies in one row, diode, tail, second-stage and ready copies interleaved about the centre |

`signoff/dibor_core.toml` checks the four cells: DRC with the kit's KLayout deck, LVS through Magic and
Netgen, the extraction, `core_bias_tc` on the extracted netlist at the three corners and three supplies,
and the rows of the rule script `scripts/rules.py`. That script measures on each GDS the distance from
every N+ area outside a well to a substrate tie (LU.b) and the space beside wide lines on Metal1 to
Metal5 and TopMetal2, and it reads the run's netlist and refuses a GDS whose cell the netlist does not
hold. `make rule-tests` runs its known-answer cases on small generated layouts. The planted fault
`r2_link_missing` leaves a link of the R2 string out of the amplifier in `layout/core.tcl`, and LVS catches it.

In `signoff/dibor.toml` the four cells carry their layout, so every bench of the macro simulates the drawn
core from its extraction (capacitance only) and the other blocks from their schematics with their
estimated wire loads. The reference's mirror gate pg runs on its own Metal4 column from the cascode's drain
and above the PMOS row with a vloc shield line beside it, because every capacitance from pg to a node other
than its source rail vloc moves the mirror copies when vloc moves (start-up and the always-on rail steps). signoff writes "on the schematic" in a row's status whenever a block of its bench is
not drawn, which is every whole-circuit row.

![The four drawn cells](doc/layout.png)

## Tools

| Tool | Use |
|---|---|
| signoff | sign-off runs and their reports |
| ngspice 45 with XSPICE and `d_cosim` (Icarus) | every bench |
| Icarus Verilog | the sequencer and the benches' trim search under co-simulation, the model and its benches, the sequencer's bench |
| Tcl | the trimmed bench runner, the string and tap-selector generators, the mismatch and crossings scripts |
| Python 3 | `scripts/simtime.py`, the simulation-time sum; `scripts/datasheet.py` with matplotlib from PyPI, installed by `make datasheet` into `build/` |
| Magic | the layout script, and through signoff the extraction and LVS with Netgen |
| OpenROAD-flow-scripts with Yosys and OpenROAD | place and route of the sequencer and its timing at the slow and fast corners |
| KLayout (Python module) | the kit's DRC through signoff, the resistor layers, the rule script and the layout picture |
| IHP SG13G2 kit | sg13_hv MOS, rppd, rhigh, MIM capacitors, sg13g2 standard cells, the Magic device generators |

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; `string.sp` and `tapsel.sp` are generated by the scripts in `scripts/` |
| `benches/` | ngspice testbenches; `.cir` bodies run through `benches/trimmed.tcl`; the trim search and its test |
| `rtl/` | the test-mode sequencer and its co-simulation wrapper |
| `model/` | the real-number model and an example parameter file from a typical run of the model bench |
| `flow/seq/` | the sequencer's flow configuration, constraints, routing tracks and global-routing settings |
| `layout/` | the Magic Tcl script of the drawn core and the resistor-layer script |
| `signoff/` | the configuration, the locked limits copies and the pending list |
| `crossings/` | the configuration of the crossing corners, which includes `signoff/dibor.toml` |
| `aon/` | the configuration of the always-on monitor's block benches, outside CI |
| `blocks/` | the configuration of the fuse read path's block bench, outside CI |
| `tests/faults/` | planted faults, each a patch that `signoff` applies to a copy |
| `tests/rules/` | known-answer cases of the rule script and its list of misses |
| `tests/model/`, `tests/cases/model/` | known-answer tests of the model and its parameter reader, with their parameter files |
| `tests/datasheet/` | known-answer cases of the datasheet generator |
| `doc/` | the datasheet and its curves, the model's and the sequencer's guides, the design review table, the design failures, the mismatch and crossings results, the always-on rail events that no row judges, the layout picture |
