# mesogc datasheet

mesogc is a 256-bit gain-cell eDRAM macro in IHP SG13G2, organised as 16
words of 16 bits, for the flow-counter buffer of a switch chip. Each bit is a
two-transistor cell: an sg13_hv write device charges a 1.8 by 1.8 um cap_cmim
storage node, and the node drives the gate of an sg13_lv read device on the
read bitline. A read is sensed against a replica reference line, in one
5 ns cycle in fast mode or in three cycles in low-power mode. The stored
charge leaks, so every word must be rewritten within the refresh interval,
which the refresh controller in rtl/ does for you.

The core runs from 1.08 to 1.32 V and the write wordlines from 3.0 to 3.6 V,
over 0 to 85 C. The drawn array is 140.94 by 57.92 um (8,163 um2).

Every figure below says where it comes from: **extracted** (the drawn array
extracted by Magic with its capacitances, under the periphery's schematics,
in ngspice with the PDK's models), **schematic** (every block from its
schematic with estimated wire loads) or **model** (the real-number model,
with parameters from block runs at the same corner). The runs are listed
under Sources.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | core, 1.08 to 1.32 V |
| VDDS | supply | sense supply, tied to VDD outside the macro |
| VPP | supply | write wordlines, 3.0 to 3.6 V |
| VSS | ground | substrate and ground |
| CLK | in | a rising edge with REN or WEN high starts one operation |
| ADDR[3:0] | in | word address |
| REN, WEN | in | read, write. Both high is a read |
| LP | in | 1 selects the low-power read |
| DIN[15:0] | in | write data |
| DOUT[15:0] | out | read data, held until the next read's data is latched |

## Operation

Every input is registered on the rising edge of CLK. A write and a fast read
take one cycle of 5 ns. A low-power read takes three cycles, with REN high on
its first edge only, and the two edges that follow must have REN and WEN low.
An edge with REN and WEN low is ignored, so it leaves a running low-power read
and the registers alone. DOUT is unknown after power-up until the first read.
After the supplies reach their levels, keep REN and WEN low for 1.2 us, so
that the sense bias settles. A read before that can return wrong data.

The set-up and hold times below were measured on the control block and a
write driver from their schematics (benches/blocks/setup_hold.sp, inputs
through 200 ohm with 0.1 ns edges), between the 50% points of CLK and the
input. A negative hold time means that the input may change that long before
the edge. They come from the control block of commit c44175d and were not
measured again on the current one, whose registers and clock gating changed
since (Sources, below).

| Input | Set-up, worst corner | Hold, worst corner |
|---|---|---|
| ADDR | 484 ps (fs_hot) | -156 ps (tt, fast_hot) |
| REN | 484 ps (fs_hot) | -78 ps (fast_hot) |
| DIN | 297 ps (fs_hot) | -62 ps (sf_cold) |

The read timing at each corner is below. CLK to DOUT runs from CLK at 50% to
the later of DOUT0 and DOUT15 at 50%, and access from the selected RWLB at
50%, each the worse of both DOUT polarities. The limits are the
specification's: a fast access of 4.0 ns and a low-power access of 10 ns at
every corner.

| Corner | Process, VDD, VPP, temperature | CLK to DOUT, fast | CLK to DOUT, low-power | Access, fast | Model | Access, low-power | Model |
|---|---|---|---|---|---|---|---|
| tt | tt, 1.20 V, 3.3 V, 27 C | 2.48 ns | 3.43 ns | 1.265 ns | 1.230 ns | 2.211 ns | 2.169 ns |
| slow_cold | ss, 1.08 V, 3.0 V, 0 C | 3.94 ns | 5.37 ns | 1.966 ns | 1.903 ns | 3.412 ns | 3.345 ns |
| fast_hot | ff, 1.32 V, 3.6 V, 85 C | 1.84 ns | 2.62 ns | 0.965 ns | 0.947 ns | 1.755 ns | 1.759 ns |
| sf_cold | sf, 1.08 V, 3.6 V, 0 C | 3.08 ns | 4.18 ns | 1.550 ns | 1.499 ns | 2.644 ns | 2.604 ns |
| fs_hot | fs, 1.08 V, 3.0 V, 85 C | 3.19 ns | 4.45 ns | 1.632 ns | 1.568 ns | 2.899 ns | 2.831 ns |

