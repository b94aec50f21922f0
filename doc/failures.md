# Design failures

Each entry is a failure met while the first cut was built, with its cause and
the fix now in the design. The decks named are under benches/blocks/ unless
the entry says otherwise.

## Control block

**Read pulse, write pulse, write clock and LPQ came out inverted.** Seen in the
first run of control_tt at tt: RP sat high at power-up and the selected RWLB
fell before any edge. Cause: each of these signals was a two-inverter buffer
after a NAND, so the buffer passed on the NAND's inverted sense. Fix: an
inverter between each NAND and its buffer, and LPQ taken from the true output
of its register.

**The busy latch never set.** Seen in control_tt: the start pulse reached
0.06 V. Cause: a pulse made from three minimum inverters was about 45 ps wide,
shorter than the NOR latch needs to flip. Fix: the pulse width is set by one
delay stage.

**Delay stages of 2 ns.** Seen in control_tt: a read took 4.2 ns from CLK to
the precharge restore. Cause: the slow devices of each stage were 1 um long
and loaded with a MOS capacitor. Fix: 0.3 um slow devices without the load,
about 0.27 ns a stage at tt, and one stage fewer before the precharge release.

**The read pulse started again within one read.** Seen in control_tt: RWLB
fell a second time 1.8 ns after the first pulse ended. Cause: once the replica
wordline returns high, the selected timing device conducts backwards and lifts
RTBL above the inverter's trip point, which restarted the pulse. Fix: the trip
is held in a NOR latch that is cleared only when the read ends.

## Array and periphery

**RREF fell at 0.78 of a bitline's rate, not half.** Seen in column_tt at tt.
Cause: the reference-device count came from the capacitance ratio alone, but a
real cell sinks only 0.60 of what a device with its gate at VDD sinks, because
its stored level sits below VDD and couples down on the RWLB edge. Fix: the
array script scales the count by that measured ratio, 12 devices a row, and
the rate ratio is 0.50 at tt, slow_cold and fast_hot.

**The timing bitline reached mid-supply in 0.1 ns.** Seen in column_tt. Cause:
two timing devices on a bare line. Fix: one device and a 1.9 by 1.9 um
cap_cmim, about 9.7 fF on RTBL.

**The level shifter's pull-down was only 2.8 times the PMOS hold current at
sf_cold.** Seen in wl_shifter_sf_cold. Cause: cross-coupled HV PMOS at the
minimum length of 0.4 um. Fix: 0.5 um, for a ratio of 3.4.

## Assembled macro

**The read pulse ran long in the assembled macro.** Seen in the first read
bench run at tt: a '1' bitline fell 0.34 V against a budget of 0.25 V. Cause:
the loop from RTBL through the control block and the row driver back to RWLB
took about 0.6 ns, and one timing device discharged RTBL slowly. Fix: a skewed
trip inverter on RTBL (ctl_trip, about 0.75 V at tt), a NAND3 and a x4 inverter
from the trip to RP, and two timing devices on RTBL.

**The first reads of the checkerboard failed.** Seen in the first checkerboard
run at tt: rows 0 to 2 read wrong, 32 bits in each pattern, while the writes
had set every storage node right. Cause: VBN was still at 0.06 V at 30 ns
because the bias reference takes a few hundred ns to leave its zero-current
state after a 1 ns supply ramp, and the decks started it from zero. Fix: the
macro decks start the reference near its operating point by initial
conditions, as the read bench already did, and the startup bench judges the
start-up from zero on its own.

**The sign-off's parameter values broke the error count.** Seen in the same
run: the error script refused inverse = 0.0. Cause: the sign-off passes
parameters as reals and the script compared strings. Fix: the script compares
numbers, and a test gives it 0.0 and 1.0.

**The checkerboard failed at slow_cold, 192 bits in each pattern.** Seen in
the first sign-off run of the checkerboard at every corner: tt, fast_hot,
sf_cold and fs_hot read back without error, but at slow_cold every row held
the wrong word. Two causes were found in a debug run of the first writes.
First, a hold race: WCLK reached the write drivers' registers 0.5 ns after CLK
at slow_cold, while the decks change DIN 0.3 ns after the edge, so a register
could take the next word; the address and command registers closed only
0.06 ns before their inputs moved. Second, the write pulse of nine delay
stages kept WWL high for 3.8 ns at slow_cold, so DONE came after the next edge
and the next write got a pulse of 0.3 ns that never raised its wordline. Fix:
a hold delay of four weak inverters in front of every input register, in the
write driver and in the control block, and a write pulse of five stages.
Every row of the first four is then written right at slow_cold, and the
checkerboard reads back without error there.

**The margin benches read random data at slow_cold.** Seen in the first
sense_margin samples at slow_cold: the signals at SE were 75 mV and more, but
each column's DOUT kept its power-up state through every read. Cause: with the
kit's mismatch models at slow_cold the operating point of the macro failed in
gmin and source stepping, and ngspice went on from a transient operating point
that drops the initial conditions. VBN started at 0.13 V and the tails carried
almost no current. Fix: the margin benches' macro runs skip the operating
point (uic) and also set the inner node of each storage capacitor, the bias
levels come from a 2 us transient of the bias instead of an operating point,
and every deck input rises with the core supply. A sample's macro run also
fell from 470 s to 96 s of CPU.

