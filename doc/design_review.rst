Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
requirements and the plan. They worked concrete cases through it by reading and arithmetic, with no
simulation, and reported only faults that they could show. The plan was fixed after each review, and no
limit was eased. A second review of the plan added cases S1 to S3, and a review of the first whole circuit (its
benches rerun on clean clones, and its netlists and FSM read against the specification) added B1 to
B10, and a review of the circuit with the staircase and the accumulator drawn added C1 to C8. The table keeps each finding, its severity, the fix, and the test or run that covers it. Where the
covering run does not exist yet or its row is not met, the item is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Typical trim of channel 1 at +0.60 uA. A's I/O node sits near its Vgs and a comparator precharged
       to VDDA/2 shares 55 to 110 fC with it, against 7.7 fC for one last weight, so the comparator
       carries an offset of 25 to 60 nA.
     - blocks residual offset and angle rows
     - The integrating stage trips at a replica of the copier's zero-signal I/O voltage, and is
       precharged there, so the shared charge is proportional to the signal and vanishes at the threshold.
     - comparator bench (offset_na, with A's I/O capacitance on X), residual_offset
   * - R2
     - Conversion at 44 degrees after trims of +0.60 and -0.60 uA. After the replay no copier holds
       minus the signal, and S carries the trim sign, so octants mirror.
     - blocks both angle rows
     - After S samples B, G samples S. The FSM XORs each later sign read with the channel's trim sign.
     - angle_error_typ, angle_error_corners, logic bench with both trim signs
   * - R3
     - Channel 2 at -0.60 uA with the 5 MOhm source returned to VSS draws another 0.22 uA and leaves
       the trim range.
     - blocks residual offset
     - Every bench returns 5 MOhm and 2 pF to a 1.1 V node. The trim range budget includes the pin
       deviation over 5 MOhm.
     - residual bench at +0.60 and -0.60 uA, which prints both pin voltages
   * - R4
     - The comparator's second stage sits at its trip point during precharge and draws about 35 uA.
     - blocks active current
     - The plan gated the second stage with p2. That kicked y and vbp at each read, so the stage runs
       instead from a 0.5 uA source in every phase, and at its trip point it draws no more than that.
     - active_current, comparator bench current_ua
   * - R5
     - The trim has an X-reads-S step that the conversion lacked, and held I/O nodes floated, so trim
       and replay differed.
     - eats residual offset margin at the fast corner
     - The conversion keeps the X-reads-S step (it checks the fused sign). Held copiers are parked on a
       dummy load in p2 and the sensor copiers whenever they are off the bus.
     - residual_offset at the fast corner
   * - R6
     - CI time. About 1,000 time points a cycle at 350 devices put the rows at 8 to 16 CPU hours.
     - blocks CI
     - Whole circuit at most 300 devices. Bench budgets from measured points a cycle. Circuit faults aimed
       at short rows. A clock generator whose phase edges all follow a clk edge within 15 ns, so the
       benches run at trtol 7.
     - CPU table and CI wall time in the README. Every bench runs to its end in CI
   * - R7
     - Supply square wave at 1 MHz, five times the clock. Samples taken in both phases see VDDA in
       opposite states, so the kicks add in every weight.
     - blocks supply step
     - Every copier samples at a p1 end. Switch drivers run on VDDQ, an RC-filtered VDDA. Replica trip
       point.
     - supply_step at every corner
   * - R8
     - kT/C noise of about 30 sampling events at 1 nA rms each gives 5.8 nA rms, which the noiseless
       transistor row cannot show.
     - eats residual offset margin on silicon
     - gm at most 8 uS and 2 pF of storage (about 0.35 nA rms a sample). The model sums every sampling
       event and labels the result an estimate.
     - model bench noise estimate (pending)
   * - R9
     - A 4-bit ratio conversion at radix 0.545 with a table fixed at 0.52 reads two codes off, and any
       16-entry table skips codes.
     - blocks the angle rows and the DNL stretch rows
     - Five SAR steps and a 32-entry table to the four LSBs.
     - angle rows, logic bench table check, linearity bench (pending)
   * - R10
     - Both residuals lie anywhere within one last weight, so a model that lands one code away uses most
       of the 5 nA agreement limit.
     - eats model agreement margin
     - The model runs its own SAR with every error term, and also reports the residual for the
       transistors' code.
     - agreement bench (pending)
   * - S1
     - S cannot settle on the sensor pin in one phase. The pin's 2 pF adds to S's storage, the loop time
       constant is about 0.55 us, and 2.2 us leaves about 2% of the step, so a trim after power-up and a
       later conversion see different histories.
     - blocks residual offset
     - S samples the pin in three consecutive p1 phases in trim and in conversion, and the pin is held by
       the park load P in between. The same three cycles let every other copier sample once, because a
       first sample from a discharged gate is slew limited. The residual bench trims from discharged gates
       and reads a zero-field conversion that follows a full-scale one.
     - residual_offset at every corner with three mismatch samples. One typical sample stops with
       'Timestep too small', so the row is listed in signoff/pending
   * - S2
     - The signal gain of a channel is b to the power of its accepted trim bits, so channels with
       different codes see different gains, and benches with equal and opposite offsets hide it.
     - can eat the angle limit
     - Budget the accumulator loss per accepted bit at 0.3% at most, and run angles near 45 degrees with
       offsets of 0 and 0.60 uA both ways round.
     - project rows accumulator_gain on the radix bench (b within 0.3% of one at every corner with five
       mismatch samples), angle_error_offset_on_sine and angle_error_offset_on_cosine (see B5)
   * - S3
     - No transistor run covers the octant from 45 to 90 degrees, so a decoding error common to the FSM
       and the model would pass every angle row.
     - misses a logic fault
     - Add an angle such as 62 degrees to the typical angle runs.
     - angle_error_typ, whose nine typical angles include 62 degrees, and the logic bench at 50 and 62
       degrees
   * - B1
     - The residual and supply benches stopped with 'Timestep too small' at the slow corner, and
       others stopped at tt, 100 to 360 ns after a clock edge.
     - blocks residual_offset and supply_step
     - The comparator latch and the switch drivers hold every node (no node floats on its charge),
       the supplies ramp over 3 us, and every whole-circuit bench runs at trtol 7. The comparator's
       decision swings fully through a third stage. In the CI run of fcdf8fc the fast angle runs
       still stopped where that stage crawls through mid-rail after a small input, and one slow
       residual run in the supply ramp, where the clock generator's level shifter resolves with VDDD
       near 0.7 V. Both are listed; a regenerating latch and a defined power-up state of the level
       shifter are not built yet.
     - residual_offset and supply_step at every corner and sample in CI
   * - B2
     - With every row whole, CI needs about 370 CPU minutes, which a 2-core machine cannot give in
       120 minutes. 70 to 77% of the time points lie within 20 ns of a clk edge.
     - blocks CI on a smaller machine
     - trtol 7 instead of 1 (about 465 points a cycle instead of 780), and the drawn blocks simulated
       with their fingers merged. One CI run takes 281 CPU minutes (fcdf8fc). A profile charges most
       of the points at each clk edge to the clock generator's chain of stages (design notes). A
       shorter chain and an idle analog clock are not done yet.
     - cost table from the CI run's logs (scripts/cost_table.py), simulation-cost in signoff/pending
   * - B3
     - The radix bench counted a power-up rise of its meter line at fast, so every reading shifted.
     - false failure of radix
     - Rises are counted after the clock hold.
     - radix at every corner with five samples
   * - B4
     - Without mismatch channel 2 read 10.9 nA (tt) and 12.4 nA (fast) against 3.7 and 7.8 nA on
       channel 1. The store of the replayed residual into S has no counterpart in the trim.
     - eats residual_offset margin
     - Both channels read a residual of the same sign. Probes in a residual run showed that trim and
       replay agree to a few uV on every held gate, and that the store into S lost 2.8 to 3.0 nA: the
       half-size dummy of S's feedback switch took back too little charge with the bus on the far
       side. Its dummy is now 0.45 um (hold error 0.13 to 0.16 nA at every corner in a store bench,
       residual at tt 6.0 and 7.8 nA against 8.3 and 10.1 nA). The rest of the common part is the
       trial path: copier A's sample and the comparator's flip point, about 2 nA together.
     - residual_offset at every corner and sample
   * - B5
     - b read 1.007 to 1.010, and the unequal-offset rows used codes one or two accepted bits apart.
     - eats the angle margin when the codes differ
     - b was a measuring error (the last weight was left out of R0). Gain and transfer offset are now
       fitted apart, and b is 0.9995 to 1.0002. The review rows use offsets of 0.05 and 0.405 uA
       both ways round, whose codes accept 4 and 1 bits. Five bits apart needs the larger offset
       within about 5 nA below the first weight (0.41 uA already crossed it), and with b within 0.05%
       of one three bits give at most 0.15% of gain difference.
     - accumulator_gain, angle_error_offset_on_sine, angle_error_offset_on_cosine
   * - B6
     - Copier A's I/O node was open in the second p2 of a bit and fell to 0.5 V.
     - eats settling margin at slow
     - A is parked on DL2 whenever it neither samples, nor feeds B, nor drives the bus.
     - radix and residual_offset at slow
   * - B7
     - clkd leads p1 by 6.7 to 9.2 ns and a switch driver takes a line that falls after p1 rose as
       high for the whole phase.
     - can corrupt any sample on silicon
     - The swdrv bench measures the latest safe fall after p1 (1.3 to 2.6 ns), and doc/timing.md
       gives the line budget (6.7 ns at slow) that the flow of the FSM must meet.
     - swdrv bench (not a row), flow setup slack (pending with the flow)
   * - B8
     - vbp had 4.3 pF to VDDA and almost none to VSS, and a routed bias line would lag each supply
       step.
     - blocks supply_step once drawn
     - The drawn blocks route vbp, vbpc and vbnc between wires of their own rail (at most 1.7 fF to
       the other rail extracted), and the top-level routes are estimated the same way: 30 fF to their
       own rail and 2 fF to the other. With 30 fF to the opposite rail the supply bench at slow read
       7.57 nA, and with shielded routes 3.41 nA (schematic blocks) and 0.0001 nA (drawn blocks).
     - supply_step at every corner
   * - B9
     - S and G parked at the uncorrected pin current dumped 16 to 67 fC of their I/O capacitors onto
       x in a read.
     - spoils DNL
     - S and G have no I/O capacitor, since they are never left open, and they park on a load of
       their own that sits within 7 mV of the trip point (parked read 0.58 to 1.49 nA).
     - project row comparator_parked_read (comparator bench, S parked at plus and minus 1.8 uA)
   * - B10
     - A J mismatch between C2 and C3 scales every weight, leaving a trim range of only 3 sigma.
     - eats trim range under mismatch
     - The sources of C2 and C3 and the reference mirror of the bias have four times their area. The
       radix bench prints the first weight and the range of eight weights.
     - radix bench first_weight_ua and range_ua, residual_offset with mismatch at slow
   * - C1
     - A read of a fraction of a nA after a large opposite one left the comparator's third stage at a
       mid level at the end of p2, and three FSM flops with different cones took cmp, so the code
       could record a decision that the copiers did not make. Both fast angle runs stopped there.
     - a wrong trim or angle on silicon, and the fast angle row blocked
     - A StrongARM latch on z against vddd, strobed by the clock generator's clkhb four stages
       before clkd, regenerates the decision and holds it through p1. One FSM flop takes cmp, and
       every use is decoded from it (doc/timing.md). The decision bench finds the band in which cmp
       is not settled 1 ns before clkd narrower than its 0.002 nA bracket at tt, slow and fast.
     - project row comparator_decision_band at every corner, angle_error_corners at fast
   * - C3
     - Rows met in earlier CI runs (angle_error_corners, supply_step) were listed in signoff/pending
       when they regressed, and the wildcard also excused the corners that passed.
     - hides regressions
     - No row that was met is listed. residual_offset, whose slow sample 2 had stopped in the
       supply ramp, reads 2.5 to 10.5 nA at every corner and sample (residual, 4b1e0b2) and is
       no longer listed.
     - CI fails when a met row is missed
   * - C4
     - The angle deck started its code at 0 and printed code_error_lsb from a run that had stopped.
     - a stopped run can print a pass
     - scripts/angle_measure.py prints the figures only when the tester finished and every conversion
       reported its code at the angle that was set. Its tests give a stopped run, a missing
       conversion, a repeated measure and a garbled line, each of which must fail.
     - tests/measure/test_angle_measure.py in make test
   * - C8
     - The CI of 35ca0e7 took 148 minutes of wall time and 293 CPU minutes on 2 cores, against the
       120 minutes of CI.
     - nothing lands from a 2-core machine
     - The angle rows share one trim (locked rows), the supply bench's square wave has edges only in
       its stepped window, and the whole-circuit decks use the default sparse solver, which took
       less than half of KLU's CPU time at fast (design notes, Simulation). An analog clock held while
       the FSM idles was tried and not kept: it cut the residual runs by about a tenth more but
       moved supply_step at slow to 7.39 nA.
     - clean-clone CI of 6c54939 under taskset -c 0,1: 1 h 29 min and 176 CPU minutes (README,
       Simulation cost)
   * - D1
     - Supply steps ending 2 ns before p1 ends moved the trim two codes (7.06 nA at slow).
     - blocks supply_step
     - 2 um PMOS cascodes, the I/O node on the middle pad.
     - supply_step_late_edge at every corner
   * - D2
     - The supply row read "during channel 1", though only its trim is stepped; drift was listed as
       unbuilt, though a 27 C trim leaves over 15 nA at both ends.
     - misleads a user
     - Both state their conditions.
     - README, signoff/pending
   * - D3
     - 125 C, 3.0 V, -0.6 uA on input 1. S's trim sample from discharged gates was unsettled, and
       at ss the weights barely covered it.
     - blocks residual offset
     - Six priming cycles open the trim. The range is listed.
     - residual_offset_hot_low_supply
