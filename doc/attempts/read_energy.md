# Read energy: attempts

The specification allows 4 pJ for a fast read of one word at tt and 1.2 V.
The read bench measures the charge drawn from VDD, VDDS and VPP over each
read's cycle, CLK edge to the next edge, times its voltage. Attempts 1 to 6
were judged on the first fast read of the ones word alone (rows 15 and 14,
which differ in A0 only, after a fast read), which flips all 16 outputs from
0 to 1 into their 20 fF loads. From attempt 7 on, the row takes the worst of
the bench's three fast reads (section "The worst fast read" below). Every
figure comes from that bench at tt, started from the settled bias, with the
array named in each line.

## Where the charge went

With the bias settled, the first cut drew 2.23 pC from VDDS and 2.22 pC from
VDD, 5.34 pJ (schematic array with estimated wires, `signoff sim
signoff/mesogc.toml read --corner tt`, 2026-12-26). The waveforms of that
read showed the tails on from 20.78 ns to 22.91 ns after the clock edge at
20 ns, SE at 22.04 ns, and RWLB back high at 22.39 ns. The rest of the VDDS
charge was the latch's evaluation and reset, and the restore of RREF and the
'1' bitlines. The VDD charge was split with separate meters in copies of the
top netlist: the control block 1.40 pC, the row decoder 0.31 pC, and the
sense amplifiers' output latches and DOUT drivers 0.55 pC, of which the
output loads take 0.38 pC.

## Attempt 1: tails off at SE, faster wordline return

The tails were turned off three gate delays after SE instead of at the end
of the read, and the RWLB pull-up of the row driver was doubled (8 um) so
that the pulse ends sooner after RP falls. The tails were on 1.6 ns instead
of 2.13 ns. Result: 5.14 pJ, lp_current 24.1% (schematic array with
estimated wires).

## Attempt 2: shorter tails-first stage, idle low-power chain

The precharge release followed the tails by one short delay stage (about
0.15 ns) instead of a full one (0.5 ns), and the eight stages of the
low-power SE delay were held low in fast reads. Result: 4.79 pJ, lp_current
26.8% (schematic array with estimated wires). On the extracted array the
short stage let RBL fall 75 mV before RWLB fell, the fault that the tails-first
order exists to prevent, and column 15 read a stored '1' wrong, so that stage
was taken back. The idle low-power chain was kept.

## Attempt 3: shorter tail legs, smaller latch, shorter low-power wait

The tail legs and the bias diode that they mirror went from 1 um to 0.5 um
long at the same W/L, a quarter of the gate area, so the MOS capacitors that
cancel their kick on VBN shrank to a quarter too. The latch devices were
halved in width, and the low-power SE delay lost three of its eight stages
(access_lp 2.23 ns at tt against 10 ns). The array was extracted, with 13
reference fingers a row. Result: 4.72 pJ (VDDS 1.79 pC, VDD 2.15 pC),
lp_current 21.4%, and VBN at SE within 6 mV of its settled 0.397 V over the
five reads.

The halved latch raised one fast_hot sample's offset sigma from 10.7 to
14.3 mV in sense_margin, which left its '0' signal only 6.7 sigmas clear, so
the latch went back to its first sizes. With that, the read gave 4.98 pJ and
lp_current 22.3% (extracted array, tt, `signoff sim signoff/mesogc.toml read
--corner tt`, 2026-12-26). That is the circuit now in the netlists.

Without the cancelling capacitors the same circuit gave 4.02 pJ on the
schematic array, but VBN sagged 32 to 38 mV by SE, so the tails ran well
below their current. That saving came from a weaker preamp and was not taken.

## State

