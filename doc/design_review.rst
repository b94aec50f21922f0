Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only
the requirements and the plan. Each row below is a fault they showed with a
failing case, the fix now in the design, and the test or run that covers it.
A second reading of the plan added the cases D1 to D6. Where a covering row is
not met yet, or its bench does not exist yet, the row says so and the item is
on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Retention arithmetic a thousand times pessimistic asked for a 70 to
       130 fF storage capacitor, multi-cycle writes and 50 to 90 um2 cells.
     - major
     - Storage cap_cmim of about 5 fF (1.8 by 1.8 um), sized by read disturb,
       and one-cycle writes.
     - retention rows at fast_hot; checkerboard, which writes every word in
       one cycle.
   * - R2
     - With RWLB held until SE, unselected '1' cells and replica devices clamp
       RBL and RREF, and the '1' signal shrinks to the write shortfall.
     - critical
     - A read pulse of one length in both modes, ended by the timing bitline;
       low-power mode only delays SE.
     - sense_margin with a '1' in an all-ones word; read bench.
   * - R3
     - Tails turned on with floating lines pull RREF 0.1 to 0.2 V below
       every RBL through the 16 input gates.
     - critical
     - The control block turns the tails on first, releases the precharge one
       delay stage later, and starts the read pulse with the release.
     - read bench and checkerboard at tt.
   * - R4
     - RREF follows the word's data through the 16 input capacitances by up to
       110 mV.
     - major
     - A 22 by 22 um cap_cmim on RREF, the replica scaled to match, and the
       signal taken for all-ones and all-zeros words.
     - sense_margin, which reads both extremes.
   * - R5
     - One precharge cannot restore RREF, two to three RBLs' worth of
       capacitance, between reads.
     - major
     - RREF has its own precharge, 40 instances of the bitline precharge, the
       ratio of their capacitances.
     - checkerboard back-to-back reads; read bench low-power then fast.
   * - R6
     - Fewer precharge legs do not reduce the restore charge, so a two-cycle
       low-power read draws 31 to 37% of fast mode's current.
     - major
     - The low-power read takes three cycles, and the figure counts the
       restore and the bias.
     - read bench lp_current_pct.
   * - R7
     - Reads of unchanging data leave DOUT with no edge to time.
     - major
     - The read bench alternates ones and zeros so DOUT flips every read, times
       both polarities, bounds each measure to its own read, and fails on a
       missing edge.
     - read bench.
   * - R8
     - A lost bit with a negative signal passes a sigma-of-share row.
     - critical
     - Shares take the signal in the stored data's direction; a wrong latch
       decision or a signal that is not positive prints no number.
     - sense_margin and retention; the measurement tests keep the negative
       case.
   * - R9
     - A (VDD - VGS)/R bias moves the tail current 0.64 to 1.47 times across
       corners and pushes gm/ID outside 10 to 20 S/A.
     - major
     - A self-biased VGS-over-R reference with start-up, and a tail ratio of
       four.
     - bias_startup row; the gm/ID program's corner table.
   * - R10
     - Multi-cycle writes, whole-macro mismatch runs and held clocks put CI at
       185 to 240 CPU minutes.
     - major
     - One-cycle writes; the offset search runs one amplifier alone; holds
       stop the clock and let the step grow.
     - the CPU time of each bench in the README. Not met yet and listed: the
       whole macro costs about 2.5 to 3.5 s of CPU for each simulated ns, and
       the whole CI run of 2026-12-25 took 749 CPU minutes, 103 min on 8
       cores.
   * - R11
     - RWLB held until the output latch costs 1.1 pJ more per read and put SE
       at two times.
     - minor
     - The short read pulse, and one SE time for access and energy.
     - read bench energy_fast_pj.
   * - R12
     - Channel tunnelling during reads of its own row drains a stored '1' by
       0.46 V over 4,000 reads on a bare node.
     - major
     - A 5 fF storage node and the short read pulse. Simulation of the cell
       gives 0.07 aC a read, far below the plan's estimate.
     - not built: the read-disturb bench and the model's retention under
       continuous reads are pending.
   * - D1
     - ADDR, REN, WEN, LP and DIN cannot be held for a whole operation when
       operations run back to back.
     - critical
     - The control block registers ADDR, REN, WEN and LP, and each write
       driver registers DIN, on the rising CLK edge. Each register's input
       passes a hold delay, because the clocks reach the registers up to
       0.5 ns after CLK at slow_cold. Every deck changes its inputs 0.3 ns
       after the edge.
     - checkerboard, read, sense_margin and retention decks.
   * - D2
     - The second and third edges of a low-power read could restart it.
     - critical
     - REN is high for the first edge only. An edge with REN and WEN low is
       gated off in the control block and touches neither the running
       operation nor the registers.
     - checkerboard and read decks, which run low-power reads with a
       continuous 5 ns clock.
   * - D3
     - The sigma of the share hides one weak cell.
     - major
     - The signal is the worst of the 16 columns of the word, and a sample
       prints no share when that signal is under six offset sigmas. One
       sample cannot see the other seeds' offsets, so each sample searches the
       offsets of 16 amplifiers that share the bias and control lines, and
       takes their sigma.
     - sense_margin and retention; the measurement tests keep a weak '1' and
       a weak '0' cell with little offset of their own.
   * - D4
     - Access and model benches use the schematic array.
     - major
     - gc_array is drawn by layout/gc_array.tcl, and its extracted netlist runs
       in every row of signoff/mesogc.toml and in signoff/gc_array.toml.
     - signoff/gc_array.toml (DRC, LVS, access_fast on the extracted array).
       The model bench is not built yet.
   * - D5
     - Mismatch benches with one column of periphery miss the loads that
       reduce the signal at SE.
     - major
     - The signal runs use the whole macro, with all 16 input pairs on RREF,
       every column's data in the word, and every other row of the column
       holding a one.
     - sense_margin and retention.
   * - D6
     - Unselected timing devices clamp RTBL above the inverter's trip point.
     - critical
     - RTBL is discharged by one timing device whose source is a replica
       read wordline that the row decoder drives low for the read pulse only,
       and the control block latches the trip until the read ends.
     - read bench and checkerboard at every corner; sense_margin and
       retention print each sample's pulse width and give no share for a
       read whose pulse RTBL did not end.
   * - R13
     - Every macro bench read before the bias had settled: VBN was 0.28 to
       0.31 V at the reads against 0.356 V settled at tt, so the 16 fast
       tails drew about half their current and the read energy and
       lp_current were wrong.
     - critical
     - Every macro deck powers up and idles 1.2 us with the clock stopped
       and the step allowed to grow to 50 ns. Each run fails when VBN moved by
       1 mV or more over the last 200 ns of the idle, and prints VBN at SE of
       each measured read. The offset trials replay the macro's own VBN and
       read timing, so their tails carry the macro's current at SE.
     - read, checkerboard, sense_margin, retention and read_disturb, through
       tools/meas/settled.tcl and its tests.
   * - R14
     - The read pulse ran 0.3 ns past SE at tt, the tails stayed on 0.9 ns
       after SE, and the tail-enable lines switched large cancelling MOS
       capacitors: 5.34 pJ a read against 4 pJ.
     - major
     - The tails turn off three gate delays after SE, the RWLB pull-up is
       doubled, the tail legs are 0.5 um long with cancelling capacitors a
       quarter of the size, and the low-power SE chain idles in fast reads.
       The read energy is still over 4 pJ after three attempts.
     - read_energy (missed, pending with doc/attempts/read_energy.md) and
       lp_current at every corner.
   * - R15
     - The reference count and the timing capacitor were set from wire
       estimates that made up half of an RBL's load; on the drawn array the
       signal would have shrunk.
     - major
     - The top netlist drops the estimates on the array's nets, gc_array is
       extracted in every row, and the count is recomputed from the rate the
       read bench measures on the extracted array (0.478 of a '1' bitline's
       rate with 12 fingers, so 13 fingers for half the rate). A '0' bitline
       still droops at fast_hot, so the count was then raised to 16 fingers,
       where two sense_margin runs at fast_hot put the '1' and '0' signals
       within 10 mV of each other. RBL carries 7.9 fF of extracted wire
       against the 14 fF estimate, RREF 51 fF against 20 fF, and RTBL 3.8 fF
       against 4 fF. The timing capacitor stays: a '1' RBL has fallen the
       planned 0.25 V at SE at tt, but the pulse ends 0.36 ns after SE, and
       a smaller capacitor can't change that, because SE follows the start
       of the pulse by a fixed chain of about 0.45 ns while the loop from
       RTBL back to RWLB takes 0.4 to 0.6 ns. That is listed as read_pulse.
     - the read bench prints rate_ratio; sense_margin and retention on the
       extracted array.
   * - R16
     - Benches set the storage nodes and the MIMs' inner nodes by instance
       name, which the extracted array renumbers, and ngspice only warns when
       an initial condition misses.
     - critical
     - The macro decks run through tools/bench/deck.tcl or margin.tcl, which
       find each storage capacitor by its node in the netlist of the run. A
       run fails on an ignored initial condition and when a background one is
       below half the supply at the first read.
     - tools/bench/netlist.tcl and tools/meas/settled.tcl with their tests;
       every macro bench on the extracted array.
   * - R17
     - CI would pass its 7,200 s once the layout, the model and the flow were
       in.
     - major
     - Each cut is measured: the step cap of the macro runs, the offset
       trials without a bias block of their own, one offset process at a
       50 ps step, and the margin benches' macro cut to the rows that they
       write and read, with the left-out gates' load and mismatch draws
       kept. The whole CI run on 2026-12-26 took 79 min 34 s and about 615
       CPU minutes on a day when the machine ran the untouched benches about
       1.4 times slower than in the previous run; at that run's speed it
       comes to about 56 minutes. With the model, the refresh controller and
       its flow in, the whole CI run took 90 min 29 s and about 680 CPU
       minutes. The 60 and 70 minutes and the 400 CPU minutes were not met,
       and the row is listed.
     - the CI time of each landing (README's cost table).
   * - R18
     - A row read on every cycle at fast_hot loses charge by channel
       tunnelling in its read device, and nothing bounded the reads of a row
       between refreshes.
     - major
     - The read-disturb bench measures the loss per read at fast_hot, the
       model carries a loss per read from its own cell run, and the
       controller refreshes a row at its 256th read since its last restore.
     - make read-disturb (7.4 uV a read for a '1' at fast_hot); the model
       bench's cell run (10.2 uV a read at fast_hot); refresh_bench's case
       that reads one row on every cycle between its refreshes.
   * - R19
     - Refreshes triggered one refresh ahead of a deadline bunch up: 16
       writes on consecutive cycles and back-to-back low-power reads leave
       the last row restored about 20.15 us after its write.
     - major
     - A row falls due at 3,900 cycles, early enough for all 16 rows behind
       a low-power read (50 cycles). With the trigger set one refresh ahead
       by hand, the same case gave 20.16 us.
     - refresh_interval (19.665 us) and the case with all 16 deadlines
       together in refresh_bench.
   * - R20
     - CLK to DOUT is 3.7 to 3.9 ns at slow_cold, and DOUT is unknown after
       reset, so a write-back cannot take DIN from DOUT in the next cycle.
     - major
     - The controller takes DOUT into its DIN register on the edge after the
       read and writes it back on the edge after that. The flow constrains
       DOUT with a 3.97 ns input delay, over the 3.942 ns that the read
       bench measures at slow_cold.
     - refresh_reset (0 unknown outputs), refresh_bench, refresh_setup and
       refresh_hold.
   * - R21
     - A check read of the retention monitor selects no data row, so RREF
       stays at its precharge level while SE fires, and a fresh monitor '0'
       reads by its amplifier's offset alone.
     - major
     - The monitor row gets reference fingers of its own on RREF, sourced on
       its own read wordline, with the reference count recomputed.
     - Not built yet: the retention monitor is a later addition, and its
       check read at every corner will cover this row. Listed in
       signoff/pending.
   * - R22
     - A monitor that trips at zero signal with a quarter of a data cell's
       capacitance trips after the worst of 256 data cells at fast_hot.
     - critical
     - The monitor trips at the six-sigma signal through a stronger
       reference, uses several cells per stored value, and takes its
       capacitance ratio from the write device's leakage spread.
     - Not built yet, as R21. The monitor margin row (40 samples of the
       monitor block and of one cell, never the macro) will cover it.
   * - R23
     - The energy budget took charge off the tails and the control by cuts
       that had already failed: a shorter tails-first stage let RBL fall
       before RWLB, and without the cancel capacitors VBN sagged by SE.
     - major
     - Each cut is measured with the per-block split before it is taken
       (`make read-energy`, doc/attempts/read_energy.md). The read is timed
       from the replica path. The VBN kick is answered in the circuit, with
       one leg finger switched at its source for every one to four at its
       drain, and the lines are held on the precharge through the
       tails-first wait. The read bench judges the worst of its fast reads,
       the ones word after a low-power read with every address bit changed;
       the circuit in the netlists draws 3.77 pJ on it at tt.
     - read_energy at tt; VBN at SE in every checkerboard read (vbn_se_mv)
       and in every read of the read bench; the 40-sample signal and
       retention rows.
   * - R24
     - The refresh bench keeps one longest interval over all its cases, so
       an adaptive-mode case would fail the 20 us refresh_interval row and
       the skipped_row_count fault would prove nothing more.
     - major
     - Adaptive mode gets its own command bench and figures, and
       refresh_rtl stays in fixed mode.
     - Not built yet: adaptive refresh is a later addition. refresh_rtl and
       skipped_row_count are unchanged.
   * - R25
     - More macro retention samples at fs_hot and monitor samples on the
       macro, with two new analog configurations, would put CI over the 960
       CPU minutes that 120 minutes on 8 cores allow.
     - major
     - No new mismatch run goes on the macro. The model bench's new
       transistor hold runs one extracted cell at the corner without
       mismatch, and each new analog configuration will run three corners.
     - The README's cost table from the whole CI run on commit 943eb1c
       (about 580 CPU minutes in 4,318 s); the model bench's hold costs
       seconds a corner. The project's CI took 6,262 s on an earlier landing,
       so the budget stands in signoff/pending.
   * - R26
     - The kept fast_hot model parameters predated a shorter low-power SE
       delay: the model's low-power access was 26% off the transistors.
     - minor
     - The model bench also runs the kept file against its transistor read.
       The file was kept again.
     - model_kept_fast, model_kept_lp.

Minor points taken into the plan without a row: the preamp headroom is
checked at fast_hot and slow_cold (block deck of the sense amplifier), the
offset trim search runs at the common mode the macro has at SE, and the write
level is checked at the crossings of 1.32 V with VPP 3.0 V, hot and cold
(column deck, 3.5 to 3.9 mV short of VDD against 50 mV, doc/crossings.md).

Lesser points on the model and the controller. The read-disturb loss per
read is about 0.1 aC, not fC (the model carries it in microvolts a read of
the storage level). A circuit fault that the model's own rows judge is not
caught, because the model takes its parameters from the same faulty blocks,
so the second planted circuit fault, lp_select_polarity, is judged by
lp_current at tt (the project's row lp_current_typical, which runs one read
where lp_current runs five), and the model's low-power access is recorded
beside it in the README. Retention against temperature comes from a sweep of the storage cell
at 0, 27, 45, 65 and 85 C inside the model bench. The flow's constraints take
the macro's measured set-up (484 ps), hold (-62.5 ps) and CLK to DOUT (3.97 ns, over the 3.942 ns at slow_cold).

Lesser points on the read-energy redesign. With SE fired shortly after the
trip, RWLB still returned 0.4 to 0.6 ns later. The read bench's read_pulse row
measures it (RWLB back less SE, worst read). SE now fires from the replica
wordline's return, and the pulse ends 0.11 to 0.24 ns before SE at every
corner in the read bench. MREQ, the monitor's request, comes
after CLK to DOUT and a compare, so the controller will register it and act
a cycle later, and the monitor is restored and a round run at reset and on
entering adaptive mode. Each monitor bitline must match a data RBL's
capacitance, or the trip level moves. These three belong to the retention
monitor and are not built yet.