CLK to DOUT and access are extracted; the model columns are the model's.
A fast read's DOUT is valid 3.94 ns after CLK at the worst corner, so you can
register it on the next edge. A low-power read's DOUT can take up to 5.37 ns,
so register it on the third edge after its own.

![Access time at each corner](datasheet_access.png)

![Read waveforms](datasheet_read.png)

The plot shows a fast read and a low-power read of a word of ones at tt. The
selected RWLB falls, RBL0 falls with the cell's current and RREF at about 0.6
of its rate (295 and 180 mV by SE in the fast read), and the replica timing
bitline RTBL trips and ends the read pulse.
SE fires from the return of the replica wordline, in low-power mode after a
further delay, so in both modes the pulse has ended when SE fires and the
lines hold their difference. RWLB is back 0.11 to 0.25 ns before SE at every
corner.

## Sense current and energy

The read bench writes the ones word at row 15 and the zeros word at row 0,
which differ in every address bit, and reads them in turn: r1, the ones word
after a fast read of the zeros word; r2, the zeros word; r3, the ones word in
low-power mode after the fast r2; r4, the zeros word in low-power mode after
r3; and r5, the ones word in fast mode after the low-power r4. Each read's
cycle also takes the next read's address, so all four address lines flip
twice in every read.

The sense current of a low-power read, averaged over its three cycles, is
compared with a fast read's of the same word over its one cycle, for the ones
word (r3 against r1) and the zeros word (r4 against r2); the worse of the two
is the figure, and the ones word's pair is the worse at every corner. Both
counts hold the precharge restore and the bias current. The energy is the
charge of every supply over one read, times its voltage (extracted). The
fast read's figure is the worst of r1, r2 and r5, which is r5 at every
corner, and the low-power read's the worse of r3 and r4, which is r3.

| Corner | Low-power sense current over fast, r3 against r1 (limit 30%) | r4 against r2 | Energy, fast read (r5) | Energy, low-power read (r3) |
|---|---|---|---|---|
| tt | 27.9% | 27.3% | 3.77 pJ | 3.70 pJ |
| slow_cold | 25.6% | 25.3% | 3.38 pJ | 3.11 pJ |
| fast_hot | 29.1% | 28.8% | 4.40 pJ | 4.55 pJ |
| sf_cold | 26.8% | 26.4% | 3.21 pJ | 3.07 pJ |
| fs_hot | 27.1% | 26.6% | 3.10 pJ | 3.02 pJ |

The specification limits the fast read to 4 pJ at tt, and the worst fast
read, r5, takes 3.77 pJ. r1 takes 3.75 pJ and r2, the zeros word, 3.14 pJ.

`make read-energy` splits r5 by block, with a supply source for each block
in a copy of the read bench's deck (extracted, tt, `signoff sim` on commit
9ebf20d, 2026-12-28):

| Block and supply | Charge |
|---|---|
| sense amplifiers, VDDS | 1.07 pC |
| bias, VDDS | 0.06 pC |
| control, VDD | 0.92 pC |
| sense amplifier outputs and DOUT loads, VDD | 0.57 pC |
| precharge, VDDS | 0.25 pC |
| row decoder, VDD | 0.27 pC |
| array, level shifters and write drivers | under 0.01 pC |
| total | 3.14 pC, 3.77 pJ |

The sixteen 20 fF DOUT loads take about 0.38 pC of the outputs' share, so
about a tenth of the read's energy goes to the outputs you load.

## Retention and refresh

