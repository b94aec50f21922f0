# mesogc

mesogc is a 256-bit gain-cell eDRAM macro in IHP SG13G2, organised as 16 words
of 16 bits, for the flow-counter buffer of a switch chip. Each bit is a
two-transistor cell: an sg13_hv write device charges a small cap_cmim storage
node, and the node is the gate of an sg13_lv read device on the read bitline.
A read takes one 5 ns cycle in fast mode and three cycles in low-power mode
(LP high), which runs the sense amplifiers on a quarter of the tail current.

```
              ADDR[3:0]  REN WEN LP  CLK
                  |        |   |  |   |
            +-----v--------v---v--v---v-----+      +------+
            |  row_decoder        control   |<---->| bias |--VBN--+
            +--+--------+-------------+-----+      +------+       |
       RWLB[15:0]   WSELB[15:0]   PREB TAILEN SE WP LPQ  RTBL     |
               |        |                 |                       |
               |   wl_shifter x16 (VPP)   |                       |
               |        | WWL[15:0]       |                       |
            +--v--------v-----------------|--+                    |
            |  gc_array 16 x 16 + replica  |  |                    |
            +--+-------+-------------+-----|--+                    |
          RBL[15:0] WBL[15:0]   RREF, RTBL |                       |
               |       |              |    |                       |
            precharge x16 and on RREF, sense_amp x16 <-------------+
            write_driver x16 <--- DIN[15:0]      sense_amp ---> DOUT[15:0]
```

## Results