**Three retention samples stopped with "timestep too small".** Seen in the
first whole CI run on a clean clone (the commit that records the slow_cold
checkerboard failure, 2026-12-25): 37 of the 40 fast_hot samples of the
retention bench gave their figures, but samples 4 and 36 stopped 0.44 to
0.50 ns into the supply ramp and sample 11 at 20.018 us, in the low-power read
after the first hold, and the rows had no value. The sense_margin bench, which
starts the same way but caps the step at 0.05 ns, ran all 80 samples. Cause:
the retention run lets the step grow to 200 ns through its holds, and with
ngspice's default truncation-error factor (trtol 7) it took steps in the ramp
and in the read from which Newton did not converge at any smaller step. In
the first 60 ns of samples 4 and 36, a cap of 0.2 ns on the step failed at the
same instant, and a cap of 0.05 ns passed but would cost far too much over
200 us; trtol=1 passed. Fix: the runs with holds use trtol=1. The three samples and a passing one then ran to the end, each about
40% dearer, and the passing one's signals moved by 3 mV or less.
That fix was later undone for cost (next entry). With the default trtol and
the leaner netlist, 3 other samples of 40 (5, 17 and 29) stopped in the same
way, all 0.44 to 0.52 ns into the supply ramp ("trouble with node clk"),
while samples 4, 11 and 36 ran (`signoff sim signoff/mesogc.toml retention
--corner fast_hot --samples 40`, 2026-12-25). Second fix: every macro deck's
supply ramp is written as 20 segments of 0.05 ns, whose breakpoints hold the
step at 0.05 ns until every node is up, which is the cap under which no ramp
had failed. In the same 40-sample run with the step allowed to grow to 2 us
in the holds, no ramp stopped, but sample 26 stopped at 20.0187 us, in the
low-power read after the first hold, as sample 11 had in the first CI run.
ngspice gives up when the step falls below 1e-11 of the step cap, so a large
cap makes it give up sooner, and a cap small enough everywhere would cost the
holds far too much. Third fix: a run with holds that stops with 'timestep too
small' is run once more under the first cut's control (trtol=1, 200 ns cap),
and says so on stderr; sample 26 then ran to the end. The row takes that
run's figures; a second stop fails the sample.

**The whole CI run did not finish within the 7,200 s that CI allows.** Seen
in CI on the commit that records the read-energy overrun: `signoff run` was
stopped two hours in, inside its spec group. The same run on this 8-core
machine had taken 2 h 40 min for the spec group and 18 min for the planted
fault. Cause: about 1,170 CPU minutes. The macro cost about 4 s of CPU for
each simulated ns (a profile gave 70% of it to the PSP model's evaluation,
about 6 us a device and Newton iteration), the 40-sample rows ran it once a
sample, and each sample's trim search started ngspice 20 times. Fix, in the
benches and the netlist, with no row's bench shortened:
- the KLU solver (about 20% off a macro run);
- the 12 reference devices of a row as one 12-finger device, the 40 RREF
  precharge blocks as one block of 40 fingers a leg, the three low-power tail
  legs of each sense amplifier as one leg of three fingers, and its 3R load as
  one resistor strip: 405 fewer transistors, about 4% off a macro run;
- one ngspice process a trim search, whose trials alter the line sources and
  run again, with no trials at the ends of the range unless an interval
  still touches one, seven halvings (0.94 mV resolution) and the trial
  shortened to the 0.2 ns before the tails and 0.9 ns after SE: the search of
  a sample fell from about 170 s to about 60 s, and sample 1's offset sigma
  moved by 0.1% (fast) and 1% (low-power);
- the retention holds with the default trtol and a step of up to 2 us: the
  holds had taken 40% of the steps under a cap of 200 ns, and a retention
  sample fell from 10 to 13 min to about 5 min;
- the planted fault judged by access_fast, whose five read runs took 6 min
  on this machine, where function_typical's four checkerboard runs at tt
  took 18 min in that CI run. The checkerboard still counts its errors
  (16 in each tt run in that CI run).

**Read energy is 6.47 pJ at tt against the specification's 4 pJ** (4.53 pJ once
the read bench starts with `uic`, see the entry on the read bench's operating
point). Seen in the
read bench (`signoff sim signoff/mesogc.toml read`) and again in the whole CI
run of 2026-12-25, schematic. Cause, read from the bench's charge figures: the
tails stay on about 2.5 ns, not the 1.5 ns planned, for 1.6 of the 3.05 pC
drawn from VDDS, and the tail-enable lines switch about 0.85 pF of MOS
capacitors that cancel the VBN kick, about 1 pC from VDD. No attempt to bring
it down has been made yet; the row stays on the pending list.

## Preamp sizing

**No input-pair size meets 10 to 20 S/A in both modes at every corner with
the five swept lengths.** Seen in the gm/ID program's first run: the best
length, 1 um, missed the band by 0.06 S/A. Cause: a tail ratio of four moves
gm/ID by about 1.6 between the modes, which leaves almost no room inside the
band across the corners. Fix: the sweep adds 0.6 and 0.7 um, and 0.6 um with
3.66 um width meets the band by 0.05 S/A. This margin is thin; see the
pending list.

## Benches

**The operating point of the whole macro did not converge.** Seen in the first
checkerboard run and in an operating-point deck of the macro at tt: gmin
stepping and then source stepping failed, and the run had not finished after
ten minutes. Cause: the many latches and the self-biased reference give the
solver several solutions to choose from. Fix: every macro deck ramps its
supplies from zero, so the operating point is trivial, and sets the array,
the busy latch and the bias reference by initial conditions.

**The read bench's operating point failed at slow_cold, and the run went on
from the wrong state.** Seen in the whole CI run on a clean clone of the
commit that cut the sign-off run's CPU time (2026-12-25), schematic: at
slow_cold, gmin stepping and source stepping failed, ngspice's transient
operating point took over, and it dropped the initial conditions of the bias
reference (PGATE at 0 V instead of 0.757 V, VBN at 0.23 V). The run then read
while the reference started, and printed figures that passed: access 1.56 ns,
a fast read of 3.19 pJ from 1.06 pC of VDDS charge where the run before had
2.33 pC, and lp_current 28.5% against 19.2%. The other corners and every
checkerboard run found their operating points. Cause: the first entry below
made the read bench rely on a trivial operating point with the supplies at
zero, which the leaner netlist no longer gave at slow_cold. Fix: the read
bench skips the operating point with `uic`, as the margin benches do, and sets
the inner nodes of the storage and VBN capacitors with the nodes themselves.

