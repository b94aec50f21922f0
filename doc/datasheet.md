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
over 0 to 85 C. The drawn array is 138.06 by 57.92 um (7,996 um2).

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

The set-up and hold times below were measured on the control block and a
write driver from their schematics (benches/blocks/setup_hold.sp, inputs
through 200 ohm with 0.1 ns edges), between the 50% points of CLK and the
input. A negative hold time means that the input may change that long before
the edge.

| Input | Set-up, worst corner | Hold, worst corner |
|---|---|---|
| ADDR | 469 ps (slow_cold) | -141 ps (fast_hot) |
| REN | 469 ps (slow_cold) | -78 ps (fast_hot) |
| DIN | 250 ps (slow_cold) | -78 ps (tt) |

TIMING_TABLE

![Read waveforms](datasheet_read.png)

The plot shows a fast read and a low-power read of a word of ones at tt. The
selected RWLB falls, RBL0 falls with the cell's current and RREF at about half
its rate, and the replica timing bitline ends the read pulse. In fast mode SE
fires while the pulse is still on. In low-power mode the pulse ends first,
the lines hold their difference, and SE fires about 1.8 ns after the
wordline.

## Sense current and energy

ENERGY_TABLE

## Retention and refresh

RETENTION_TEXT

![Retention against temperature](datasheet_retention.png)

## Function and margins

A checkerboard and its inverse were written and read back without error in
both modes at every corner, and the same four patterns at tt (extracted, 20
runs, 0 bits in error). The read-bitline signal at SE is at least six sense
offset sigmas: over 40 mismatch samples, the sigma of the offset over the
worse signal of a word is 0.098 in fast mode and 0.069 in low-power mode at
fast_hot, and 0.080 and 0.033 at slow_cold, against 1/6 (extracted). The
worst fast-mode signal of a word at fast_hot was 114 to 140 mV for a '1' and
110 to 128 mV for a '0'. The bias reference settles within 283 ns of a supply
ramp at every corner (schematic, limit 1 us).

## Refresh controller

The refresh controller (rtl/refresh_controller.sv) sits between your port and
the macro and keeps every row within the refresh interval. It refreshes a row
by a fast read, an edge on which DOUT is registered, and a write-back, when the
row has gone 3,900 cycles without a restore or has been read 256 times, and
stalls your port (user_stall) meanwhile. A write of yours restores its row.

| Figure | Limit | Value | Source |
|---|---|---|---|
| failed checks in the testbench | 0 | REFRESH_FAILURES | model, Icarus |
| outputs unknown after reset | 0 | REFRESH_UNKNOWN | Icarus |
| longest time between restores of a row | 20 us | REFRESH_INTERVAL | model, Icarus |
| setup slack, slow and fast corners, 5% derate | 0 ns or more | REFRESH_SETUP | routed, OpenROAD |
| hold slack, slow and fast corners, 5% derate | 0 ns or more | REFRESH_HOLD | routed, OpenROAD |
| clock period | 5 ns | 5 ns | OpenROAD |
| violations after detailed routing | 0 | 0 | OpenROAD |

The controller takes about 2,400 cells of sg13g2_stdcell (389 flip-flops) and
41,200 um2 at 39% utilization, about five times the array.

## Layout

![gc_array layout](gc_array_layout.png)

## Sources

SOURCES_TEXT
