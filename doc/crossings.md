# Crossings

The locked corners pair slow MOS with cold, low supplies and the worst-case passives, and fast MOS with hot, high supplies and the best-case passives. The specification's ranges (VDD 1.08 to 1.32 V, VPP 3.0 to 3.6 V, 0 to 85 C) also allow combinations that no locked corner reaches. Each block's shortest testbench under benches/blocks/ is run once at each of these crossings, outside CI, to show that no block stops working or misses its budget between the corners.

## Running the crossings

`make crossings` runs every testbench below at every crossing, one run after another, and fails at the end if any run failed. One run can be repeated by hand with the block runner, for example:

```
tclsh tools/bench/block.tcl column -name write_hot -process ss -vdd 1.32 -temp 85 -res wcs -cap wcs -vpp 3.0
```

The run deck and its log are written to build/blocks/BENCH_NAME/. A run fails on any ngspice error, including a failed operating point.

## Crossings

| Name | MOS | VDD | Temperature | Resistors and capacitors | VPP | Case |
|---|---|---|---|---|---|---|
| ss_cold | ss | 1.08 V | 0 C | typical | 3.0 V | slow and cold without the passive skew of slow_cold |
| ff_hot_low | ff | 1.08 V | 85 C | typical | 3.0 V | fast and hot at the low supplies |
| ss_passives_bcs | ss | 1.08 V | 0 C | bcs | 3.0 V | slow MOS against the best-case passives |
| ff_passives_wcs | ff | 1.32 V | 85 C | wcs | 3.6 V | fast MOS against the worst-case passives |
| write_hot | ss | 1.32 V | 85 C | wcs | 3.0 V | write level, highest '1' against the lowest VPP, hot |
| write_cold | ss | 1.32 V | 0 C | wcs | 3.0 V | write level, as write_hot but cold |

The testbenches are bias, sense_amp, wl_shifter, control (with the row decoder) and column (array column with precharge, write driver and level shifter) at the first four crossings, and column alone at the two write crossings.

## Budgets

| Testbench | Figure | Budget |
|---|---|---|
| bias | settling from VDDS at 90% to the tail current within 5%, 0.1 us and 100 us ramps | 1000 ns (bias start-up row) |
| sense_amp | the four reads (fast and low-power, '1' and '0') | all correct |
| sense_amp | gm/ID of the input pair, fast and low-power | 10 to 20 S/A |
| sense_amp | SE to DOUT, worst of the four reads | 0.96 ns (latch and output 0.6 ns at tt, times 1.6) |
| wl_shifter | pull-down current over PMOS hold current | 3 or more |
| control | SE after RWLB, fast mode | 0.96 ns (0.6 ns at tt, times 1.6) |
| control | SE after RWLB, low-power mode | 4.0 ns (2.5 ns at tt, times 1.6) |
| column | write '1' shortfall below VDD when WWL falls | 50 mV |

The column testbench holds the read pulse at 0.6 ns, so its bitline signals are not the signal at SE and have no budget here.

## Results

These results were taken on the netlists of 2026-12-26 with the 0.5 um tail legs, as schematics. That circuit has the sense amplifier with 0.5 um tail legs, the smaller cancel capacitors, a 3.39/0.65 um input pair and its latch at full width, the bias with its 1u/0.5u diode, the row decoder with its 8 um RWLB pull-up, and the control that turns the tails off three gate delays after SE and holds its five-stage low-power SE chain in fast reads.

| Block | Crossing | Figure | Value | Result |
|---|---|---|---|---|
| bias | ss_cold | settling, fast and slow ramp | 203 ns, before 90% | pass |
| bias | ff_hot_low | settling, fast and slow ramp | 240 ns, before 90% | pass |
| bias | ss_passives_bcs | settling, fast and slow ramp | 171 ns, before 90% | pass |
| bias | ff_passives_wcs | settling, fast and slow ramp | 269 ns, before 90% | pass |
| sense_amp | ss_cold | reads, gm/ID, SE to DOUT | correct, 11.4 and 18.6 S/A, 0.77 ns | pass |
| sense_amp | ff_hot_low | reads, gm/ID, SE to DOUT | correct, 11.1 and 17.2 S/A, 0.52 ns | pass |
| sense_amp | ss_passives_bcs | reads, gm/ID, SE to DOUT | correct, 11.0 and 18.0 S/A, 0.75 ns | pass |
| sense_amp | ff_passives_wcs | reads, gm/ID, SE to DOUT | correct, 11.2 and 17.3 S/A, 0.39 ns | pass |
| wl_shifter | ss_cold | latch ratio, with rshunt | 5.01 | pass |
| wl_shifter | ff_hot_low | latch ratio | 7.31 | pass |
| wl_shifter | ss_passives_bcs | latch ratio, with rshunt | 5.01 | pass |
| wl_shifter | ff_passives_wcs | latch ratio | 9.95 | pass |
| control | ss_cold | SE after RWLB, fast and low-power | 0.64 ns, 2.56 ns | pass |
| control | ff_hot_low | SE after RWLB, fast and low-power | 0.57 ns, 2.01 ns | pass |
| control | ss_passives_bcs | SE after RWLB, fast and low-power | 0.64 ns, 2.56 ns | pass |
| control | ff_passives_wcs | SE after RWLB, fast and low-power | 0.50 ns, 1.62 ns | pass |
| column | ss_cold | write '1' shortfall | 3.7 mV | pass |
| column | ff_hot_low | write '1' shortfall | 3.6 mV | pass |
| column | ss_passives_bcs | write '1' shortfall | 3.9 mV | pass |
| column | ff_passives_wcs | write '1' shortfall | 3.5 mV | pass |
| column | write_hot | write '1' shortfall | 3.5 mV | pass |
| column | write_cold | write '1' shortfall | 3.6 mV | pass |

Settling is given for the fast ramp. A negative settling time means that the tail current was within 5% of its final value before VDDS reached 90%, and the slow ramp does so at every crossing. The SE to DOUT delay is the worst of the four reads, which is the fast read of a '0' at every crossing. The column's shortfall is the same with the other cells of the column at '0' and at '1'.

The wl_shifter testbench stops with "timestep too small" at the operating point at ss_cold and ss_passives_bcs, with the trouble at the storage node sn0. The storage nodes on the shifter's wordline are held only by the write devices, which are off at the operating point, so at 0 C with slow MOS their conductance is too small for the solver. Both runs converge with `-option rshunt=1e12`, which places a 1e12 ohm resistor from every node to ground. That shunt only helps the solver, because it draws about 1 pA at VDD. At ff_hot_low, where the testbench converges without it, the shunt changed none of the printed figures. The shunted runs are kept in build/blocks/ under the crossing name with the suffix _rshunt. The wl_shifter testbench stopped in the same way at the locked corner slow_cold and converged at sf_cold, so the testbench now sets the shunt itself. Every other run, including sense_amp and control at every crossing, converged without the shunt.

The control testbench contains no resistor or capacitor of the kit, so its figures are the same at ss_cold and ss_passives_bcs. When these runs were made, the control testbench ran its transient twice, once for its .tran line and once for the run in its .control block, and the second pass printed its timing differences as failed; the figures above are from the first pass. Its control block now ends with quit.