That fix showed that the operating-point start was wrong at every corner. A
deck of the bias block alone at tt, started the same two ways: with `uic`, VBN
stays within 0.34 to 0.36 V through the first 400 ns; from the operating
point, whose initial conditions are forced while the supply is at zero, the
reference falls away (REF 0.15 V and VBN 0.32 V at 20 ns, VBN 0.27 V at 60 ns)
and its start-up circuit brings it back only by 400 ns, drawing VDDS current
meanwhile. Every read of the read bench fell inside that window. With `uic`
(`signoff sim signoff/mesogc.toml read`, all five corners, 2026-12-25) the
figures moved: read energy at tt from 6.28 to 4.53 pJ, and lp_current from
16.8 to 18.3% at the four corners whose operating point was found to 21.8 to
30.2%, so lp_current now misses its 30% at slow_cold, where the low-power read draws 1.00 pC from VDDS over 15 ns against
1.10 pC over 5 ns in fast mode. Its earlier pass came from the faulty start;
the row is on the pending list with that figure, and no attempt to lower the
share has been made yet. The checkerboard decks still start from the
operating point (pending list); their 0 errors were read with the reference
restarting during the first reads.

**Initial conditions on the storage nodes did not hold with `uic`.** Seen in a
debug run of the read bench: every storage node started at 0 V. Cause: the
kit's cap_cmim has a series resistor to an inner node, which `uic` starts at
zero and which then holds the storage node there. Fix: the decks compute the
operating point (trivial with the supplies at zero), which honours the initial
conditions through the resistor.

**The holds' step control was taken as exact to 0.1 mV.** Seen while the
cut macro was compared with the whole one: one retention sample at fast_hot
gave a '0' signal after the 20 us hold of 92.0 mV under the bench's step
control and 95.9 mV under the finer control of its retry (trtol=1, 200 ns
cap). Cause: the 0.1 mV was measured when the step cap alone changed, and
trtol also moves the edges after a hold. Fix: the comment at step_control
gives the measured spread. The rows keep the cheaper control, whose shares stood
0.04 or more under their limit at fast_hot in the last whole CI run.

**The margin benches' cut macro drew other mismatch than the whole macro.**
Seen in the first sense_margin run of mesogc_margin at fast_hot, two samples
(2026-12-26): VBN at SE was 6 to 9 mV lower and the '1' signal 4 to 6.5%
larger than the whole macro's at the same seeds. Cause: an instance of the
kit's MOS subcircuits takes 24 agauss draws, all that its text holds over its
.if branches, in netlist order, so each of the 288 transistors left out gave
every later device another draw. Fix: each transistor left out leaves
mos_draws in its place, a resistor from VSS to VSS whose value takes the same
24 draws, and tests/meas/cut.test checks that every device of the cut has as
many draws before it as in the whole macro. VBN then agreed within 0.03%.

**`make datasheet-plots` failed on its default work folder.** Seen when the
plots were drawn from the whole CI run on commit c44175d (2026-12-27): the
read rerun stopped with 'No such file or directory', because
tools/datasheet/plots.py runs ngspice inside the work folder and gave it the
deck's path relative to the project. Cause: the Makefile's default work
folder, build/datasheet/work, is relative. Fix: plots.py takes the work
folder as an absolute path before the rerun.

## Settled start, extraction and energy

These entries were met while the corners were closed from a settled start,
the array was drawn and the read energy was worked on. Each figure names its
bench; "extracted" means the drawn gc_array under the schematic periphery.

**Every macro bench read before the bias had settled.** Seen in the read
waveforms at tt: VBN was 0.28 to 0.31 V at the reads against 0.356 V
settled, so the fast tails drew about half their current. Cause: the decks
started the reference by initial conditions and read within tens of
nanoseconds, while the reference takes hundreds. Fix: every macro deck
powers up, idles 1.2 us with the clock stopped, and fails when VBN moved by
1 mV or more over the last 200 ns of the idle (tools/meas/settled.tcl). With
the bias settled the read bench at tt gave 5.34 pJ and lp_current 22.7%,
where it had printed 4.53 pJ.

**The extracted array renumbered the storage capacitors.** Seen in the first
read of signoff/gc_array.toml: ngspice warned about every initial condition
on a capacitor's inner node and stopped. Cause: the decks named the inner
node by the schematic's instance (xc_r_c), and the extraction numbers its
devices. Fix: the macro decks run through tools/bench/deck.tcl and
margin.tcl, which find each storage capacitor by its node in the netlist of
the run, and a run fails on an ignored initial condition.

**The offset trials ran at another VBN than the macro.** Seen in a
sense_margin sample at slow_cold: VBN at SE was 4.6 mV lower in the trials
than in the macro's reads. Cause: the trials' own bias block took other
mismatch draws than the macro's. Fix: the trials drop their bias block and
replay the macro's own VBN from the tails turning on to SE, with the macro's
line and SE timing; a sample fails when the two differ by 1 mV or more.

**The offset trials of a retention sample fired SE before the lines
moved.** Seen at fast_hot: no latch flipped between -60 and +60 mV. Cause:
ngspice prints a measured time with six digits, 0.1 ns at 21 us, so the
read's timing came out rounded. Fix: every interval is a param measure,
which keeps full precision, and the trial's lines ramp until just before SE.

**A figure whose name ran into its equals sign was not read.** Seen in the
same sample: pulse_start_hold_fast was missing. Cause: ngspice leaves no
space after a 21-character name, and the log reader wanted one. Fix: the
reader takes any white space, and a test keeps such a line.

**A shorter tails-first delay brought back the drop of RBL before the
pulse.** Seen in the read bench on the extracted array at tt: RBL0 had
fallen 75 mV when RWLB fell, and column 15 read a stored '1' wrong. Cause:
the precharge was released about 0.15 ns after the tails, before the tail
node had settled, so the input pairs drew their channel charge from the
lines. Fix: the full delay stage was put back.

