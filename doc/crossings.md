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

| Block | Crossing | Figure | Value | Result |
|---|---|---|---|---|
| bias | ss_cold | settling, fast and slow ramp | 193 ns, before 90% | pass |
| bias | ff_hot_low | settling, fast and slow ramp | 233 ns, before 90% | pass |
| bias | ss_passives_bcs | settling, fast and slow ramp | 163 ns, before 90% | pass |
| bias | ff_passives_wcs | settling, fast and slow ramp | 256 ns, before 90% | pass |
| sense_amp | ss_cold | operating point | did not converge | fail (simulator) |
| sense_amp | ff_hot_low | reads, gm/ID, SE to DOUT | correct, 11.2 and 17.3 S/A, 0.52 ns | pass |
| sense_amp | ss_passives_bcs | reads, gm/ID, SE to DOUT | correct, 10.9 and 17.9 S/A, 0.76 ns | pass |
| sense_amp | ff_passives_wcs | reads, gm/ID, SE to DOUT | correct, 11.3 and 17.4 S/A, 0.39 ns | pass |
| wl_shifter | ss_cold | operating point | did not converge | fail (simulator) |
| wl_shifter | ff_hot_low | latch ratio | 7.3 | pass |
| wl_shifter | ss_passives_bcs | operating point | did not converge | fail (simulator) |
| wl_shifter | ff_passives_wcs | latch ratio | 9.95 | pass |
| control | ss_cold | operating point | did not converge | fail (simulator) |
| control | ff_hot_low | SE after RWLB, fast and low-power | 0.62 ns, 2.77 ns | pass |
| control | ss_passives_bcs | operating point | did not converge | fail (simulator) |
| control | ff_passives_wcs | SE after RWLB | not run yet | open |
| column | every crossing | write '1' shortfall | not run yet | open |

A negative settling time means that the tail current was within 5% of its final value before VDDS reached 90%, and the slow ramp does so at every crossing.

The operating points that did not converge fail with "timestep too small" at the initial time point, at 0 C with typical or best-case passives, while the same testbenches converge at slow_cold. This is a convergence failure of the simulator, not of the circuit. A rerun with `-option rshunt=1e12` (1 Tohm from every node to ground, about 1 pA at VDD) converges for wl_shifter at ss_cold, and the reruns of the other failed cases are listed under the same crossing names with the suffix _rshunt.
