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

