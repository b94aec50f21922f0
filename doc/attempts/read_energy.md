# Read energy: attempts

The specification allows 4 pJ for a fast read of one word at tt and 1.2 V.
The read bench measures the charge drawn from VDD, VDDS and VPP over the 5 ns
window of the first fast read of the ones word, which flips all 16 outputs
from 0 to 1 into their 20 fF loads. Every figure below comes from that bench
at tt, started from the settled bias, with the array named in each line.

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