**Without its cancelling capacitors VBN sagged 32 to 38 mV by SE.** Seen in
the read bench at tt with 0.5 um tail legs. Cause: the legs' channel charge
at turn-on still comes from VBN. Fix: cancelling capacitors scaled to the
shorter legs, a quarter of the first cut's, which keep VBN at SE within
6 mV of its settled level.

**The halved latch raised the offset at fast_hot by a third.** Seen in
sense_margin at fast_hot: one sample's offset sigma went from 10.7 to
14.3 mV, leaving its '0' signal 6.7 sigmas clear. Cause: at fast_hot the
preamp's gain is lowest, so the latch's offset counts most. Fix: the latch
keeps its first-cut sizes.

**The 0.5 um tail legs moved the bias tracking across corners.** Seen in
make sim-preamp: fast-mode gm/ID at fast_hot fell to 10.49 S/A, 0.01 S/A
short of the 0.5 S/A margin, because the hot corners now draw 85% of the tt
current where they drew 83%. The program's tracking table and the pair
width (3.39 um) followed the new bias, but the shortfall remained. Fix: the
fast tail lost half a leg (legs 1 to 3 together are 5 um wide, where they
were 6 um), so fast mode draws 3.4 times the low-power current instead of
3.9 times. The program then gives a 3.23 um pair, and the direct simulation
puts fast mode at 10.76 S/A (fast_hot) and low-power mode at 19.16 S/A
(slow_cold), both inside the band by more than 0.5 S/A.

## Layout

**Magic's cap_cmim generator clamped the side to 2 um.** Seen in the first
drawn cell: the kit's rule allows 1.14 um. Fix: the script passes the
generator a 1.14 um minimum.

**RTBL was shorted to VDD.** Seen in the first LVS: a Via1 of the timing
cell's RTBL stack landed on the Metal1 VDD gate line. Fix: the via was
removed.

**The reference device was placed 8.6 um off.** Seen in LVS: the 12-finger
generator does not label its last contact, and Magic's findlabel leaves the
box where it was on a missing name. Fix: the device is centred on its first
and last gate pins, and a missing pin stops the script.

**DRC found the generators' own pads too close or too small.** Seen in the
kit's DRC deck: M1.b (2,312), M2.b (256), M2.d (423), V1.c (548), V1.c1
(274), M2.c1 (1), M5.b and M5.a (1 each). Causes: full-length gate contacts
near the 0.15 um devices' diffusion pads, generator vias crowding WBL, Via1
areas 0.005 um short of their Metal1 enclosure, a Metal2 line ending flush
with its via, and a notch between the reference capacitor's plate and the
dummy column. Fixes: shorter gate contacts, the script's own vias of
0.21 um, a 0.24 um storage-node line, a 0.1 um longer RTBL line, and a
solid Metal5 fill over the dummy column.

**A 13-finger reference device ran into the dummy column.** Seen when the
reference count went from 12 to 13: the layout built without error, but the
replica column kept its fixed 19.2 um width. Fix: the column's width and
centre follow the finger count and the generator's finger pitch (20.64 um
for 13 fingers).

## Block decks and the gm/ID program

**The block decks ran only from their own folder, and on the wrong kit.**
Seen when the corner copies were merged into one deck a block: the relative
includes broke in a run folder, and the kit's .spiceinit loaded the models
named by $PDK, which names another kit on this machine. Fix: the block
runner makes the includes absolute and sets the kit for the run.

**Operating points failed at 0 C with typical or best-case passives.** Seen
at the ss_cold crossing in the sense_amp, wl_shifter and control decks:
"timestep too small" at the operating point, while the same decks converged
at slow_cold. Fix: the runner can add a 1e12 ohm shunt on every node
(rshunt), which only helps the solver; doc/crossings.md says which runs
needed it.

**The gm/ID program placed both modes 0.05 S/A inside the band.** Seen in
review and in a direct simulation at slow_cold (20.18 S/A in low-power
mode). Causes: the program took 20 uA a device at every corner while the
bias draws 14 to 20 uA, and its tables, swept at 1 um width and 0.5 V, read
0.06 to 0.2 S/A low. Fix: a tracking table from the direct simulation, a
sweep at 4 um, 0.4 V and the pair's body bias, 0.65 um added to the
lengths, and a 0.5 S/A margin required.

**The control and level-shifter decks simulated twice.** Seen in the
crossing runs: each run of the control deck took about 90 s and printed its
timing figures a second time as failed. Cause: in batch mode ngspice ran the
deck's transient for its `.tran` line and again for the `run` of its control
block. Fix: both control blocks end with `quit`.

**The stored '0' gave the weaker signal at fast_hot.** Seen in the whole CI
runs on the extracted array: 87 to 96 mV for a '0' against 130 to 140 mV for
a '1', and one retention_stretch sample at 87.1 mV against six offset sigmas
of 87.3 mV. Cause: a '0' bitline still droops at fast_hot, and RREF fell at
half a '1' bitline's rate, which assumes a '0' bitline that stays put. Fix:
the reference count comes from two sense_margin runs at fast_hot (13 and 15
fingers) and is rounded down from where the signals meet, 16 fingers a row.
Two samples at fast_hot then gave 126 and 127 mV for a '1' and 117 and
120 mV for a '0'.

**The read pulse still runs past SE on the extracted array.** Seen in the
waveforms of a read at tt after the last circuit change: RWLB returns
0.36 ns after SE, and a '1' RBL falls 0.45 V in a fast read and 0.54 V in a
low-power read. Cause: the RTBL capacitor was kept when the array was
extracted, because RTBL's own wire matched its estimate, while the bitline it
must track became a quarter lighter. No fix yet; it is on the pending list.

