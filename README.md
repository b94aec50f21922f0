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

Every figure below is from the schematic: the leaf blocks as transistors,
with estimated wire loads, in ngspice with the kit's models. No block is drawn
yet, so none is extracted, and the model is not built. The figures come from
the whole CI run (`.ci/run`, which calls `signoff run signoff/mesogc.toml`) on
a clean clone of the commit "Cut the sign-off run's CPU time…", made on
2026-12-25, except the read rows. In that run the read bench's operating point
at slow_cold fell back to ngspice's transient operating point, which dropped
the bias reference's initial conditions, and the bench's start was wrong at
every corner (doc/failures.md). The read bench now starts with `uic`, and the
read rows come from `signoff sim signoff/mesogc.toml read` with that bench, on
the same day. The whole CI run was not repeated after that change.

| Row | Limit | Figure | Worst corner |
|---|---|---|---|
| function_typical | 0 bits | 0 bits in all four patterns | tt |
| checkerboard | 0 bits | 0 bits in all 20 runs (5 corners, 2 patterns, 2 modes), with the bias restarting through the first reads (pending) | all |
| access_fast | 4.0 ns | 1.54 ns (0.87 ns at fast_hot) | slow_cold |
| access_fast_stretch | 3.0 ns | 1.54 ns | slow_cold |
| access_lp | 10 ns | 4.33 ns | slow_cold |
| lp_current | 30% | 30.18%, unmet and pending (21.8 to 27.8% at the other corners) | slow_cold |
| read_energy | 4 pJ | 4.53 pJ, unmet and pending | tt |
| signal_fast, sigma of offset over signal | 0.1666 | 0.100 (40 samples; 0.078 at slow_cold) | fast_hot |
| signal_lp, sigma of offset over signal | 0.1666 | 0.056 (40 samples; 0.030 at slow_cold) | fast_hot |
| retention_fast, after 20 us | 0.1666 | 0.103 (40 samples) | fast_hot |
| retention_lp, after 20 us | 0.1666 | 0.059 (40 samples) | fast_hot |
| retention_stretch, after 100 us | 0.1666 | 0.110 (40 samples) | fast_hot |
| bias_startup | 1000 ns | 386 ns | fs_hot, 0.1 us supply ramp |

The signal rows print no figure for a sample whose worse signal over the
word is under six offset sigmas of its own 16 sense amplifiers, so a weak cell
fails its row rather than hiding in the sigma. What `signoff run` still finds
unmet or not built is listed in signoff/pending with the reason.

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Tcl 8.6 and the
sign-off command `signoff`, which judges every row of the specification. The
project does not contain it and does not wrap it. Only a last line of
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make sim` | the main job: the checkerboard at tt through `signoff sim`, with its table |
| `make test` | the project's own tests, then `signoff run` on each configuration in signoff/ |

`.ci/run` installs the Debian packages that the tests use and then calls
`make test`. `make` alone types out the generated netlists and decks and builds
the gm/ID tables under build/. `make test-gmid` runs the gm/ID program's tests
alone.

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
alone. Each input register has a hold delay in front of it, and the decks
change every input 0.3 ns after the rising edge, with 0.1 ns edges through
200 ohm. The set-up and hold times of the input registers have
not been measured yet, and are on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a leaf block, and the top netlist mesogc.spice. gc_array, row_decoder and mesogc are typed out by the Tcl script beside each |
| benches/ | the sign-off decks; checkerboard.sp and read.sp are typed out by the script beside each. benches/blocks/ holds the block decks used while designing |
| tools/gmid/ | the gm/ID program that sizes the preamp input pair |
| tools/meas/, tools/bench/ | the error count, share, settling and search measurements, and the margin benches |
| tests/ | tcltest suites, their cases and the planted fault |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table and the design failures |

## Bench cost

The macro has about 2,550 transistors. Each ngspice run uses one thread, with
the KLU solver. The figures below are the times of each run in the whole CI
run named under Results, on this machine of 8 cores running 8 simulations at
once, where one run is slower than alone.

| Bench | One run | Runs in `signoff run` | CPU minutes |
|---|---|---|---|
| checkerboard, fast | 8.1 to 10.8 min | 10 (5 corners, 2 patterns) | 92 |
| checkerboard, low-power | 12.4 to 14.6 min | 10 | 136 |
| read | 3 to 6 min | 5 | 18 |
| startup | seconds | 10 | under 2 |
| sense_margin | 2.9 to 5.5 min a sample | 80 (40 samples, 2 corners) | 296 |
| retention | about 5.3 min a sample; one sample ran again under the finer step control (doc/failures.md) | 40 | about 220 |
| planted fault (access_fast) | 357 s for the five runs at once | 5 | about 20 |

The spec group took 5,793 s, the planted fault 357 s, and the whole
`.ci/run` 102 min 39 s of wall time (6,159 s) against the 7,200 s that CI
allows, with 749 CPU minutes of user time. That is far over the 150 CPU
minutes planned, and every run of the checkerboard is over the 6 minutes planned
for one run. Both overruns are on the pending list.