The row is missed at 4.98 pJ (extracted array, tt) and stands in the pending
list. At least a further 0.85 pC must go. The candidates, none tried yet, are a
fast-mode tail current about 25% lower with the pair width and the loads
scaled to keep gm/ID and the load drop, with the offset that the smaller
pair adds checked at fast_hot; line drivers sized to their loads (the six
buffers' own capacitance is about 0.14 pF by estimate); and a control block with fewer
toggling nodes each read.

## After the attempts

The fast tail then lost half a leg so that the preamp pair clears the gm/ID
band by 0.5 S/A at every corner, with the pair at 3.23 um, and the reference
count went to 16 fingers a row. The read gave 4.89 pJ and lp_current 23.7% at
tt in the whole CI run on the commit "Run the margin benches' macro with the
drivers of rows 12 to 15 only…" (2026-12-26). That change was made for the
gm/ID band, not counted as an attempt, and the row stays missed.


## Attempt 4: replica-timed read

This attempt changed the design instead of trimming it: the pulse was ended
by the trip detector through a short loop and SE fired from the return of the
replica wordline RTWLB, so the pulse always ends before SE. Each step below was
measured with `make read-energy`, the read deck at tt with a supply source for
each block (extracted array, settled bias), in a copy of the tree at that
step, 2026-12-26. The first row is the circuit of the attempts above.

| Step | Control | Decoder | Precharge | Sense and bias | Outputs | Energy |
|---|---|---|---|---|---|---|
| circuit of attempt 3 with the half leg off | 1.25 pC | 0.33 pC | 0.38 pC | 1.56 pC | 0.55 pC | 4.89 pJ |
| pulse ended from the trip detector, SE from RTWLB's return, legs switched at the drain without cancel capacitors | 1.13 | 0.34 | 0.33 | 2.00 | 0.55 | failed VBN: 18 mV above its settled level at SE |
| legs switched at both ends, one source finger to one to four drain fingers | 1.11 | 0.34 | 0.31 | 1.68 | 0.55 | 4.79 pJ |
| tails off three gates after SE, tail drivers sized to their lines | 1.11 | 0.35 | 0.30 | 1.64 | 0.55 | 4.75 pJ |
| tails, pair and loads scaled to three quarters at the same gm/ID and load drop | 1.08 | 0.35 | 0.30 | 1.36 | 0.55 | 4.37 pJ |
| short tails-first wait, third timing device, precharge drivers halved | 1.06 | 0.35 | 0.25 | 1.22 | 0.56 | 4.14 pJ |
| precharge released as RWLB falls | 1.07 | 0.35 | 0.26 | 1.22 | 0.57 | 4.14 pJ |
| replica wordline driver at a quarter, trip detector at 3 um against 0.3 um | 1.05 | 0.26 | 0.24 | 1.20 | 0.56 | 3.98 pJ |
| tail drivers' NMOS and replica driver's PMOS stronger | 1.05 | 0.27 | 0.24 | 1.18 | 0.57 | 3.96 pJ |

In the waveforms of the last step at tt the tails
are on from 0.62 ns to 2.1 ns after the clock edge, RWLB is low for 0.53 ns,
a '1' bitline has fallen 0.29 V when the pulse ends and holds there, SE fires
0.15 ns after RWLB is back, and the tails turn off 0.2 ns after SE. The
read bench at every corner (`signoff sim signoff/mesogc.toml read`, same
circuit) gave the pulse ending 0.11 to 0.25 ns before SE and lp_current of
25.8 to 26.6%.

A split of the control block's supply into three groups in a copy of the
netlist gave 0.18 pC for the clock gating and input registers, 0.52 pC for the
six line drivers with their lines (TAILEN, TAILF, PREB, PREBF, RP and SE) and
0.37 pC for the sequencing gates, so the lines and their drivers are where the
control block's charge goes.

Not taken, each for the reason given:
- a further fifth off the tails, which the gm/ID program sizes with a 1 um
  pair (2.83 um2 against 2.32), whose larger gate charge the tails-first wait
  and the bitline slew would have to absorb, and which the 40-sample rows
  could not be rerun for before it was taken;
- a timing capacitor smaller than 1.9 um a side, or a fourth timing device,
  which the array's layout script does not draw (doc/failures.md);
- a smaller RREF capacitor, whose restore is the largest precharge item
  (about 0.17 pC), because it holds RREF against the word's data (R4).

### Why it was not taken

The signal rows failed it. Two sense_margin samples at fast_hot (`signoff sim
signoff/mesogc.toml sense_margin --corner fast_hot --samples 2`) gave an
offset sigma over the 16 amplifiers of 13.2 and 17.7 mV in fast mode, where
the landed circuit's model bench takes 12.5 mV at fast_hot, and worst signals of 87 to
91 mV for a '0' and 114 to 120 mV for a '1', where the landed circuit's 40
samples gave 110 to 128 mV and 114 to 140 mV. Sample 2 then had a '0' signal
under six of its offset sigmas, so it printed no share and the row fails. Two
causes were found. At fast_hot the short loop ends the pulse 0.38 ns after
RWLB falls, earlier than the fixed SE delay of the landed circuit (0.45 ns),
so less signal develops. The pair scaled to three quarters of the current
has a quarter less gain-bandwidth, and the same two samples with the pair
and loads at their landed sizes gave 11.7 and 14.5 mV, the second with a
share of 0.169. SE one short delay later (about 0.1 ns) left sample 2 at
17.0 mV. A longer pulse (two timing devices) and the landed pair would restore
the signal, but by the split above they add about 0.4 pJ at tt. The offset
trials of the margin benches were also made to hold the lines from the
pulse's end to SE, as the bitlines do in a replica-timed read; for the landed
circuit, whose pulse runs past SE, they ramp to SE as before.

### State

The netlists keep the landed circuit, and the row stays missed at 4.89 pJ in
the pending list. What the fourth attempt showed is kept for the next one:
the kick cancellation by source and drain leg switches (VBN at SE within 5 mV
of its settled level at tt), the precharge released as RWLB falls, the
quarter-size replica driver (0.09 pC), and the pulse's end timed from the
trip detector. The next attempt has to restore the signal at fast_hot at the
same charge, for example with RREF falling faster relative to a '1' bitline
to lift the weaker '0' signal (the '1' signal is 25 mV the stronger), or a
pulse that tracks the cell current with less fixed loop delay.


## Attempt 5: a larger load drop and a weak latch tail

This attempt keeps the fourth attempt's timing, tails and pair and answers
the offset at fast_hot inside the sense amplifier. The fourth attempt's
circuit was first restored, and it gave 3.96 pJ again with the same split by
block (`make read-energy`, tt, extracted array, settled bias, 2026-12-27).

### Where the offset came from

The margin bench's offset trials were run on the sense amplifier alone at
fast_hot, with the trial timing, common mode and VBN of the fourth attempt's
sample 1. With nominal devices, 20 mV was put in series with one gate of each
matched pair in turn, and the amplifier's offset moved by the fraction of it
in the table. The threshold sigmas follow from the kit's mismatch
coefficients.

| Device pair | Offset per unit of gate offset | Sigma of the pair's threshold difference | Offset sigma from the pair |
|---|---|---|---|
| input pair, 2.90 by 0.8 um | 1.06 | 3.6 mV | 3.8 mV |
| latch input devices, 2 by 0.3 um | 0.85 | 7.1 mV | 6.1 mV |
| latch cross-coupled NMOS, 1.5 by 0.3 um | 0.93 | 8.2 mV | 7.7 mV |
| latch cross-coupled PMOS, 1 by 0.2 um | 0.39 | 7.0 mV | 2.7 mV |

The latch carries about seven eighths of the variance, because the preamp
gives a gain of only about 1.2 at SE at fast_hot. That gain is gm/ID times
the load drop, and the drop is 0.13 V there. SE 0.15 ns later moved the latch
inputs' factor only from 0.85 to 0.80, so the preamp has settled by SE and a
later SE would buy little.

The same trials under the mismatch of sample 2 (its seed, with VBN held at
its level at SE) gave 16.6 mV for the fourth attempt's amplifier, against
17.7 mV in sense_margin, and the figures below for the changes tried.

| Change to the fourth attempt's amplifier | Fast-mode offset sigma, sample 2 |
|---|---|
| none | 16.6 mV |
| loads half as long again | 14.5 mV |
| loads twice as long | 14.4 mV |
| loads half as long again, latch input devices twice as wide | 15.6 mV |
| loads half as long again, cross-coupled devices twice as wide | 12.2 mV |
| loads half as long again, latch tail 0.3 by 0.2 um instead of 0.5 by 0.13 um | 12.2 mV |
| loads half as long again, latch tail 0.3 by 0.3 um | 11.7 mV |
| loads half as long again, latch tail 0.3 by 0.5 um | 10.8 mV |
| landed loads, latch tail 0.3 by 0.3 um | 15.0 mV |

Loads twice as long settle too slowly to give more gain by SE. Wider latch
input devices load the preamp's outputs when SE fires and lose more gain
than their area gains. A weak latch tail lets the input devices integrate
the preamp's difference at a low current density before the cross-coupled
devices take over. The trials hold the tails on, while the macro turns them
off about 0.15 ns after SE. With that turn-off added, the fourth attempt's
amplifier gave 17.2 mV and the one with the 0.3 by 0.3 um tail 11.2 mV, so
the held tails do not flatter the weak latch. These figures came from a
scratch deck built on the margin bench's trial procedures, which is not in
the repository.

### What changed

The four load resistors are half as long again (R 38 um, 3R 114 um), which
raises the load drop at fast_hot from 0.13 to 0.2 V in both modes, and the
latch tail is 0.3 by 0.3 um. Each step was measured with `make read-energy`
in a copy of the tree (tt, extracted array, settled bias, 2026-12-27).

| Step | Control | Decoder | Precharge | Sense and bias | Outputs | Energy |
|---|---|---|---|---|---|---|
| circuit of attempt 4, restored | 1.05 pC | 0.27 pC | 0.24 pC | 1.18 pC | 0.57 pC | 3.96 pJ |
| loads half as long again, cross-coupled devices twice as wide | 1.05 | 0.27 | 0.24 | 1.36 | 0.57 | 4.18 pJ |
| loads half as long again, latch tail 0.3 by 0.3 um | 1.05 | 0.27 | 0.24 | 1.15 | 0.56 | 3.93 pJ |

The wider cross-coupled devices add gate capacitance to the two latch nodes
that swing fully in every read, so they were dropped. The weak latch tail
costs nothing, and the latch draws slightly less.

### Results

The read bench gave the figures below (`signoff sim signoff/mesogc.toml read
--corner C`, extracted array, settled bias, 2026-12-27).

| Corner | Fast access | Low-power access | lp_current | Pulse's end after SE | Fast read energy |
|---|---|---|---|---|---|
| tt | 1.270 ns | 2.700 ns | 26.2% | -0.153 ns | 3.93 pJ |
| fast_hot | 0.977 ns | 2.229 ns | 26.4% | -0.110 ns | |
| slow_cold | 1.972 ns | 4.102 ns | 25.1% | -0.243 ns | |

Two sense_margin samples at fast_hot (`signoff sim signoff/mesogc.toml
sense_margin --corner fast_hot --samples 2`, extracted array, settled bias,
2026-12-27), the same seeds as the fourth attempt's, gave the figures below
beside the fourth attempt's. Signals are the worst of the word in the
direction of the stored data.

| Circuit and sample | Offset sigma, fast | Offset sigma, low-power | '0' fast | '1' fast | '0' low-power | '1' low-power | Share, fast | Share, low-power |
|---|---|---|---|---|---|---|---|---|
| attempt 4, sample 1 | 13.2 mV | 8.8 mV | 87.2 mV | 120.1 mV | 74.0 mV | 154.3 mV | 0.070 | 0.057 |
| attempt 4, sample 2 | 17.7 mV | 11.7 mV | 91.2 mV | 113.8 mV | 79.3 mV | 150.0 mV | none | 0.148 |
| attempt 5, sample 1 | 8.0 mV | 6.2 mV | 80.8 mV | 121.1 mV | 67.1 mV | 153.0 mV | 0.087 | 0.077 |
| attempt 5, sample 2 | 11.2 mV | 9.0 mV | 85.2 mV | 114.8 mV | 73.1 mV | 148.0 mV | 0.138 | 0.109 |

Both samples now clear six offset sigmas, and the weakest signal is 7.6 of
its sample's offset sigmas (sample 2, fast). The '0' signals fell by about 6 mV in both samples and both modes,
which was not traced further, and left the '1' about 35 mV the stronger.
Attempt 5 was not taken on its own, because the next attempt keeps it and
balances the signals.

## Attempt 6: the reference rebalanced and the pair at the program's width

This attempt adds two changes to the fifth. The reference count went from 16
to 18 fingers a row. spice/gc_array.tcl now shifts the first balance by the
fifth attempt's fast_hot signals (118 mV for a '1', 83 mV for a '0') at the
slopes it already holds, and rounds down as before.

The direct simulation of the pair (`make sim-preamp`) failed for the fourth
and fifth attempts, while the program's check (`make check-preamp`) passed.
The pair drew 11.6 uA at tt where its sizing line assumed 12.4 uA, and the
drain-side bias diode tracks the corners differently from the landed one, so
the low-power pair sat at 19.7 S/A at slow_cold, inside the 10 to 20 S/A
band by less than 0.5 S/A. The sizing line now takes the simulated currents
(11.6 and 3.35 uA) and tools/gmid/gmid.tcl the simulated tracking, and the
program gives a pair of 2.72 by 0.8 um (2.18 um2). Both checks then pass,
with the fast pair at 10.56 S/A at fast_hot and the low-power pair at
19.39 S/A at slow_cold in the direct simulation (2026-12-27).

| Step | Control | Decoder | Precharge | Sense and bias | Outputs | Energy |
|---|---|---|---|---|---|---|
| attempt 5 with 18 reference fingers | 1.05 pC | 0.27 pC | 0.26 pC | 1.14 pC | 0.56 pC | 3.94 pJ |
| and the pair at 2.72 um (attempt 6) | 1.05 | 0.27 | 0.26 | 1.14 | 0.56 | 3.94 pJ |

(`make read-energy` in a copy of the tree, tt, extracted array, settled bias,
2026-12-27.) RREF falls further with two more fingers, and its restore adds
0.017 pC to the precharge.

### Results

The read bench gave the figures below (`signoff sim signoff/mesogc.toml read
--corner C`, extracted array, settled bias, 2026-12-27). VBN at SE stayed
within 4.4 mV of its settled level over the five reads at tt. At fast_hot it
rose up to 8.5 mV, and the fourth attempt's circuit gave 8.8 mV there.

| Corner | Fast access | Low-power access | lp_current | Pulse's end after SE | CLK to DOUT, fast | Fast read energy |
|---|---|---|---|---|---|---|
| tt | 1.267 ns | 2.698 ns | 26.4% | -0.153 ns | 2.51 ns | 3.94 pJ |
| fast_hot | 0.973 ns | 2.232 ns | 26.4% | -0.110 ns | 1.85 ns | |
| slow_cold | 1.967 ns | 4.094 ns | 25.1% | -0.243 ns | 3.96 ns | |
| sf_cold | 1.553 ns | 3.243 ns | 25.9% | -0.185 ns | 3.09 ns | |
| fs_hot | 1.641 ns | 3.595 ns | 25.7% | -0.205 ns | 3.24 ns | |

Two samples each of sense_margin at fast_hot and slow_cold (`signoff sim
signoff/mesogc.toml sense_margin --corner C --samples 2`, extracted array,
settled bias, 2026-12-27) gave the figures below, with the same seeds as the
fourth and fifth attempts.

| Corner and sample | Offset sigma, fast | Offset sigma, low-power | '0' fast | '1' fast | '0' low-power | '1' low-power | Share, fast | Share, low-power |
|---|---|---|---|---|---|---|---|---|
| fast_hot, sample 1 | 8.6 mV | 6.5 mV | 96.2 mV | 115.7 mV | 82.8 mV | 147.3 mV | 0.073 | 0.062 |
| fast_hot, sample 2 | 10.7 mV | 8.7 mV | 95.2 mV | 102.7 mV | 73.1 mV | 135.7 mV | 0.113 | 0.096 |
| slow_cold, sample 1 | 4.7 mV | 3.9 mV | 97.1 mV | 112.3 mV | 76.5 mV | 148.9 mV | -0.043 | -0.043 |
| slow_cold, sample 2 | 6.0 mV | 5.5 mV | 96.7 mV | 98.7 mV | 71.1 mV | 131.1 mV | -0.053 | -0.073 |

The weakest signal is 8.4 of its sample's offset sigmas (fast_hot, sample
2, low-power), where the fourth attempt's was 5.2. Two further samples at
fast_hot with another draw (`signoff sim signoff/mesogc.toml sense_margin
--corner fast_hot --samples 2 --seed 7`, extracted array, settled bias,
2026-12-27) gave offset sigmas of 7.3 and 5.9 mV fast and 6.1 and 4.6 mV
low-power, and worst signals of 95.2 and 98.1 mV for a '0' and 107.6 and
98.8 mV for a '1' in fast mode, and 80.1 and 83.0 mV for a '0' in low-power
mode. Two retention samples at
each of fast_hot and slow_cold (`signoff sim signoff/mesogc.toml retention
--corner C --samples 2`, extracted array, settled bias, 2026-12-27) gave
these worst signals after the holds.