**Two block decks stopped at their operating point on the replica-timed
read.** Seen in the crossings rerun on 2026-12-27: the control deck stopped
with 'timestep too small' at slow_cold, ss_cold and ss_passives_bcs, and the
sense amplifier deck hit a singular matrix in its first operating-point step
at tt and ss_cold, at the inner nodes of the bias resistors. Cause: the new
trip latch in the control has no defined state without a shunt, and the bias
with its leg switch on the drain side starts the solver on a singular
matrix. Fix: both decks set a 1e12 ohm shunt on every node, as the level
shifter deck does; the sense amplifier figures moved by 0.2% at most
(doc/crossings.md).

## Model bench

**The latch fit gave a time constant of 24 ps and a swing of 1,100 V.** Seen
in the first model run at tt. Cause: the delay from SE to DOUT holds a fixed
part (the latch tail turning on and the output latch) beside the
regeneration, and a two-point fit of tau ln(swing / v) put that part into the
swing. Fix: the fast latch's swing is taken as VDD, the fixed part of fast
mode becomes output_delay_ns, and the low-power swing takes the rest of its
own fixed part.

**The latch delay grew with its input.** Seen in the same run: 0.42 ns at
39 mV and 0.49 ns at 150 mV. Cause: the two trials had opposite DOUT edges,
and DOUT falls about 0.11 ns slower than it rises. Fix: both polarities are
run at both steps, and the latch is fitted on the slower polarity, as the
access row takes the worse DOUT edge.

**The leakage fit failed on a negative current.** Seen in the model run at
tt. Cause: at tt a stored '1' gains charge by gate tunnelling from RWLB and
RBL at VDD faster than its write device loses it, so its net leakage is zero
or negative over part of its swing, and currents of a few femtoamps sit at
the resolution of the DC solution (about 2 fA, which tighter tolerances did
not change). Fix: a state that moves towards its fail level at fewer than
three of the five temperatures is taken as held, and the run says so.

**A written '0' lay below the cell's sweep.** Seen in the same run: the
written '0' is -63 mV at tt, where WWL falling couples the node below ground,
and the leakage sweep started at 0 V. Fix: the cell's sweeps start at
-0.1 V.

**The static offset of the preamp gave a sigma of 3 mV.** Seen in the first
runs, where the model took the six-sigma signal from a DC sweep of 16
mismatched preamps. Cause: the latch's own offset and the preamp's settling
at SE were left out, so the fail levels came out optimistic against the
8 to 11 mV that the margin benches' trim search gives. Fix: the model bench
runs the margin benches' trim search on 16 amplifiers with the corner's
mismatch sections, at the timing and common mode of its read path run.

**The model's read disturb of a '1' came out negative.** Seen in the five
corner run: -6.3 uV a read at fast_hot, from 200 read pulses on a floating
cell against its held twin. Cause: the header's tolerance (1 mV on a 1.3 V
node) was as large as the whole change over the run. A run at a relative
tolerance of 1e-5, with RBL falling through the pulse, gave 10.4 uV, but
stopped with 'timestep too small' at fast_hot in two of three runs, and at
1e-4 it gave -0.5 uV. Holding the nodes with sources and counting their
charge failed too, because the read edges couple about 1 fC in and out of
the node each read, ten thousand times the tunnelling charge. Fix: the cell
is held in DC at the storage and RBL levels that the read path run has over
the pulse, and the current it loses there above its loss in hold, times the
pulse, over the node's capacitance, is the loss a read: 10.2 uV at fast_hot.

**The model testbench refused the retention at slow_cold.** Seen in the same
run: 1.35 s at 0 C, where the testbench accepted up to 1 s. Fix: the hold
check runs up to 1,000 s of simulated time, which costs nothing with the
clock stopped.

**The model held a '1' for 119 us at fs_hot.** Seen in the model run at
fs_hot, while four retention samples at fs_hot still had 99 to 112 mV of '1'
signal after the 100 us hold and lost only 1.5 to 6 mV of it between the
20 us and 100 us holds. Cause: the written levels and the fail levels were
right, but the leakage was not. In the cell's DC deck the operating point at
the first point of a sweep did not converge (at fs_hot under abstol=1e-18 and
reltol=1e-6, at tt at 85 C under either), and the gmin and source stepping
that ngspice falls back on left about 3 pS on every node for the rest of the
deck. A held '1' then lost 3 pA at 45 to 85 C, where a single operating point
of the cell gives 0.03 to 0.44 pA, and the exponential fit through those
currents and the few femtoamps at 27 C gave 10.8 pA at 85 C. Fix: the DC deck
runs at a gmin of 1e-17, which gives the currents of a single operating point
at every corner to four digits, so the fallback leaves nothing that counts.
The model then gives 2.86 ms at fs_hot, and the model bench compares it with
the hold of one extracted cell at the corner's temperature (3.0 ms). Note that
the '1' disturb at fs_hot moved from 3.46 to 3.84 uV a read, because it is
taken above the same hold current.

**The held '1' of the cell's hold deck started at 0.38 V.** Seen in the first
hold run at fs_hot, with the node set to 1.0 V by .ic and the transient run
under uic. Cause: cap_cmim is a subcircuit with an inner node, which uic
starts at zero, and the storage node shared its charge with it in the first
step. Fix: the hold runs without uic, so the operating point holds the nodes
at their .ic levels and charges the inner node with them.