The array is drawn (layout/gc_array.tcl, 140.94 by 57.92 um, 8,163 um2, with 18 reference fingers a row) and
every row runs on its extracted netlist, with capacitances only, under the
schematic periphery: the other leaf blocks as transistors with estimated wire
loads, in ngspice with the kit's models. The real-number model, the refresh
controller and the datasheet (doc/datasheet.md, for the macro's user) are
described further below. Every macro
bench starts from a settled bias: it powers up, idles 1.2 us with the clock
stopped, and fails when VBN moved by 1 mV or more over the last 200 ns of the
idle. Every figure below is extracted and comes from the whole CI run
(`.ci/run` with an empty HOME) on a clean clone of commit 943eb1c,
2026-12-28, whose circuit is that of commit 9ebf20d.

| Row | Limit | Figure | Worst corner |
|---|---|---|---|
| function_typical | 0 bits | 0 bits in all four patterns | tt |
| checkerboard | 0 bits | 0 bits in all 20 runs (5 corners, 2 patterns, 2 modes) | all |
| access_fast | 4.0 ns | 1.97 ns (0.96 ns at fast_hot) | slow_cold |
| access_fast_stretch | 3.0 ns | 1.97 ns | slow_cold |
| access_lp | 10 ns | 3.41 ns (1.76 ns at fast_hot) | slow_cold |
| lp_current, the worse of r3 against r1 and r4 against r2 | 30% | 29.1% (25.6 to 29.1% over the corners), r3 against r1 | fast_hot |
| read_energy, the worst of the fast reads r1, r2 and r5 | 4 pJ | 3.77 pJ, r5 | tt |
| read_pulse, RWLB back less SE (the project's row) | 0 ns | -0.112 ns (-0.251 to -0.112 ns) | fast_hot |
| access_fast_typical and lp_current_typical (the project's rows for the planted faults) | 4.0 ns, 30% | 1.26 ns, 27.9% | tt |
| model_kept_fast and model_kept_lp, the kept fast_hot parameters (the project's rows) | 10% | 1.85%, 0.21% | fast_hot |
| signal_fast, sigma of offset over signal | 0.1666 | 0.094 (40 samples; 0.074 at slow_cold) | fast_hot |
| signal_lp, sigma of offset over signal | 0.1666 | 0.087 (40 samples; 0.061 at slow_cold) | fast_hot |
| retention_fast, after 20 us | 0.1666 | 0.098 (40 samples) | fast_hot |
| retention_lp, after 20 us | 0.1666 | 0.082 (40 samples) | fast_hot |
| retention_stretch, after 100 us | 0.1666 | 0.099 (40 samples) | fast_hot |
| bias_startup | 1000 ns | 593 ns | tt, 100 us supply ramp |
| gc_array: access_fast | 4.0 ns | 1.97 ns; DRC clean, LVS match (789 devices) | slow_cold |

The signal rows print no figure for a sample whose worse signal over the
word is under six offset sigmas of its own 16 sense amplifiers, or whose read
pulse was not ended by RTBL, so a weak cell fails its row rather than hiding
in the sigma. In that run RTBL ended every read of every sample, with pulses
of 0.36 to 0.39 ns at fast_hot and 0.71 to 0.78 ns at slow_cold. The worst
fast-mode signal over the word at fast_hot was 101 to 116 mV for a '1' and 84
to 94 mV for a '0' over the 40 samples, and 104 to 120 mV and 80 to 90 mV
after the 20 us hold. At slow_cold the fast-mode signals are 93 to 111 mV for
a '1' and 88 to 99 mV for a '0'. What `signoff run` still finds unmet or not built is
listed in signoff/pending with the reason. The read-energy attempts are in
doc/attempts/read_energy.md.

The read is timed from the replica path. The trip detector on the replica
bitline RTBL ends the read pulse through a short loop, and SE fires from the
return of the replica wordline RTWLB, in low-power mode after the low-power
delay. So the pulse has ended when SE fires in both modes, the bitlines hold
their difference, and the signal at SE follows the cell current across the
corners. The offset trials of the margin benches ramp the lines through the
pulse and hold them to SE, as the macro does.

The read bench reads the ones word at row 15 and the zeros word at row 0,
which differ in every address bit: r1 and r2 in fast mode, r3 and r4 in
low-power mode, and r5, the ones word in fast mode after the low-power read
of the zeros word. Each read's cycle also takes the next read's address.
read_energy is the worst of the fast reads, r5 at every corner (3.77 pJ at
tt, against 3.75 pJ for r1 and 3.14 pJ for r2), and lp_current the worse of
the two pairs of the same word, r3 against r1 at every corner.

`make read-energy` splits r5's 3.77 pJ by block, each block on a supply
source of its own (extracted, tt, `signoff sim` on commit 9ebf20d,
2026-12-28). The control block draws 0.92 pC, the sense amplifiers with the
bias 1.13 pC, the outputs with their DOUT loads 0.57 pC, the row decoder
0.27 pC and the precharge 0.25 pC. Ten attempts are recorded in
doc/attempts/read_energy.md.

The checkerboard prints the largest step of VBN at SE from its settled level
over its reads (vbn_se_mv). In the CI run it was 1.9 to 8.0 mV in fast mode,
the most at fast_hot and at most 4.5 mV elsewhere (tt), and 2.0 to 3.3 mV in
low-power mode. The plan allows 5 mV, so the fast reads at fast_hot stay in
signoff/pending.

A read of one row on every cycle at fast_hot (`make read-disturb`, extracted,
on the landed circuit before the replica-timed read, 2026-12-26, not rerun on
this one) lowers a stored '1' by 7.4 uV a read
and raises a stored '0' by 8.8 uV a read beyond their leakage, about 30 and
35 mV over 4,000 reads.

## Model and refresh controller

The real-number model (model/mesogc_model.sv) takes its parameters from block
runs at each corner, which the model bench (tools/bench/model.tcl) makes
through the sign-off's header and netlist, so the array in them is the
extracted one. The blocks are the sense amplifier with the bias (preamp gain
and settling, latch and output delays in each mode, from steps of 0.1 and
0.25 V), the read path without the amplifiers (CLK to RWLB, the read pulse
that RTBL ends, SE in each mode, the bitline's slew and capacitance, RREF's
rate and the written levels), the margin benches' trim search on 16
amplifiers with the corner's mismatch sections (the six-sigma signal), and
one storage cell as extracted (its read current, its leakage at 0, 27, 45, 65
and 85 C, its read disturb and its capacitance). The bench writes the
parameter file, runs the model in Icarus for one read in each mode, and
prints the difference over the transistor figure of the read bench's reads on
the whole macro up to its last low-power read (benches/read_model.sp). That
transistor read takes nothing from the block runs, so it runs beside them in
a second ngspice process. A missing or garbled parameter file stops the model.
At fast_hot the bench also runs the model with the kept parameter file,
model/fast_hot.params, which the refresh bench and the model's users read,
against the same transistor read (the project's rows model_kept_fast and
model_kept_lp, with the same 10%), and fails when the file's temperature or
supply is not the corner's. `make model-params` keeps that file from the
bench's block runs at fast_hot; the one in the project is from commit 9ebf20d
(2026-12-28).

The figures below come from the whole CI run on commit 943eb1c (2026-12-28).
The transistor read is extracted, and the retention is the model's at the
corner's own temperature.

| Corner | Fast access, transistor | Model | Difference | Low-power access, transistor | Model | Difference | Model retention |
|---|---|---|---|---|---|---|---|
| tt | 1.265 ns | 1.230 ns | 2.73% | 2.211 ns | 2.169 ns | 1.91% | 264 ms at 27 C |
| slow_cold | 1.966 ns | 1.903 ns | 3.20% | 3.412 ns | 3.345 ns | 1.97% | 1.67 s at 0 C |
| fast_hot | 0.965 ns | 0.947 ns | 1.85% | 1.755 ns | 1.759 ns | 0.21% | 1.52 ms at 85 C |
| sf_cold | 1.550 ns | 1.499 ns | 3.31% | 2.644 ns | 2.604 ns | 1.53% | 1.02 s at 0 C |
| fs_hot | 1.632 ns | 1.568 ns | 3.94% | 2.899 ns | 2.831 ns | 2.35% | 3.08 ms at 85 C |

model_fast and model_lp allow 10%. With the kept model/fast_hot.params the
model gives the same 0.947 and 1.759 ns at fast_hot (model_kept_fast 1.85%,
model_kept_lp 0.21%). The six-sigma signal comes from offset sigmas of
3.8 mV (slow_cold) to 7.1 mV (fast_hot). At fast_hot the cell run puts the
read disturb of a '1' at 6.6 uV a read and of a '0' at 1.5 uV. `make read-disturb` on
the whole macro gave 7.4 and 8.8 uV with the read before it (below), and was
not rerun.

The model bench also holds one extracted storage cell in each state, with its
write bitline at the opposite level, at the corner's temperature, and prints
the time its node takes to reach the fail level (cell_retention_us) beside
the model's retention (model_retention_us) and their difference
(retention_error_pct). No row reads these figures. Each state's leakage is
fitted as a floor beside an exponential in temperature, and the cell's
leakage is the sum of its port currents with the storage capacitor held on
its core, because the capacitor's 55 mOhm series resistor rounded the cold
leakage to whole femtoamperes (doc/failures.md). The same CI run gives:

| Corner | Cell retention | Model retention | Difference |
|---|---|---|---|
| tt, 27 C | 262 ms | 264 ms | 0.96% |
| slow_cold, 0 C | 1.62 s | 1.67 s | 2.8% |
| fast_hot, 85 C | 1.52 ms | 1.52 ms | 0.40% |
| sf_cold, 0 C | 1.07 s | 1.02 s | 4.6% |
| fs_hot, 85 C | 3.22 ms | 3.08 ms | 4.3% |

The model stays within 4.6% of the held cell at every corner.

The refresh controller (rtl/refresh_controller.sv) sits between the user
port and the macro. Each row keeps its age since its last restore and its
count of reads; a row falls due at an age of 3,900 cycles or at its 256th
read, and is then refreshed by a fast read, an edge on which DOUT is taken
into the DIN register, and a write-back. While a row is due, the user port is
stalled. A user write restores its row. With every row due at once behind a
low-power read, the last row is restored 50 cycles after falling due, at
19.75 us. The self-checking testbench (benches/refresh/refresh_tb.sv) runs
the controller around the model with the committed fast_hot parameters
(model/fast_hot.params, kept by `make model-params`) under random traffic
of both modes, one row read on every cycle, and all 16 deadlines together,
and a reset test. flow/ takes the controller through the PDK's stock
OpenROAD flow with the slow and fast Liberty, a 5 ns clock and a 5% derate.

| Row | Limit | Figure |
|---|---|---|
| refresh_bench, failed checks | 0 | 0 |
| refresh_reset, unknown outputs after reset | 0 | 0 |
| refresh_interval | 20 us | 19.665 us |
| refresh_setup, worst of slow and fast, 5% derate | 0 ns or more | 0.442 ns |
| refresh_hold | 0 ns or more | 0.114 ns |
| refresh_derate | 5% or more | 5% |
| refresh_period | 5 ns at most | 5 ns |
| refresh_routed, violations after detailed routing | 0 | 0 |

The figures come from the whole CI run on commit 943eb1c (2026-12-28). The
flow's constraints give DOUT a 3.97 ns input delay, over the read bench's
3.942 ns at slow_cold, and the macro's set-up and hold from the set-up and
hold deck (below).

Four planted faults are patches under tests/faults/, each applied to a copy
by the sign-off and caught by the row named. The model takes its parameters
from the same faulty blocks, so the circuit fault that moves the model is
judged by lp_current. The two read faults are judged at tt by the project's
rows access_fast_typical and lp_current_typical, which hold the same limits
as access_fast and lp_current at that corner alone, so that each fault runs
one read instead of five.

| Fault | What it is | Caught by |
|---|---|---|
| swapped_reference | RBL0 and RREF swapped at column 0's amplifier | access_fast_typical (no DOUT0 edge at tt) |
| lp_select_polarity | the fast tail legs enabled by LQ where LQB belongs | lp_current_typical (62.3% at tt against 30%) |
| missing_node_via | the Via4 of the storage-node stack left out of the cell | gc_array LVS |
| skipped_row_count | the controller's row loop one row short, so row 15 never falls due | refresh_interval (121 us against 20 us) |

With lp_select_polarity applied to a copy of the circuit before the
replica-timed read, the read bench at tt gave an lp_current of 62.2% (commit
a9b92c1), and the model bench at tt (commit
c6fc251) moved the model's fast access from 0.925 to 0.963 ns and its
low-power access from 2.238 to 2.391 ns, while the model stayed within 0.32%
and 3.82% of the transistors, which moved with it (0.966 and 2.486 ns).

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Tcl 8.6 and the
sign-off command `signoff`, which judges every row of the specification. The
project does not contain it and does not wrap it. Only a last line of
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make sim` | the main job: the checkerboard at tt through `signoff sim`, with its table |
| `make test` | the project's own tests, then `signoff run` on each configuration in signoff/, the array's beside the macro's |

`.ci/run` installs the Debian packages that the tests use and then calls
`make test`. `make` alone types out the generated netlists and decks and builds
the gm/ID tables under build/. These targets are for design work and are not
part of `make test`:

| Target | What it does |
|---|---|
| `make layout` | draws gc_array into build/layout/ from spice/gc_array.spice |
| `make layout-check` | the latch-up and wide-metal scripts on the drawn array, and their tests |
| `make layout-image` | the picture doc/gc_array_layout.png |
| `make read-disturb` | reads one row on every cycle at fast_hot and prints the loss per read |
| `make read-energy` | the read bench's deck at tt with a supply source for each block, and each block's charge over the first fast read |
| `make sim-preamp` | simulates the input pair in the sense amplifier at every corner against the gm/ID program |
| `make block BENCH=column CORNER=slow_cold` | one block deck of benches/blocks/ at one corner |
| `make crossings` | every block deck at the crossings of doc/crossings.md |
| `make model-params` | the model bench at fast_hot, kept as model/fast_hot.params for the refresh bench; rerun it after a change to the circuit, as model_kept_fast and model_kept_lp compare the kept file with the transistors |
| `make model-run MODEL_PARAMS=FILE` | the model testbench's figures for one parameter file |
| `make refresh-sim` | the refresh controller's testbench around the model, into build/refresh |
| `make flow FLOW_WORK=DIR` | the controller through the OpenROAD flow in DIR, about four and a half minutes on two cores |
| `make datasheet-plots` | the datasheet's plots from existing read and model runs (`make datasheet-venv` makes the Python environment with matplotlib) |

The array's configuration (signoff/gc_array.toml) runs in the background while
the macro's runs, and its output, kept in build/beside/, is printed after the
macro's. `make test` fails if either run fails.

`make test` runs `make layout-check` too, and the tests of the model, the
fits, the refresh bench's reader, the flow's report reader and the datasheet's
readers. The layout needs Magic and a Python with the klayout module
(`$PYTHON_EXE`), the model and the controller need Icarus Verilog, and the
flow needs OpenROAD-flow-scripts in `$FLOW_HOME`.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | core, 1.08 to 1.32 V |
| VDDS | supply | sense supply at the VDD level, separate so that its current can be measured |
| VPP | supply | write wordlines, 3.0 to 3.6 V |
| VSS | ground | substrate and ground |
| CLK | in | a rising edge with REN or WEN high starts one operation |
| ADDR[3:0] | in | word address, registered on the rising CLK edge |
| REN, WEN | in | read, write, registered on the edge. Both high is a read |
| LP | in | 1 selects the low-power read, registered on the edge |
| DIN[15:0] | in | write data, registered on the edge |
| DOUT[15:0] | out | read data, held until the next read's data is latched |

A fast read and a write take one cycle of 5 ns. A low-power read takes three,
and REN is high for its first edge only. An edge with REN and WEN low is gated
off in the control block, so it leaves the running operation and the registers
alone. Each input register has a hold delay in front of it.

The set-up and hold times below were measured by benches/blocks/setup_hold.sp
(the control block and a write driver, inputs through 200 ohm with 0.1 ns
edges, schematic, on commit c44175d, 2026-12-27) between the 50% points of
CLK and the input at its source, in steps of 15.6 ps. A negative hold time
means that the input may change that long before the edge.

| Input | Set-up, worst corner | Hold, worst corner |
|---|---|---|
| ADDR, rising | 484 ps (fs_hot) | -281 ps (fast_hot) |
| ADDR, falling | 234 ps (slow_cold, fs_hot) | -156 ps (tt, fast_hot) |
| REN, rising | 484 ps (fs_hot) | -266 ps (fast_hot) |
| REN, falling | 250 ps (slow_cold) | -78 ps (fast_hot) |
| DIN, rising | 297 ps (fs_hot) | -141 ps (sf_cold) |
| DIN, falling | 156 ps (fs_hot) | -62 ps (sf_cold) |

The testbenches change every input 0.3 ns after the rising edge, with
0.1 ns edges through 200 ohm, so an input crosses 50% 0.35 ns after CLK:
412 ps clear of the hold at every corner, and 4.17 ns clear of the next
edge's set-up. The flow's constraints and the model take the worst set-up,
484 ps, and the worst hold, -62.5 ps.

The deck was not rerun after the read-energy work changed the control
block's registers (one shared gated clock, minimum transmission gates and
keepers, two-stage hold delays) and gave several of its gates half width
(doc/attempts/read_energy.md, attempts 8 and 10): its 90 runs a corner took
about 50 s each beside the CI run, too long for this stop. The table, and the
constraints' and the model's bounds, are those of commit c44175d.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a leaf block, and the top netlist mesogc.spice. gc_array, row_decoder and mesogc are typed out by the Tcl script beside each, and the last two also type out the macro of the margin benches, row_decoder_margin.spice and mesogc_margin.spice. mesogc.tcl also types out mesogc_meter.spice, the macro with a supply port for each block |
| layout/ | the Magic script that draws gc_array from the kit's device generators |
| benches/ | the sign-off decks; checkerboard.sp, read.sp, read_energy.sp, read_model.sp and read_disturb.sp are typed out by the script beside each. benches/blocks/ holds one deck a block, run at a corner by tools/bench/block.tcl |
| tools/bench/ | deck.tcl, which runs a macro deck on the netlist of the run, the margin benches, the stimulus library and the block runner |
| tools/meas/ | the error count, share, settling and settled-start measurements |
| tools/gmid/ | the gm/ID program that sizes the preamp input pair, and its direct simulation |
| tools/layout/ | the latch-up and wide-metal rule scripts and the layout picture |
| tools/model/ | the model's parameter fits, its Icarus runner and the script that keeps the fast_hot parameters |
| tools/datasheet/ | the script that draws the datasheet's plots |
| model/ | the real-number model, its testbench and the committed fast_hot parameters |
| rtl/ | the refresh controller |
| benches/refresh/ | the controller's self-checking testbench and its runner |
| flow/ | the controller's OpenROAD flow, its constraints and the report reader |
| tests/ | tcltest and Python suites (tests/suite.tcl runs a tcltest folder), their cases and the planted faults |
| signoff/ | the two configurations, the locked limits and the pending list |
| doc/ | the datasheet and its plots, the design review table, the design failures, the crossings, the read-energy attempts and the layout picture |

![gc_array layout](doc/gc_array_layout.png)

## Bench cost

The extracted array holds 869 transistors with its split reference fingers
and dummies, and the 16 sense amplifiers add 592 and the 16 write drivers
512, every one evaluated at every time point. Each ngspice run uses one
thread, with the KLU solver, and its step may grow to 50 ns in the idle. The
figures below are the times of each run in the whole CI run on commit 943eb1c
(2026-12-28), on this machine of 8 cores running 8 simulations at once, where
one run is slower than alone. A run's time is from its command to its log's
last write. Each run holds one core, the flow two, and the model bench two
while its transistor read runs beside its block runs, so the CPU minutes are
the sum of the runs' times with those added.

| Bench | One run | Runs in `signoff run` | CPU minutes |
|---|---|---|---|
| checkerboard, fast | 7.9 to 9.9 min | 10 (5 corners, 2 patterns) | 91 |
| checkerboard, low-power | 11.2 to 13.0 min | 10 | 122 |
| read | 2.7 to 3.0 min | 5 | 14 |
| startup | seconds | 10 | 1 |
| sense_margin | 1.6 to 2.9 min a sample | 80 (40 samples, 2 corners) | 182 |
| retention | 2.2 to 3.4 min a sample | 40 | 105 |
| model (block runs, cell hold, model twice at fast_hot, and one transistor read beside them) | 2.9 to 3.3 min | 5 | about 31 |
| refresh_rtl | 1.2 min | 1 | 1 |
| refresh_flow, on two cores | 3.1 min | 1 | 6 |
| planted faults (swapped_reference, lp_select_polarity, skipped_row_count) | 155 s for the three runs | 3 | about 6 |
| gc_array: DRC, LVS, extraction, five reads | 4.2 to 4.7 min a read, at once | 5 reads | about 23 |
| own tests, gm/ID sweep and layout | about half a minute | | about 1 |

The whole `.ci/run` took 71 min 58 s of wall time (4,318 s) against the
7,200 s that CI allows, with about 580 CPU minutes, 4,143 s of it in the spec
group of signoff/mesogc.toml, and passed: SIGNOFF PASS for signoff/mesogc.toml
(26 rows, 3 faults) and for signoff/gc_array.toml. Every bench ran faster
than in the run on commit c44175d (115 min 33 s, about 930 CPU minutes): a
low-power checkerboard run took 11.2 to 13.0 min against 16.3 to 19.4 min,
and the read bench's runs 2.7 to 3.0 min against 4.0 to 4.7 min. The decks
of the two runs were not timed side by side, so how much of that is the
machine's was not measured. The project's CI took 6,262 s on the landing of
commit 9ebf20d, whose decks are those of this run but for the model bench's
second model run. This run met the 80 minutes and 700 CPU minutes that the
work allowed, and that landing did not, so the budget stays in the pending
list.

These cuts were measured and taken. Each keeps every sample's reads in both
modes with their real timing path.

| Cut | Saving | What it moved |
|---|---|---|
| the step may grow to 50 ns in the idle, where it was capped at 5 ns | 8% of a read run at tt | no figure of the read bench at tt by more than 0.54% (the wordline charge, 6e-18 C) |
| both modes' offset searches in one ngspice process | 3 to 5 s a sample | no share, in two samples at fast_hot; one sample's low-power offset sigma by 1.1% |
| the offset trials' step at 50 ps, where it was 20 ps | about a third of the searches | single amplifiers by one bisection step (0.94 mV); amplifier 0, whose offset makes the share, in neither sample nor mode |
| the model bench's read path run ends after its low-power read, where it read row 14 once more | 130 of 959 accepted points, 144 s to 114 s at tt | no parameter at tt or slow_cold |
| the model bench's transistor read ends after r4, where it ran the read bench's deck with r5, a repeat of r1 | 248 s to 207 s at tt | no figure at tt or slow_cold |
| the model bench's transistor read beside its block runs, in a second ngspice process | 365 s to 225 s at tt and 368 s to 234 s at slow_cold, with six other simulations on the machine during the latter runs; the same CPU | nothing |
| the margin benches' macro cut to rows 12 to 15 (below) | about 10% of a macro run, 13 to 22 s a sample | no share or signal by more than 1.6%, but for one retention '0' signal by 2.8% |
| the margin benches' write drivers with an ideal data register, and their coarse supply ramps (below) | 15 to 20% of a macro run, 33 to 43 s a sample | no share, signal, offset, timing or VBN figure by more than 0.44% |
| the offset trials' VBN replay with only the samples where it bends by more than 0.1 mV | a fast trial at fast_hot in 120 time points where it took 135 | no decision of its 16 amplifiers, and VBN at SE by 0.02 mV |
| the two read faults judged at tt by the project's rows access_fast_typical and lp_current_typical | 8 of the 11 fault runs | nothing; each fault still fails its row |
| the controller's global routing kept off Metal2 and Metal3, with a denser core and the stored pin access (doc/failures.md) | the flow in 268 s where it took 500 s, on two cores | setup slack from 0.294 to 0.510 ns (flow run with the DOUT delay at 3.91 ns) |

These were tried on the read bench at tt and not taken. A Newton limit of
40 iterations a time point in place of 10 saved nothing (the same 7,057
iterations and 312 rejected points, so the rejections come from the
truncation error), and neither did supply ramps ten times slower (246 points
in the idle against 235). A truncation-error tolerance twice as loose
(trtol=14) took 28% off but moved access_fast by 3.6%, and trapezoidal
integration stopped with 'timestep too small' at 1,248 ns, during the reads.
Every run of a bench is dominated by its operations, about 23 s of CPU a read
and 16 s a write at fast_hot, and the count of runs, samples, reads and writes
is set by the locked rows.

The charge tolerance sets most of the steps, because the charges of the small
devices and of the storage nodes are below its floor of 10 fC (chgtol=1e-14). Copies of the read
bench's deck at tt (`signoff sim` on commit 928c618, run alone with
`.options acct`, 2026-12-27) gave:

| Charge tolerance | Iterations | Accepted points | CPU | access_fast | access_lp |
|---|---|---|---|---|---|
| 2e-15, five times tighter | 10,285 | 2,021 | 277 s | 0.930 ns | 2.237 ns |
| 1e-14, as run | 7,057 | 1,286 | 179 s | 0.936 ns | 2.264 ns |
| 3e-14 | 5,971 | 980 | 149 s | 0.967 ns | 2.283 ns |
| 1e-13 | stopped without converging in the reads | | | | |

So the tolerances as run hold the read's figures within 1.2% of a run five
times tighter (pulse_past_se_ns 0.368 against 0.372 ns, energy 4.890 against
4.898 pJ), and a looser one moves access_fast by 3.3% and RBL at SE by 22 mV
for a sixth of the time. None was taken.

The split of a run by phase comes from ngspice's own counts (`.options acct`)
on copies of the run's deck that stop at 2 ns, 20 ns and 1,200 ns. A
sense_margin macro run of sample 1 at fast_hot took 1,238 time points and
5,481 Newton iterations. The 2 ns of supply ramps took 608 iterations (11%),
the start to 20 ns 52, the idle 60, and the 44 ns of writes and reads 4,761
(87%). Reading the deck and the kit's models adds about 8 s. A low-power
checkerboard run at tt (inverse 0) took 6,304 points and 28,071 iterations in
812 s. Of its accepted points, 189 fall in the ramps, 43 in the start and the
idle, 1,542 in the 16 writes, 2,002 in the 16 read cycles and 1,260 in the
two cycles after each read, where the clock still runs, the read settles and
the next read's inputs arrive. A fifth of the points are rejected by the
truncation-error test in both runs. The CPU time of an iteration ranged from
19 to 24 ms between identical runs on the shared machine, so the savings
below are counted in iterations as well as in seconds.

These were tried on a sense_margin macro run at fast_hot, and the ramps also
on the checkerboard and read benches at tt, and not taken.

| Cut | Saving | What it moved |
|---|---|---|
| the core supply ramp in 10 segments of 0.1 ns, where it is 20 of 0.05 ns, and the wordline supply ramp in one segment | 295 of 5,481 iterations (5.4%) of a sense_margin macro run, about 6 s, and 299 of the 646 iterations to 3 ns of a checkerboard run, about 9 s, some 19 CPU minutes over the sign-off | no signal, timing, offset or share of two sense_margin samples by more than 0.08%, nor VBN by more than 0.4 µV, no read figure by more than 0.59% (the wordline charge, 3e-20 C), and no checkerboard bit or VBN figure, but a floating '0' cell at the first edge (start_even) from 0.104 to 0.085 V and the background ones by 1.5 mV, against 0.108 V in a run capped at 5 ps through the ramps |
| the core ramp as it is, and the wordline ramp in 10 segments of 0.1 ns | 119 iterations to 3 ns of a checkerboard run, about 3 s | start_even by 1.6%, from 0.1041 to 0.1024 V, again further from the capped run |
| saving only the measured nodes (`.save`) | nothing, with the same 1,238 points, 1.9 s outside device evaluation and the solver either way, and the same 228 MB | no figure |
| a smaller step cap in the idle cycles between operations, such as the two after a low-power read | nothing to take, since the first cycle after a low-power read holds 28 to 33 points, with the step doubling to 1 ns between the clock's breakpoints and never meeting the 50 ns cap, and the second 46 to 48, as the next operation's inputs arrive 0.3 ns after its edge | not run |
| the start to 20 ns and the idle | nothing to take, at 52 and 60 iterations, with 26 points in the idle under the 50 ns cap | not run |
| Gear integration up to order 3 (`maxord=3`) | nothing, with the same 1,238 points and 5,481 iterations | no figure |

The ramps' breakpoints do more than keep the start from stopping with
'timestep too small'. They set how well the floating storage nodes follow
the supplies up, so every coarser ramp moved the start levels of the cells
away from the capped run. The checkerboard and the read bench keep the fine
ramps. The margin benches write every cell that they read, and moved by no
more than 0.08% with the coarse ones, so they take the first cut of the table.

The margin benches run the macro as mesogc_margin, which keeps the row
drivers and level shifters of rows 12 to 15 only, the rows that the benches
write and read. The other twelve rows keep their cells, with RWLB tied to VDD
and WWL to VSS, the levels at which their drivers hold them when idle. Their
decoder gates leave their input load on the predecode and enable lines as
capacitors, and each transistor left out leaves its mismatch draws, so a
sample keeps the draws of the whole macro. That takes out 288 transistors and
about 10% of a macro run's CPU time: side by side at fast_hot, a
sense_margin macro run took 111 s against 124 s, and a retention run under
the fine step control 333 s against 369 s (2026-12-26). Two samples of each
bench at fast_hot moved no signal, share, timing, VBN or pulse figure by more
than 1.6%, except one retention sample's '0' signal after the 20 us hold,
by 2.8%. That signal moved by 4.3% in the whole macro alone between the
bench's two step controls, and by 0.3% between the two macros under the fine
control. Two sense_margin samples at slow_cold moved no signal, share, timing
or VBN figure by more than 1.6%, and the macro run took 109 s against 131 s.
The offset sigmas that the samples print beside their shares moved by up to
3.6%, where one amplifier's offset crossed one bisection step of 0.94 mV.

The margin macro also takes each write driver's data register out, 28
transistors a column, and keeps its bitline buffer. An ideal master-slave
pair on WCLK takes DIN, delayed by 0.4 ns in place of the register's hold
delay, and drives the buffer through a delay and an RC that give WBL the
register's delay from WCLK at tt (81 ps early at slow_cold and 34 ps late at
fast_hot, benches/blocks/write_standin.sp). WCLK keeps the register's input
load of 1.79 fF a column (benches/blocks/write_clock_load.sp), and the 448
transistors left out leave their mismatch draws (tests/meas/cut.test). The
margin benches also take the coarse supply ramps measured above. Side by side
with the unchanged benches (`signoff sim`, two samples each, 2026-12-27), the
macro run took 15 to 20% less: 139 and 132 s against 170 and 165 s for
sense_margin at fast_hot, 137 and 145 s against 172 and 178 s at slow_cold,
and 235 s against 278 s for a retention sample. No signal, share, offset,
timing or VBN figure moved by more than 0.44% (a '1' signal at fast_hot, from
0.1285 to 0.1291 V), and VBN at SE in the offset trials stayed within
0.06 mV of the macro's, as before.