| Corner and sample | '0' after 20 us, fast | '1' after 20 us, fast | '0' after 20 us, low-power | '1' after 20 us, low-power | '0' after 100 us, fast | '1' after 100 us, fast | Shares (fast, low-power, 100 us) |
|---|---|---|---|---|---|---|---|
| fast_hot, sample 1 | 92.8 mV | 118.7 mV | 84.1 mV | 149.3 mV | 91.7 mV | 113.6 mV | 0.076, 0.061, 0.077 |
| fast_hot, sample 2 | 92.2 mV | 105.6 mV | 74.4 mV | 137.2 mV | 91.6 mV | 102.5 mV | 0.117, 0.094, 0.118 |
| slow_cold, sample 1 | 95.9 mV | 117.4 mV | 77.9 mV | 152.3 mV | 93.3 mV | 117.4 mV | -0.044, -0.042, -0.045 |
| slow_cold, sample 2 | 96.2 mV | 103.0 mV | 71.4 mV | 133.8 mV | 95.6 mV | 102.9 mV | -0.044, -0.072, -0.044 |

The four checkerboard runs at tt (`signoff sim signoff/mesogc.toml
checkerboard --corner tt -j 2`, extracted array, settled bias, 2026-12-27)
read every bit right, and VBN at SE stayed within 4.4 mV of its settled
level in every read.

