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
| control | SE after RWLB, fast mode | 1.00 ns (0.63 ns at tt, times 1.6) |
| control | SE after RWLB, low-power mode | 3.2 ns (2.0 ns at tt, times 1.6) |
| column | write '1' shortfall below VDD when WWL falls | 50 mV |

The column testbench holds the read pulse at 0.6 ns, so its bitline signals are not the signal at SE and have no budget here.

## Results

These results were taken on 2026-12-27 on the netlists of the replica-timed read (commit 82bfc38), as schematics. That circuit has the sense amplifier with the longer preamp loads and the weak latch tail, the bias with its leg switch copied on the drain side, and the control that fires SE from the return of the replica wordline RTWLB. The control and sense_amp testbenches now set a 1e12 ohm shunt themselves (below). The budgets of the control testbench follow its tt figures of 0.63 ns and 2.0 ns, since SE now waits for the replica wordline's return.

| Block | Crossing | Figure | Value | Result |
|---|---|---|---|---|
| bias | ss_cold | settling, fast and slow ramp | 197 ns, before 90% | pass |
| bias | ff_hot_low | settling, fast and slow ramp | 230 ns, 652 ns | pass |
| bias | ss_passives_bcs | settling, fast and slow ramp | 165 ns, before 90% | pass |
| bias | ff_passives_wcs | settling, fast and slow ramp | 264 ns, 788 ns | pass |
| sense_amp | ss_cold | reads, gm/ID, SE to DOUT | correct, 11.9 and 18.6 S/A, 0.91 ns | pass |
| sense_amp | ff_hot_low | reads, gm/ID, SE to DOUT | correct, 11.3 and 16.5 S/A, 0.65 ns | pass |
| sense_amp | ss_passives_bcs | reads, gm/ID, SE to DOUT | correct, 11.4 and 18.0 S/A, 0.90 ns | pass |
| sense_amp | ff_passives_wcs | reads, gm/ID, SE to DOUT | correct, 11.3 and 16.5 S/A, 0.50 ns | pass |
| wl_shifter | ss_cold | latch ratio | 5.01 | pass |
| wl_shifter | ff_hot_low | latch ratio | 7.31 | pass |
| wl_shifter | ss_passives_bcs | latch ratio | 5.01 | pass |
| wl_shifter | ff_passives_wcs | latch ratio | 9.95 | pass |
| control | ss_cold | SE after RWLB, fast and low-power | 0.97 ns, 2.96 ns | pass |
| control | ff_hot_low | SE after RWLB, fast and low-power | 0.63 ns, 2.14 ns | pass |
| control | ss_passives_bcs | SE after RWLB, fast and low-power | 0.97 ns, 2.96 ns | pass |
| control | ff_passives_wcs | SE after RWLB, fast and low-power | 0.47 ns, 1.63 ns | pass |
| column | ss_cold | write '1' shortfall | 3.7 mV | pass |
| column | ff_hot_low | write '1' shortfall | 3.6 mV | pass |
| column | ss_passives_bcs | write '1' shortfall | 3.9 mV | pass |
| column | ff_passives_wcs | write '1' shortfall | 3.5 mV | pass |
| column | write_hot | write '1' shortfall | 3.5 mV | pass |
| column | write_cold | write '1' shortfall | 3.6 mV | pass |

Settling is given for the fast ramp. A negative settling time means that the tail current was within 5% of its final value before VDDS reached 90%, which the slow ramp does at the two cold crossings. The SE to DOUT delay is the worst of the four reads, which is the fast read of a '0' at every crossing. The column's shortfall is the same with the other cells of the column at '0' and at '1'.

With the replica-timed read, the control testbench stopped with "timestep too small" at the operating point at slow_cold, ss_cold and ss_passives_bcs, around the trip latch, and the sense_amp testbench hit a singular matrix in its first operating-point step at tt and ss_cold, at the inner nodes of the bias resistors, before gmin stepping recovered. Both testbenches now set the same 1e12 ohm shunt. With it, the sense_amp testbench at ss_cold moved gm/ID by less than 0.01% and the sense current by 0.2%, and it passes at every locked corner with gm/ID of 10.4 to 12.4 S/A in fast mode and 15.5 to 19.2 S/A in low-power mode.

The wl_shifter testbench stops with "timestep too small" at the operating point at ss_cold and ss_passives_bcs, with the trouble at the storage node sn0. The storage nodes on the shifter's wordline are held only by the write devices, which are off at the operating point, so at 0 C with slow MOS their conductance is too small for the solver. Both runs converge with `-option rshunt=1e12`, which places a 1e12 ohm resistor from every node to ground. That shunt only helps the solver, because it draws about 1 pA at VDD. At ff_hot_low, where the testbench converges without it, the shunt changed none of the printed figures. The shunted runs are kept in build/blocks/ under the crossing name with the suffix _rshunt. The wl_shifter testbench stopped in the same way at the locked corner slow_cold and converged at sf_cold, so the testbench now sets the shunt itself. Every other run, including sense_amp and control at every crossing, converged without the shunt.

The control testbench contains no resistor or capacitor of the kit, so its figures are the same at ss_cold and ss_passives_bcs. When these runs were made, the control testbench ran its transient twice, once for its .tran line and once for the run in its .control block, and the second pass printed its timing differences as failed; the figures above are from the first pass. Its control block now ends with quit.