**The model's retention at slow_cold was three times the cell's hold.** Seen
in the whole CI run on 0abc113 and again in the model run at slow_cold on
809faf0: 1.26 s against 364 ms, while the other corners differed by 5 to 18%.
Cause: not the fit, but rounding. The kit's MIM capacitor carries a 55 mOhm
series resistor, an 18 S branch on the storage node, and a double resolves a
node near 0.5 to 1 V only to 1.1e-16 V, which is 2 fA through that branch. A
cold slow cell leaks 1 to 6 fA, so both the leakage sweeps and the hold were
set by the rounding. The sweeps of the storage source's current came in steps
of 1.01 fA below 0.5 V and 2.02 fA above, and a held '1' at 0 C read zero from
0.6 to 0.9 V. In the hold the '1' lost 3 to 4 fA and failed at 364 ms, while
the '0' stopped at 0.580 V, short of its fail level of 0.740 V. With the
capacitor's core alone the same hold gives 1.50 s for the '0' and 1.63 s for
the '1', and the sum of the cell's other port currents gives 1.51 s and
1.63 s from the same levels, so the deck and the hold agree once the rounding
is gone. Leaving the resistor out of the leakage sweeps was tried too, but the
sweeps then stopped with 'timestep too small'. Fix: the leakage is the sum of
the currents of the cell's five other ports, each on a source of its own, and
the hold deck uses the capacitor's core without the resistor, whose time
constant is under a femtosecond.

The clean sweeps showed a second fault. A held '1' at slow_cold leaks 0.85 fA
at 0 C and 58 fA at 85 C, flattening when cold where gate tunnelling takes
over, and the single exponential gave 0.50 and 39 fA. Each state's leakage is
now fitted as a floor beside an exponential, and the parameter file carries
the floors as leak_one_floor_pa and leak_zero_floor_pa. The floor takes either
sign. At fs_hot the tunnelling holds a cold '1' up, so its net loss climbs
from 3.2 fA at 27 C to 426 fA at 85 C faster than one exponential, and a floor
kept positive left the model 9.9% short of the hold there. A state whose net
leakage is not positive is held by the model. The floor is kept above minus
the smallest fitted current, because a '0' at slow_cold rises from 4.5 fA at
0 C to 6.5 fA at 65 C and falls to 5.5 fA at 85 C, and an unbounded fit followed
that hump with two terms of 277 pA and opposite sign, which the parameter
file's six digits cannot hold. The hump is also why slow_cold keeps the
largest difference below.

The model bench's figures after the fix come from signoff sim of the model
bench at each corner on commit c99d7b5, 2026-12-27, with the model's retention
against the hold of one extracted cell at the corner's temperature.

| Corner | Cell retention | Model retention | Difference |
|---|---|---|---|
| tt, 27 C | 168 ms | 169 ms | 0.33% |
| slow_cold, 0 C | 1.50 s | 1.40 s | 7.1% |
| fast_hot, 85 C | 1.60 ms | 1.61 ms | 0.40% |
| sf_cold, 0 C | 705 ms | 695 ms | 1.5% |
| fs_hot, 85 C | 3.01 ms | 2.96 ms | 1.6% |

## Replica-timed read

These failures were met in the fourth read-energy attempt, whose circuit is
not in the netlists (doc/attempts/read_energy.md). The decks named here are
copies of the read bench's deck at tt on the extracted array, with the energy
split of `make read-energy` beside them, and the fixes are those of that
circuit.

**The energy split's deck stalled in the supply ramp.** Seen in the first run
of the split: 20 ns of the ramp had not finished after two minutes, where the
plain read deck takes 25 s for its whole ramp and idle. Cause: each block's
meter was a 0 V source in series with VDD or VDDS, and the solver crawled
through the ramp with nine of them. Fix: each block has a supply source of its
own with the same ramp, and the deck reads each source's charge.

**Drain-side leg switches kicked VBN up by 25 mV.** Seen in the first run of
the leg switches at the legs' drains with the cancel capacitors removed: VBN
rose from 0.389 to 0.414 V as the tails turned on and stayed there to SE,
18 mV above its settled level, so the tails ran about a fifth above their
current and the sense supply drew 1.93 pC. Cause: a leg switched at its drain
keeps its channel while off, and its gate gives back charge as the leg goes
from triode to saturation and its drain rises, which moves VBN the other way
from a source-switched leg and by about half as much. Fix: each enable line
switches one finger at its source for every one to four at the drain, so the
two kicks cancel. VBN at SE then stayed within 5 mV of its settled level in
all five reads at tt.

**The replica-timed pulse ran longer than the old one.** Seen in the same
run: RWLB was low for 0.75 ns and a '1' bitline fell 0.4 V by SE. Cause: the
trip detector now drove the pulse line's NOR directly, whose 8 um PMOS made
its output rise late, so the detector tripped near 0.45 V instead of 0.75 V,
and the row driver's select NAND pulled its output up through a 0.6 um PMOS.
Fix: the NOR's PMOS on the trip input is 4 um, the trip detector 3 um against
0.3 um, the select NAND's PMOS on RP 2 um, and a third timing device drives
RTBL. The loop from the trip to RWLB back is now about 0.3 ns at tt.

**A short tails-first wait left RBL 12 mV under RREF.** Seen in the run with
the precharge released 0.2 ns after the tails turned on: the input pairs'
gate charge pulled each RBL 23 mV down while the precharge still held it, and
the release came before the precharge had restored it, so RBL started the
pulse 12 mV under RREF, which a stored '0' loses from its signal. Fix: the
read pulse starts one short delay after the tails, and the precharge is
released one short delay later, as RWLB falls. RBL then starts within 4 mV of
RREF.

**A smaller timing capacitor broke the array's labels.** Seen in the read run
with the timing capacitor at 1.5 um a side: Magic reported a problem while
drawing the timing cell, the extracted netlist had no named storage nodes,
and the deck stopped on "no storage capacitor of gc_array". The same happened
at 1.2 um. A fourth timing device does not fit the timing cell either. Fix:
the capacitor stays at 1.9 um and three timing devices speed RTBL up.

**The replica-timed read lost the signal rows at fast_hot.** Seen in two
sense_margin samples at fast_hot of the circuit at 3.96 pJ: the '0' signal
of the worse word fell to 87 to 91 mV and the fast-mode offset sigma rose to
13.2 and 17.7 mV, so sample 2 had a '0' signal under six offset sigmas.
Cause: at fast_hot the short loop ends the pulse 0.38 ns after RWLB falls,
before the old fixed SE delay of 0.45 ns, and the pair scaled to three
quarters of the current has less gain-bandwidth at SE. Fix: none within the
energy row yet. The circuit was not taken, and the netlists keep the landed
one.