Retention is the time that a cell holds its data, with its write bitline at
the opposite level, until the signal at SE falls to six sense offset sigmas.
At fast_hot, the corner that binds, the transistor benches hold 40 mismatch
samples for 20 us and for 100 us: the sigma of the offset over the worse
signal of a word stays at 0.098 (fast mode) and 0.082 (low-power mode) after
20 us and 0.099 after 100 us, against 1/6, so every sampled cell holds both
values for 100 us or more (extracted).

The model gives retention against temperature from the storage node's
leakage, fitted at 0, 27, 45, 65 and 85 C, the written levels and the
six-sigma signal. With the fast_hot parameters it is 46.5 ms at 0 C, 35.6 ms
at 27 C and 1.52 ms at 85 C. At the other corners at 85 C the model gives
6.91 ms (tt), 23.1 ms (slow_cold), 8.64 ms (sf_cold) and 3.08 ms (fs_hot).
At fs_hot and fast_hot one extracted cell held at 85 C keeps its data for
3.22 ms and 1.52 ms.

Each read of a row lowers its stored ones by a few microvolts at fast_hot (the
model's cell run gives 6.6 uV), so the refresh controller also refreshes a row
after 256 reads. Refresh every row at least
every 20 us at 85 C. The refresh controller does so with a 5 ns clock, with
the longest interval at 19.665 us under full traffic. It counts cycles, so a
slower clock lengthens the interval in proportion.

![Retention against temperature](datasheet_retention.png)

## Function and margins

A checkerboard and its inverse were written and read back without error in
both modes at every corner, and the same four patterns at tt (extracted, 20
runs, 0 bits in error). The read-bitline signal at SE is at least six sense
offset sigmas: over 40 mismatch samples, the sigma of the offset over the
worse signal of a word is 0.094 in fast mode and 0.087 in low-power mode at
fast_hot, and 0.074 and 0.061 at slow_cold, against 1/6 (extracted). The
worst fast-mode signal of a word at fast_hot was 101 to 116 mV for a '1' and
84 to 94 mV for a '0'. The bias reference settles within 593 ns of a supply
ramp at every corner (schematic, limit 1 us).

## Refresh controller

The refresh controller (rtl/refresh_controller.sv) sits between your port and
the macro and keeps every row within the refresh interval. It refreshes a row
by a fast read, an edge on which DOUT is registered, and a write-back, when the
row has gone 3,900 cycles without a restore or has been read 256 times, and
stalls your port (user_stall) meanwhile. A write of yours restores its row.

| Figure | Limit | Value | Source |
|---|---|---|---|
| failed checks in the testbench | 0 | 0 | model, Icarus |
| outputs unknown after reset | 0 | 0 | Icarus |
| longest time between restores of a row | 20 us | 19.665 us | model, Icarus |
| setup slack, slow and fast corners, 5% derate | 0 ns or more | 0.442 ns | routed, OpenROAD |
| hold slack, slow and fast corners, 5% derate | 0 ns or more | 0.114 ns | routed, OpenROAD |
| clock period | 5 ns | 5 ns | OpenROAD |
| violations after detailed routing | 0 | 0 | OpenROAD |

The controller takes about 2,300 cells of sg13g2_stdcell (389 flip-flops) and
39,200 um2 at 54% utilization, about five times the array.

## Layout

![gc_array layout](gc_array_layout.png)

## Sources

| Figures | Run |
|---|---|
| CLK to DOUT, access, sense current and energy | the whole CI run on commit 943eb1c, 2026-12-28, extracted |
| model access and retention | the same |
| function, signal and retention shares, bias start-up | the same |
| refresh controller | the same |
| set-up and hold | benches/blocks/setup_hold.sp at every corner, schematic, commit c44175d, 2026-12-27, not rerun on the current control block |
| energy split by block | `make read-energy` at tt, `signoff sim` on commit 9ebf20d, 2026-12-28, extracted |
| read waveforms | the read bench at tt of the same CI run, rerun with its waveforms written (`make datasheet-plots`) |

The README gives the cost of that run.
