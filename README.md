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
yet, so none is extracted, and the model is not built. Each run named is
`signoff sim signoff/mesogc.toml BENCH`, at every corner unless a corner is
given, made on 2026-12-25.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| function_typical | 0 bits | 0 bits in all four patterns | tt | checkerboard --corner tt |
| access_fast | 4.0 ns | 1.47 ns | slow_cold | read |
| access_lp | 10 ns | 4.28 ns | slow_cold | read |
| lp_current | 30% | 19.0% | slow_cold | read |
| read_energy | 4 pJ | 6.46 pJ, unmet | tt | read |
| bias_startup | 1000 ns | 385 ns | fs_hot, 0.1 us ramp | startup |
| signal at SE, '1' in all-ones word | 42 mV (six sigmas of 7 mV) | 78 mV fast, 152 mV low-power | tt, nominal | sense_margin --corner tt --samples 0 |
| signal at SE, '0' in all-zeros word | 42 mV | 67 mV fast, 131 mV low-power | tt, nominal | sense_margin --corner tt --samples 0 |
| signal after 20 us hold, worse value | 42 mV | 96 mV fast, 85 mV low-power | fast_hot, nominal | retention --corner fast_hot --samples 0 |
| signal after 100 us hold, worse value | 42 mV | 98 mV fast | fast_hot, nominal | retention --corner fast_hot --samples 0 |

The rows over corners and mismatch samples are judged by `signoff run`, and
what it still finds unmet or not built is listed in signoff/pending with the
reason.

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

The macro has about 3,300 devices and costs about 2.5 s of CPU for each
simulated ns at reltol 1e-3 with Gear integration, and more with the kit's
mismatch models. Each ngspice run uses one thread. The CPU minutes below were
read from ngspice's elapsed time in `signoff sim` runs of this design on
2026-12-25, on a machine of 8 cores that ran up to ten simulations at once.

| Bench | One run | Runs in `signoff run` | CPU minutes |
|---|---|---|---|
| checkerboard, fast | 7 to 8 min | 10 (5 corners, 2 patterns) | about 75 |
| checkerboard, low-power | 10 to 12 min | 10 | about 110 |
| read | 2.7 to 3.1 min | 5 | 15 |
| startup | about 10 s | 10 | 2 |
| sense_margin | about 3 min a sample | 80 (40 samples, 2 corners) | about 240 |
| retention | about 4.5 min a sample | 40 | about 180 |
| planted fault (function_typical) | as the checkerboard | 4 | about 40 |

The whole run therefore takes about 670 CPU minutes, far over the 150
planned, and the overrun is on the pending list.