**The offset trials ramped the lines up to SE after the pulse had ended.**
Seen in the same samples: the trials ramped RBL and RREF until 50 ps before
SE, while in a replica-timed read the bitlines stop at the pulse's end and
hold. Cause: the trials were written for a pulse that runs past SE. Fix: the
lines ramp through the pulse and hold until SE, and for a pulse that runs
past SE they still ramp to 50 ps before SE. This took the low-power offset
sigma of the two samples from 11.7 and 15.5 mV to 8.8 and 11.7 mV.

**The checkerboard found no SE in its low-power reads at slow_cold.** Seen in
the whole CI run on commit 0abc113: vbn_se_mv printed no value in the two
low-power runs at slow_cold, because its 16 measures of VBN at SE failed with
"out of interval". Cause: each measure looked for SE within 5 ns of the
read's edge, one cycle, while a low-power read at slow_cold fires SE about
5.5 ns after its edge, in its second cycle. Fix: each measure looks within
the read's own cycles, 15 ns in low-power mode.

**Wider cross-coupled latch devices overran the read energy.** Seen with
`make read-energy` at tt during the fifth attempt: the cross-coupled devices
at twice their width, with the longer loads, took the sense amplifiers from
1.11 to 1.29 pC and the read to 4.18 pJ. Cause: their gates load the two
latch nodes that swing fully in every read. Fix: a weak latch tail (0.3 by
0.3 um) lowers the offset about as much and costs nothing.

**The larger load drop lowered the '0' signal at fast_hot.** Seen in two
sense_margin samples at fast_hot of the fifth attempt: the worst '0' signal
of each word fell by about 6 mV in both modes, and the '1' stayed where it
was. Cause: not traced. Fix: the reference has 18 fingers a row, which raised
the worst '0' signals of the same samples by 10 to 15 mV.

**The pair's direct simulation failed after the replica-timed read's tail
change.** Seen in `make sim-preamp` on the fourth attempt's circuit, while
`make check-preamp`, which runs the program alone, passed: the pair drew
11.6 uA at tt where its sizing line assumed 12.4 uA, and the low-power pair
reached 19.7 S/A at slow_cold, less than 0.5 S/A inside the band. Cause: the
legs switched at both ends and the bias diode on the drain side give less
current than the sizing line's figure, and the corner tracking in
tools/gmid/gmid.tcl was still the landed bias's. Fix: the sizing line takes
the simulated currents, gmid.tcl the simulated tracking, and the pair is
2.72 um wide.

**CLK to DOUT at slow_cold passed the flow's DOUT budget.** Seen in the read
bench at slow_cold on the fifth attempt: a fast read's DOUT came 3.96 ns
after CLK, where the refresh controller's constraints allow 3.91 ns and the
fourth attempt gave 3.83 ns. Cause: the weak latch tail adds about 0.13 ns at
slow_cold. Fix: the DOUT input delay in the flow's constraints is 3.97 ns,
from the sixth attempt's 3.960 ns at slow_cold in the read bench.

**A whole CI run went past its time.** Seen in the whole CI run on commit
76565c5 (2026-12-27), which met every row with the sixth read-energy
attempt's circuit in 8,135 s: each retention sample took 6.3 to 9.7 min
against 3.3 to 4.3 min in the run on commit 0abc113, each model bench run 8.5
to 8.8 min against 5.2 to 5.7 min, and the project's CI on the landed circuit
had also stopped at its 7,200 s. Cause: the machine's speed, which varies by
half from hour to hour. The same read deck took 160 s alone one morning and
254 s with one other run that afternoon, and two retention samples of each
circuit run side by side took 288 and 284 s a macro run with the sixth
attempt against 298 and 292 s with the landed circuit. Fix: the sixth attempt
is back in the netlists, the margin benches' macro is cut further (an ideal
data register in each write driver, the coarse ramps, a VBN replay with only
its bends), the two read faults run at tt only, and the README's cost table
gives the figures of the last whole run.

**The macro's set-up in the flow's constraints lagged the replica-timed
control.** Seen in benches/blocks/setup_hold.sp at every corner on commit
c44175d (2026-12-27), run after the whole CI run on that commit: ADDR and REN
rising need 484 ps of set-up at fs_hot, and DIN falling holds to -62.5 ps at
sf_cold, where the flow's constraints and the model still took 469 ps and
-78 ps from the runs of 2026-12-26. Cause: the deck was not rerun when the
sixth read-energy attempt changed the control block. Fix: the constraints
and the model take 484 ps and -62.5 ps, and `signoff sim` of refresh_flow
and refresh_rtl on them met every refresh row with the same figures (0.442 ns
of set-up slack, 0.114 ns of hold slack, 19.665 us).

## Refresh controller flow

**Detailed routing took six minutes for 2,400 cells.** Seen in `make flow` on
commit 1b7c568: 5_2_route took 353 s of the flow's 500 s, with 695 violations
after the 0th iteration, and pin access took 40 s in both the global and the
detailed routing stage. Cause: global routing put 98% of the wire on Metal2
and Metal3 and left Metal4 and Metal5 all but empty, so the vertical trunks
shared Metal2 with the Via1 of every pin. Most of the violations were Metal2
spacing and shorts at these vias and at the short jogs beside them. Fix:
global routing may use only 40% of Metal2 and 60% of Metal3, which gave 459
violations on the same placement, the core is filled to 50% at a placement
density of 0.55, and detailed routing takes the access points that global
routing stored.