The array with 18 fingers passed the kit's DRC and LVS (`signoff run
signoff/gc_array.toml --only drc,lvs`, 2026-12-27) and grew to 140.94 by
57.92 um.

The read bench's deck at slow_cold was rerun by hand with its waveforms
written out. In the first fast read the tails turn on 1.11 ns after CLK, the
precharge is released at 1.69 ns, RWLB falls at 2.00 ns and is back at 2.76
ns, SE fires at 3.00 ns, and the tails turn off at 3.35 ns. A '1' bitline has
fallen 0.27 V by SE and 0.28 V 0.3 ns later, the preamp's outputs are 0.29 V
apart at SE, and VBN is 2.7 mV above its level at CLK. When SE falls, the
latch's reset lifts both preamp outputs about 0.29 V above VDDS through the
latch input devices' gates. They are back within 5 mV of VDDS 0.7 ns later,
0.54 ns before the next read's tails turn on.

### State

Attempt 6 meets the read energy at 3.94 pJ and the read pulse at all five
corners, with lp_current at most 26.4% and both gm/ID checks passing
(extracted array, settled bias), and it is in the netlists. Before it was
taken, these were run on it (2026-12-27):

- the model bench at every corner (`signoff sim signoff/mesogc.toml model
  --corner C`), with model_fast of 1.72 to 4.11% and model_lp of 0.59 to
  1.72%, and model/fast_hot.params kept from its fast_hot run with the cold
  leakage fix (`make model-params`);
- the controller through the flow with the DOUT input delay at 3.97 ns
  (`make flow`), with 0.447 ns of set-up slack, 0.110 ns of hold slack and no
  routing violations;
- the read bench at sf_cold and fs_hot again, which gave the figures above;
- the checkerboard at slow_cold and fs_hot, both patterns and both modes
  (`signoff sim signoff/mesogc.toml checkerboard --corner C`), with no bit
  in error and VBN at SE within 1.9 to 3.5 mV of its settled level. The runs
  at fast_hot and sf_cold ran out of their 30 minutes on a machine loaded
  with three times as many runs as cores, and were left to the whole CI.

The 40-sample signal and retention rows at slow_cold and fast_hot, which only
the whole CI runs, judge it there (README).

The whole CI run on commit 76565c5 (2026-12-27, extracted array) met every
row with it: 3.94 pJ at tt, the pulse ending 0.110 to 0.243 ns before SE at
every corner, no bit in error in the 20 checkerboard runs, and sigmas of
offset over signal of 0.085 (fast) and 0.082 (low-power) at fast_hot, 0.068
and 0.058 at slow_cold, and 0.087, 0.081 and 0.088 after the holds, against
1/6. VBN still moved 7.9 mV at SE in the fast reads at fast_hot. That run took
8,135 s, past the 120 minutes that CI allows, so the attempt was taken out
again (commit bfdefc7). Two retention samples at fast_hot of each circuit,
run side by side afterwards (`signoff sim`, 2026-12-27), took 288 and 284 s a
macro run with attempt 6 against 298 and 292 s with the landed circuit, so
the long run came from the machine's speed on the day and not from the new
amplifier (doc/failures.md). Attempt 6 is back in the netlists. The whole CI
run on commit c44175d (2026-12-27, extracted array) met every row with it
again: the read bench gave the same figures, and the sigmas of offset over
signal were 0.085 and 0.082 at fast_hot, 0.067 and 0.058 at slow_cold, and
0.087, 0.081 and 0.088 after the holds.

## The worst fast read

The energy row was met at 3.94 pJ on one read, the fast read of the ones word
at row 15 after a fast read of the zeros word at row 14. Other ordinary fast
reads of the same word drew more, so the read bench now reads rows 15 and 0,
which differ in every address bit, and takes the worst of its three fast
reads (commit da058f8). Each read's cycle holds the back half of its own
address change (register slave, AQ, complements, predecoders and the row
gates' inputs) and the front half of the next operation's (hold delays and
register master), so every read now flips all four address lines twice. r5
follows a low-power read. With the circuit of attempt 6 (`signoff sim
signoff/mesogc.toml read --corner tt` and `make read-energy`, extracted array,
settled bias, 2026-12-28):

| Read | Energy | Control | Decoder | Outputs | Sense amplifiers | Bias | Precharge |
|---|---|---|---|---|---|---|---|
| r1, ones after fast zeros | 4.14 pJ | 1.183 pC | 0.302 pC | 0.565 pC | 1.079 pC | 0.064 pC | 0.256 pC |
| r2, zeros after fast ones | 3.55 pJ | 1.089 | 0.369 | 0.175 | 1.091 | 0.064 | 0.169 |
| r5, ones after low-power zeros | 4.36 pJ | 1.247 | 0.298 | 0.565 | 1.180 | 0.064 | 0.283 |

lp_current was 28.97% at tt, from the steady pair (r4 against r2).

A split of the control block into groups of gates, each on a supply of its
own, in a copy of the energy deck (2026-12-28) put the mode change's 0.064 pC
of control charge in r5 on PREBF, which dropped low for 0.4 ns between LQ's
fall and the precharge release, and the 0.10 pC of sense charge on the
bypass devices of the loads, whose gates LPQ pulled down at the read's start.

## Attempt 7: mode-independent idle state

The loads' bypass (LPQ) and the fast precharge legs (PREBF) now follow a
low-power hold that rises with RD in a low-power read and falls four slow
stages after the read ends, once leg 0 has restored the lines. Between reads
both sit in the same state in either mode, so the read after a mode change
pays nothing for it. The hold starts from RD rather than BUSY, because BUSY
rose as LQ fell at a low-power to fast change and the hold's NAND had no
margin against a pulse there.

| Corner | r1 | r5 | lp_current | Worse pair |
|---|---|---|---|---|
| tt | 4.13 pJ | 4.16 pJ | 29.20% | r3 against r1 |
| slow_cold | 3.63 pJ | 3.69 pJ | 27.03% | r3 against r1 |
| fast_hot | 4.89 pJ | 4.93 pJ | 29.97% | r3 against r1 |
| sf_cold | 3.51 pJ | 3.54 pJ | 28.41% | r3 against r1 |
| fs_hot | 3.39 pJ | 3.43 pJ | 28.57% | r3 against r1 |

(`signoff sim signoff/mesogc.toml read`, extracted array, settled bias,
2026-12-28.) r3 no longer gets the 0.12 pC that the old bypass returned to
VDDS in the first low-power read after a fast one, so it now binds. A
low-power read draws 0.2 to 0.36 pJ more than before, for the hold's gates
and the bypass and fast-leg lines that it now switches twice.

The timing of the bypass's two edges moved lp_current at fast_hot by a
point, in copies of the circuit (`signoff sim ... read --corner fast_hot`,
2026-12-28):

| Bypass off at | Bypass back on at | lp_current at fast_hot |
|---|---|---|
| the hold (RD and four gates) | the hold's end | 29.97% |
| BUSY and four gates | DONE and four gates | 30.93% |
| BUSY and four gates | the hold's end | 29.89% (r5 0.015 pJ more) |
| the hold | DONE and four gates | 30.54% |
| the hold, six stages | the hold's end, six stages | 30.12% |
| the hold, eight stages | the hold's end, eight stages | 30.06% |

Turning the bypass back on as the read ends costs VDDS in the low-power read,
so the hold keeps it off for the restore. Result: r5 4.16 pJ, r1 4.13 pJ at
tt. The row is still missed.

## Attempt 8: half-width gates where the control block reaches few inputs

A split of attempt 7's control block by group of gates gave, for r5 at tt:
registers with AQ 254 fC, RP 132 fC, SE 111 fC, start pulse and busy latch
102 fC, trip latch and RPN 74 fC, PREBF 74 fC, TAILF 74 fC, PREB 62 fC,
TAILEN 53 fC, SEB and the tail NANDs 49 fC, the tails-first delays and the
precharge gates 45 fC, clock gating 45 fC, the SE gating 35 fC, the trip
detector 32 fC, done 26 fC, the low-power hold 17 fC and the hold delays
16 fC. The gates that only reach a few gate inputs (the start pulse's
inverter and AND, the busy latch's set gate, RD's NAND, the read and trip
latches, the low-power gating and RQB) are now half width. The gates that
drive lines, the delays and the write path keep their sizes.

The done path at half width as well gave r5 4.06 pJ at tt, but it ended a fast
read 80 ps sooner at fast_hot (RD fell at 1.82 ns against 1.89 ns after CLK),
which cut the fast read's sense charge by 0.026 pC there and left the
low-power read's, and lp_current rose to 30.04% even with the shorter
low-power delay below. So XRDN, XDONE and XBR keep full width.

lp_current's margin at fast_hot was 0.03 points after attempt 7, so the
low-power SE delay lost one of its five stages: lp_current 29.46% at
fast_hot on attempt 7's circuit, with the low-power access at 1.98 ns
against 2.23 ns. Two sense_margin samples at fast_hot with it (`signoff sim
signoff/mesogc.toml sense_margin --corner fast_hot --samples 2`, 2026-12-28)
gave low-power offset sigmas of 6.7 and 9.2 mV, against 6.5 and 8.7 mV with
five stages, and sigmas of offset over signal of 0.037 (fast) and 0.022
(low-power) over the two.

| Corner | r1 | r2 | r5 | lp_current | Low-power access |
|---|---|---|---|---|---|
| tt | 4.07 pJ | 3.49 pJ | 4.10 pJ | 28.36% | 2.45 ns |
| slow_cold | 3.58 pJ | 3.12 pJ | 3.64 pJ | 26.27% | 3.76 ns |
| fast_hot | 4.79 pJ | 4.16 pJ | 4.83 pJ | 29.58% | 2.01 ns |
| sf_cold | 3.46 pJ | 3.00 pJ | 3.49 pJ | 27.54% | |
| fs_hot | 3.35 pJ | 2.89 pJ | 3.37 pJ | 27.58% | |

Result: r5 4.10 pJ at tt (control 1.152 pC, decoder 0.296, outputs 0.564,
sense amplifiers 1.087, bias 0.064, precharge 0.253). The row is still missed.

Not taken: a read pulse line for each group of four rows and one for the
replica, each driven by a NOR of RPN, the group's select from AQ3 and AQ2 and
RTLOW, so that the twelve rows of the other groups see no pulse. The control
block drew 0.06 pC less, but the group driver's three-high PMOS stack started
the pulse at a different point from the delay stage that times the tails
across the corners. With the start matched at tt (r5 4.08 pJ), the pulse
started earlier at fast_hot, the fast read's sense charge fell by 0.03 pC
there, and lp_current rose to 30.53%.

## Attempt 9: a lighter read pulse line

RP drives the C input of all sixteen row gates and the replica's, and 131 fC
of a read's control charge was RP's. That input is now half its width (1 um
PMOS, 0.6 um NMOS). The lighter line switches faster and the smaller devices
slower, and on balance RWLB falls 30 ps sooner at tt, 1.23 ns after CLK, so
the tails run 30 ps less before the pulse and the sense charge falls by
0.012 pC.

| Corner | r1 | r5 | lp_current |
|---|---|---|---|
| tt | 3.99 pJ | 4.02 pJ | 28.41% |
| fast_hot | 4.70 pJ | 4.73 pJ | 29.75% |

Result: r5 4.02 pJ at tt (control 1.098 pC, decoder 0.292, outputs 0.568,
sense amplifiers 1.075, bias 0.064, precharge 0.251). The row is still
missed.

The low-power SE delay then lost a second stage, to three, which put
lp_current 0.9 points inside its limit at fast_hot (29.14%), with the
low-power access at 1.76 ns there (commit 760bb25). Two sense_margin samples
with it (2026-12-28) gave low-power offset sigmas of 6.9 and 10.3 mV at
fast_hot and 4.0 and 5.7 mV at slow_cold.

## Attempt 10: the address path

A split of attempt 9's r5 gave the seven input registers and the address
lines about half of the control block's charge. The registers now share one
gated clock and its complement with minimum transmission gates and keepers,
each hold delay is two weak inverters, the enable latches share one clock
inverter, the address complements and the predecoders' NMOS are small, and
the row gates' A and B pull-ups are minimum, with the true bits on the supply
side of the predecoders' PMOS stacks. The replica keeps a select NAND of its
own with the rows' C input, and the margin decoder's stand-ins were retaken
from decoder_load.sp.

(The read bench in the whole CI run on commit 943eb1c, whose circuit is
9ebf20d's, and `make read-energy` at tt on commit 9ebf20d, extracted array,
settled bias, 2026-12-28.)

| Corner | r1 | r5 | lp_current | Fast access | Low-power access |
|---|---|---|---|---|---|
| tt | 3.75 pJ | 3.77 pJ | 27.88% | 1.26 ns | 2.21 ns |
| slow_cold | 3.32 pJ | 3.38 pJ | 25.59% | 1.97 ns | 3.41 ns |
| fast_hot | 4.37 pJ | 4.40 pJ | 29.13% | 0.96 ns | 1.76 ns |
| sf_cold | 3.18 pJ | 3.21 pJ | 26.81% | 1.55 ns | 2.64 ns |
| fs_hot | 3.08 pJ | 3.10 pJ | 27.12% | 1.63 ns | 2.90 ns |

r5 at tt by block: control 0.922 pC, decoder 0.267, outputs 0.567, sense
amplifiers 1.069, bias 0.064, precharge 0.252. r2, the zeros word after the
fast ones, drew 3.14 pJ, and the low-power reads 3.70 pJ (r3) and 3.08 pJ
(r4).

## State

The row is met: 3.77 pJ on the worst fast read at tt (r5, the ones word at
row 15 after a low-power read of the zeros word at row 0), against 4 pJ.
lp_current binds at fast_hot, 0.9 points inside its limit.