**The platform's tracks put most cells off the track grid.** Seen in a pin
access run on the flow's placement with the platform's make_tracks.tcl: 938
unique instances and 219 s, where the flow's tracks give 71 and 40 s. Cause:
the platform lays Metal1 on a 0.48 um and Metal2 on a 0.42 um pitch, the
other way round from the technology LEF and the cells. Fix: none needed, the
flow keeps its own tracks on the LEF pitches. Tracks made from the LEF alone
gave 656 violations against 695, so the track grid was not the cause above.

**A denser core alone did not clear the 0th iteration.** Seen in `make flow`
at 50% utilization and 0.55 placement density with the old layer adjustment:
564 violations after the 0th iteration. A run at 55% and 0.62, with 30% of
Metal2 and 50% of Metal3 for global routing, gave 549 and still had 2
violations after the 4th iteration, so it was stopped. Cause: the crowding is
at the pins, not in the placement density. Fix: the layer adjustment above.

## Address path charge

These failures were met while the charge of the address path and the input
registers was cut. The figures come from a copy of the control deck with
measures of RWLB and the read pulse added.

**The read pulse started 28 ps early at tt.** Seen once the seven registers
took their clock from the clock gate instead of two inverters each: RWLB fell
1.19 ns after CLK instead of 1.22 ns at tt (42 ps early at slow_cold), and the
pulse ended as much earlier. Cause: the gated clock lost about a third of its
gate load, so CKG rose faster, and the start pulse follows CKG. Fix: a weaker
gated-clock driver (ctl_invclk, 0.45 um PMOS) and minimum transmission gates
in the registers, which leave RWLB's fall within 8 ps and the pulse's end
within 5 ps of where they were at every corner.

**Smaller predecoder pull-ups shortened the read pulse by 13 ps at
slow_cold.** Seen with 0.6 um PMOS in the predecoder NORs: RWLB fell 11 ps
later while the pulse's end stayed. Cause: the selected predecode line sagged
as RP switched the row gates on it, and the NAND discharged N1 more slowly.
Fix: the pull-ups stay 1 um, and only the NMOS and the complement inverters
are small.

**Narrower pull-downs in the row NAND shortened the read pulse by 18 ps at
tt.** Seen with the A and B NMOS of dec_rwl_nand at 0.8 um instead of 1.2 um:
RWLB fell 14 ps later. Cause: the longer discharge of N1 through the series
stack. Fix: those NMOS stay 1.2 um, and only the pull-ups on A and B are
minimum.

**Minimum keepers in the enable latches brought REN's hold to the limit.**
Seen in setup_hold at fast_hot and tt with 0.15 um keepers in the EN and WEN
latches: REN's falling hold was -62.5 ps at fast_hot, exactly the limit, and
its rising hold -78 ps at tt. Cause: a REN edge just before CLK starts to move
the latch node, and a minimum keeper does not pull it back before EN or WENL
follows. Fix: the latches keep a ctl_inv keeper and 0.3 um feedback gates,
which gives -78 ps falling at fast_hot and -94 ps rising at tt.

## Worst fast read

**The last read's energy failed at the end of the run.** Seen in the first
read bench run with an energy figure for every read (tt, 2026-12-28):
energy_fast_pj failed, because end_r5, the find at the end of r5's window,
lay at 1265 ns, where the run stopped, and ngspice put it out of the
interval. Cause: integ clips a window to the run without a word, so each
read's energy fails on purpose where the find at its window's end does, and
the last window ended exactly at the stop time. Fix: the read decks run
0.1 ns past the last window.

**The bypass of the loads, switched back on as a low-power read ended, took
lp_current past its limit.** Seen in copies of the first attempt's circuit
at fast_hot (`signoff sim signoff/mesogc.toml read --corner fast_hot`,
2026-12-28): 30.93% with the bypass off from BUSY and on again from DONE,
and 30.54% with only its return moved to DONE, against 29.97% with both
edges on the low-power hold. Cause: the low-power read's VDDS charge rose by
0.03 to 0.04 pC when the bypass came back on as the latch reset and the
preamp's outputs recovered; the path of that charge was not traced further.
Fix: the bypass follows the low-power hold, which falls four slow stages
after the read ends.

**Half-width gates in the done path took lp_current past its limit.** Seen
in the second attempt's first cut at fast_hot (2026-12-28): lp_current
30.04%, against 29.58% without them. Cause: with lighter loads on the slow
stage after SE, DONE came 80 ps sooner, the fast read's restore started
sooner, and its sense charge fell by 0.026 pC, while the low-power read's
did not move. Fix: XRDN, XDONE and XBR keep full width.

**Read pulse lines for each group of four rows started the pulse at a
different point across the corners.** Seen with a NOR driver of three
PMOS in series for each group (2026-12-28): the pulse started 0.14 ns late
at tt with 2.4 um devices, and with the start matched at tt it started
earlier at fast_hot, where the fast read's sense charge fell by 0.03 pC and
lp_current rose to 30.53%. Cause: the tails turn on at RD and the pulse
starts one delay stage later, and the series stack tracked the corners
differently from the NOR it replaced. Fix: none. The single RP line stays,
with a lighter row-gate input (doc/attempts/read_energy.md).

## Kept model parameters

**The kept fast_hot parameters gave a low-power access 26% off the
transistors.** Seen on commit 9ebf20d: the model with model/fast_hot.params
gave 2.219 ns in low-power mode at fast_hot against the transistors' 1.755 ns,
and 0.956 against 0.965 ns in fast mode (`signoff sim signoff/mesogc.toml
model --corner fast_hot`, 2026-12-28). Cause: the file was kept from the
model bench on commit 9eae380 (se_delay_lp_ns 1.768), and the low-power SE
delay then lost two of its five stages; only `make model-params` rewrites the
file, and the model bench judged only the fresh file that it writes at each
corner. Fix: the model bench also runs the kept file of its corner against
the same transistor read (rows model_kept_fast and model_kept_lp), and the
file was kept again from the current circuit (se_delay_lp_ns 1.304; 1.85%
and 0.21%).
