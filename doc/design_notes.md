# Design notes

Short notes on what failed while the first cut was built, why, and what changed. Figures are from
schematic simulations at the typical corner unless a note says otherwise.

## Copier

- The first copier netlist used `ln` as a subcircuit parameter for the memory length. ngspice reads `ln`
  as the natural logarithm and stops with a formula error, so the parameters now have whole names
  (`wmem`, `lmem`, `fmem`, `wsrc`, `fsrc`, `wcas`).
- We expected the sampling loop to settle with the I/O capacitance over gm and to need I/O capacitance
  for phase margin. In the loop the switch joins the I/O node to the 2 pF gate, so below the switch pole
  both capacitances count and the loop has a single dominant pole at gm/(C_io + C_gate), about 0.55 MHz.
  The second pole, the switch resistance against the series combination of the two capacitances, sits
  above 100 MHz. The stability bench shows about 90 degrees for the unit copier and the ratio pair. The
  0.25 pF on the I/O node is kept because it slows the drift of a held node through the non-overlap
  gaps.
- A first transfer test read half the sampled current. The bench current source drove an open ideal
  switch and pushed its current through the switch's off resistance. The source is now parked on a
  voltage node when it is off.
- The settling of the loop from a discharged gate is slew limited (2 pF at 3 uA), so a sample taken
  2.2 us after power-up is 15 nA short. In the radix bench the first weight after power-up came out
  about 5% low, while the later weights followed the radix. A trim right after power-up would then use
  other weights than its replay. Each channel sequence now lets C1, C2, C3, B, A and G sample once in
  the three cycles in which S samples the pin (G and B take the idle bus, which carries no current),
  and the radix bench does the same before its first pass.
- The ratio copiers could not use the unit copier's finger at its current density (the fingers would be
  0.01 um wide), so C2 and C3 run 0.2 uA a finger of w = 0.15 um, l = 22.5 um, 13 and 12 fingers, with
  their PMOS sources in the same ratio. Their sampling voltage is 1.30 V against 1.39 V for the unit copier,
  which leaves the held C1 cascode in saturation.
- The radix bench with five mismatch samples read first weights of 0.324 to 0.342 uA (about 2% a
  sigma) and trim ranges down to 0.670 uA at slow, against the 0.645 uA that channel 2 needs there.
  The weight scale came mostly from the bias mirror that makes the staircase reference, whose devices
  were 11 to 20 um2, and partly from the sources of C2 and C3, whose mismatch is an offset in every
  split. The reference mirror (XMN1 to XMN3, XMP1 and XMP6) now has four times its area, and C2 and C3
  have sources of 1.6 by 8 um a finger. XMP1 and XMP6 are 8 um long against the 4 um sources of the
  copiers, so they are drawn 8% wide, which keeps J within 0.4% of the first cut (bias bench at tt).
- S and G lost their 0.25 pF I/O capacitors. They sit on the pin, the bus or the park load in every
  phase, so nothing drifts, and a read of S parked at the uncorrected pin current no longer dumps
  16 to 67 fC onto x. The capacitors moved from the copier cell into the staircase and the accumulator,
  whose copiers are held open through the gaps.
- The residual of both channels carried a common error of the same sign. A residual run at tt without
  mismatch with probes on S's bus switch and on x (trim, full-scale and zero-field conversions; a hand
  run of the residual deck of c47cadd's CI run, schematic blocks) showed
  that trim and replay agree to 5 uV on B's gate and 3 uV on S's pin sample, so the cancellation
  works. S's gate fell 0.44 mV when the feedback switch (sfb) opened after S stored B's residual, and
  the held current read 2.8 nA (channel 1) and 3.0 nA (channel 2) above what S had sampled. That store
  has no counterpart in the trim. With the bus and no I/O capacitor on the far side, most of the
  switch's channel charge goes to the gate, so the half-size dummy took back too little. A hand deck
  outside the project (S, its drivers, B through its bout switch, 80 fF of bus, 20 fF on each line,
  schematic cells of 367bbbc) read a hold error of 2.4 to 2.5 nA with the 0.3 um dummy, 0.13 to
  0.16 nA with 0.45 um and -0.6 nA with 0.5 um, at tt and 27 C, ss and -40 C, and ff and 125 C, all
  at 3.3 V. The dummy of the feedback switch is now 0.45 um, and the residual bench at tt without
  mismatch (3fce3a0, schematic blocks) read 6.0 and 7.8 nA against 8.3 and 10.1 nA. What is left above the quantisation lies in the trial path:
  in the last reads x saw about 1.7 nA less than B and the trial weight carry (copier A's sample), and
  the comparator flipped between 0.4 and 0.9 nA into x.

## Bias, clock generator and switch drivers

- A wide-swing cascode diode for vbp could not be built with the J drains held 1 V below vdda, because
  that exceeds the Vsg of J. vbp is a plain PMOS diode, and vbpc comes from a separate two-diode stack.
- With its cascode on vbpc, the staircase reference could not reach vdda - 0.8 V. Its cascode gate now
  sits on the middle node of the vbpc stack.
- The first vbnc replica (a cascode over a diode) left the memory device 0.17 V of saturation margin at
  the fast corner. A memory replica diode with an rppd above it tracks the memory Vgs and keeps at least
  0.31 V.
- J came out 1.3% high from channel-length modulation in the NMOS mirror. The mirror is now l = 10 um.
- The switch driver held sw low only by its charge while the phase was high and the line low. An NMOS
  from swb now holds it, so the driver is a full latch.
- vbp, vbpc and vbnc had no wire load in the schematic. Each now carries 30 fF to the opposite rail,
  as a routed line beside other wires would.
- Driving the first clock generator's RC delay stages from the phase outputs dipped vddq by 315 mV at
  each edge, so they were driven from vdda copies of the phases. The RC stages are gone since (see
  Simulation).
- With 30 fF of estimated wire load from vbp, vbpc and vbnc to the opposite rail, the supply bench at
  slow read 7.57 nA: the trim with steps on VDDA accepted one more weight on channel 1. tt and fast
  read under 0.001 nA. The drawn staircase and accumulator route the bias lines between lines of their
  own rail and extract at most 1.7 fF to the other one, so the top-level estimate stood for an
  unshielded route that the layout does not use. The top-level bias routes are now estimated as
  shielded too (30 fF to their own rail, 2 fF to the other), and the supply bench at slow reads 3.41 nA.

## Accumulator

- The radix bench formed the transfer gain b with R0 taken as the last first-pass reading, which is R0
  less the last weight, a^7 of the first one (about 1%). b then read 1.006 to 1.010 at every corner,
  and c_eff came out about 1% low. With the last weight added back b read 0.995 to 0.999, still 0.4%
  low at fast. A straight line through the seven accepted transfers of the second pass separates the
  gain from an offset of about 1.2 nA a transfer at fast, which trim and replay cancel, and the gain
  then reads 0.9996 at fast (radix, fast, no mismatch). The gain is a project row now
  (accumulator_gain, within 0.3%).
- Copier A was open in the second p2 of every bit and in a rejected p1, and its I/O node fell to about
  0.5 V at fast, so the next trial started 0.9 V away. A is now parked on DL2 through three switches in
  series on stepb, acceptb and axb, which conduct whenever A neither samples, nor feeds B, nor drives
  the bus.
- Both channels of the residual bench now read a residual of the same sign (7.9 to 11.2 nA at tt with
  mismatch), where the first cut read 3 to 6.6 nA. A run at tt without mismatch read 8.3 and 10.1 nA,
  and the same run without the park of A read 6.5 and 10.0 nA, so the park adds about 2 nA on
  channel 1 and is not the main part. The common error sits on the quantisation residual, in the same
  polarity for both channels, and its cause is not found yet.

## Comparator

- A single long input device did not sit at the copier's zero-signal voltage (35 mV off, about 5 nA).
  Three devices of the memory geometry in series at 1 uA sit within 3 mV at every corner.
- The two 1 um switches that join copier A, the bus and x at the start of a read pull charge out of x,
  about 3 nA of offset each. A dummy on the complement added to it. The compensation device is driven by
  pre, so it returns its channel charge as the read starts.
- Gating the second stage with p2, as planned, kicked y by about 90 mV at each read and stepped vbp. The
  stage runs from a 0.5 uA source instead, so it draws no crowbar current in precharge either.
- A pass-gate latch dumped its charge into the second stage and made the decision depend on the last
  one. A clocked inverter on vddd replaced it.
- The latch node hold floated outside p2, and the two inner nodes of the clocked inverter floated
  whenever z crossed a threshold in p1. z now drives a plain inverter, a pass gate in p2 joins it to
  hold, and a weak inverter from cmp holds hold outside p2. With a keeper 2 and 4 um long, a slow run
  (mismatch sample 2) stopped with 'Timestep too small' at 869.1 us, 1.6 us into a read phase, where the
  pass gate, driven from a 1.08 V inverter at -40 C, pulled hold up against the keeper for 0.6 us
  before the loop flipped. With keepers 20 um long the same run went through.
- Both slow angle runs stopped at 212.9 us, 397 ns into a read phase of the trim, with the 20 um
  keepers. In that read the input was small, y rose only to 1.55 V, and z settled near 0.3 V, where
  XMN2 (0.5 by 27 um) sinks only the 0.5 uA of J2. The inverter after z runs from the 1.08 V VDDD on hv
  devices whose thresholds are near 0.9 V at -40 C, so at 0.3 V its PMOS is in weak inversion, zb and
  hold rose by subthreshold current over 0.4 us, and the run stopped as the hold and cmp loop began
  to flip.
- A third stage now swings the decision fully to vdda first: an NMOS of 0.5 by 0.45 um on z against a
  0.3 by 20 um PMOS whose gate sits on vddd, so the swing kicks no bias line. Two vddd inverters bring
  it down before the pass gate. In the failing read (slow, 1 nA after -0.7 uA) z reached 0.39 V, the
  third stage went cleanly to 3.0 V and cmp switched within p2, and both slow angle runs went to their
  end with 0 LSB. A first load of 0.3 by 4 um drew 2.3 uA and raised the comparator's current from
  1.5 to 3.9 uA. At 20 um it draws 0.4 to 0.5 uA.
- S and G parked on the pin's park load, so 1.8 uA of pin current moved S's I/O node 160 to 390 mV
  from the trip point, and a read carried that charge onto x (1.95 to 3.42 nA). They now park on a load
  of their own, a memory diode on a J source, which sits within 7 mV of the trip point at every corner
  and crossing, because S and G hold s and -s. The parked read is 0.58 to 1.49 nA and the same for
  both signs of pin current.
- The offset of a read follows the step on x as the read starts. At 125 C and 3.0 V the 1 um read
  switches took back relatively less charge than the 2.3 um dummy on pre returned, and A's read was
  offset by 2.6 to 2.7 nA at the hot crossings. With a 1.8 um dummy the offset is -0.60 to 1.67 nA over
  the three corners and the three crossings. A slow release of the precharge switch (1 MOhm and 0.3 pF)
  kept A's read within 0.9 nA everywhere, but the parked read then showed S's own hold error (2 to
  3.5 nA), which the read's charge step had been offsetting, so it was not kept.
- With the third stage and the drawn blocks, both fast angle runs of the CI run of fcdf8fc stopped with
  'Timestep too small' at 110.33 us, 330 ns into a read of the trim. z had settled near 0.5 V after a
  small input, where the third stage's NMOS at 125 C is itself at its threshold, and the stage's output
  fell from 3.57 V through mid-rail over 300 ns. More gain after an integrator that can settle at any
  level only moves the crawl to the next stage. The decision needs a latch that regenerates from
  whatever z holds when the read ends, and it is not built yet.

- The chain after z (third stage, two inverters, pass gate and keeper) was replaced by a latch that
  regenerates. It is a StrongARM latch on VDDA with PMOS inputs on z and on vddd, reset while clkhb
  is high and started as clkhb falls at the rising clk edge, and one VDDD inverter on its output
  drives cmp. The comparator has 24 devices against 23 and draws 1.54 to 1.56 uA against about
  2.0 uA, since the third stage's load is gone. The comparator bench reads an offset of -0.15,
  0.20 and -0.23 nA and a parked read of 1.49, 0.58 and 0.82 nA at tt, slow and fast (schematic,
  d8603bc).
- A latch strobed as p2 falls settled cmp only 0.75 to 1.13 ns before clkd at fast, because clkd
  follows p2 through one VDDD inverter. Strobing from p2b through a local inverter left about 2 ns at
  fast. clkhb falls four stages before p2, and the bench now finds cmp settled 2.28 to 4.02 ns
  before clkd even at the edge of the undecided band (comparator_decision at the three corners,
  4b1e0b2, schematic).
- The first latch took cmp from out_a alone. The output inverter is several times the latch's own
  capacitance, so out_b rose first in every run and cmp read high whatever z held. A twin inverter
  on out_b balances the two sides.
- A latch that compared y with x, which the precharge makes equal, moved the read offset by +1.0 nA
  at slow and +2.6 nA at fast, because the precharge switch's charge on y then counts directly. The
  latch compares z, behind the second stage's gain, with vddd.
- One of the 22 runs of the comparator bench at tt stopped with 'Timestep too small' at the strobe.
  The latch nodes had no capacitance beyond their devices. They carry local wiring estimates of 1 and
  2 fF now, and the bench ran through at all three corners.
- The decision bench needs the clock generator and the read driver, whose latches, with x reading in
  p2, give the operating point no unique solution (gmin and source stepping failed in every run
  at tt). It is a deck of its own that starts from discharged nodes with ramped supplies. With the
  real driver's edges the small read flips at 3.2, 2.0 and 5.4 nA at tt, slow and fast, against
  -0.15 to 0.20 nA with the comparator bench's 10 ns phase edges, so the read's charge step depends
  on the edges. The residual bench, which uses the macro's drivers, measures what reaches the trim.

## Sequencing and the bus

- The bus sbus floats whenever no transfer uses it, and a read started from wherever the last read had
  left it. The charge of 80 fF over a swing of up to 1 V into x is worth tens of nA in one phase. The FSM
  line sbpark now joins the idle bus to x in p1, where the comparator's precharge loop holds it at the
  trip point.

## Trim at 125 C and 3.0 V

- With -0.6 uA of offset on input 1 at 125 C and 3.0 V, the residual of input 1 came close to the 15
  nA limit. The row residual_offset_hot_low_supply read 12.89 nA at tt and 14.76 nA at slow (signoff
  sim of the residual bench, 42ce84f, mismatch seed 1, extracted blocks), so it was met at slow by
  0.24 nA. A whole-circuit run outside the project's benches, with the FSM lines driven through
  sg13g2 buffers, read 15.7 and 19.9 nA, and its node probes showed the cause. The trim started from
  discharged gates, so S's pin sample in channel cycles 0 to 2 slewed up from 0 V while the first
  samples of every other copier pulled vbp and vbnc away. S stored a gate about 1 mV above the one
  that every later conversion stores, which is 7 to 8 nA at a memory gm of about 7 uS. The trim code
  corrected the unsettled sample, and the difference stayed in the residual.
- A trim now opens with six priming cycles. Both S copiers sample their pins in all six, and G1, C1,
  the staircase split, B, A and G2 take one sample each in the first three. The residual deck of
  4d8ef1d with node saves added (tt, 125 C, 3.0 V, offsets -0.6 and +0.6 uA, mismatch seed 1,
  extracted blocks) showed S1 holding 1.34199 V after the trim's last pin sample and after the
  zero-field conversion's alike, and input 1 read 6.59 nA at tt and 8.98 nA at slow, against 12.89
  and 14.76 nA without priming.
- With the sample settled, the run outside the project's benches took channel 1's code to full scale
  at ss, 125 C and 3.0 V and left 14.98 nA. There the eight weights must cover 0.6 uA of offset, the
  60 nA that the pin returns through the sensor's 5 MOhm from 1.40 V, and the errors of the copiers
  and the transfers, and the radix bench at that pairing reads a transfer offset of about 8 nA (see
  Corner crossings). In the project's bench on mismatch seed 1, channel 1's code at slow stops short
  of full scale (1_11110111). We tried a staircase reference of 3/4 of the vbp diode instead of
  0.713 (XMP6 6.48 um), which raises every weight by 5.2%. With it on the files of 4d8ef1d the
  residual row at 125 C and 3.0 V read 9.52 nA at tt and 9.48 nA at slow, but in its whole sign-off
  run six runs stopped with 'Timestep too small' in the supply ramp, between 1.0 and 1.9 us (three
  runs of the angle deck, one residual, one radix and one comparator_decision run, the last with
  trouble at node iref). At 1.03 us in the fast residual run the clock generator's level shifter
  flipped with VDDD at 0.45 V, the stop of design review B1. The reference stays at 0.713, and the
  range at that pairing is listed in signoff/pending until the level shifter has a defined power-up
  state.
- In the whole sign-off run of 4d8ef1d (make signoff, extracted blocks) the row at 125 C and 3.0 V
  reads 6.59 nA at tt and 8.98 nA at slow, both on input 1, and the residual row reads 4.4 to 8.4,
  2.6 to 3.4 and 9.1 to 10.7 nA at tt, slow and fast, as before. The stepped trim of
  supply_step_late_edge at tt now lands one last weight away from the clean trim (0_10011100 against
  0_10011101), so that row reads 4.42 nA there, against 0.0076 nA before.

## Layout

- Magic extracts one device per finger, so the drawn staircase and accumulator came to 148 and 95
  devices against 39 and 29 in their schematics, and a radix run took 124 CPU seconds against 52.
  scripts/merge_fingers.py merges parallel fingers of one model, length and set of nets into one
  device with the summed width, ng and junction areas, drops dummies with every terminal on one net,
  and keeps all of Magic's capacitance. A radix run then costs what the schematic did (53 s at tt),
  and staircase.ratio and accumulator.c_eff agree with the per-finger netlists to 0.002%. A merged
  device takes one mismatch draw, as the schematic's ng device does.
- The first staircase extracted 207 fF between g2 and g3. The C2 and C3 memory fingers stood 1.11 um
  apart, and their 20 um gate straps and gate poly faced each other along the whole finger. The 27
  fingers now stand 1.8 um apart, copied flat into one cell so that their thick-oxide marker stays one
  region, with a VSS strip of poly, Metal1 and Metal2 between each two and a VSS Metal3 line between
  the gate trunks. The common centroid is unchanged, and g2 and g3 couple by 2.0 fF, with about 150 fF
  more from each gate to VSS.
- The gate dummies on g2 and g3 extracted source junctions of 110.5 and 102 um2, the Metal1 area of
  the whole gate net. Magic joins both sides of a device whose drain and source are one net, and
  ext2spice fills the empty second terminal with the net's total in the terminal's resistance class,
  which on this kit is Metal1. No drawing avoids it, so the merge gives every such device its measured
  side on both junctions. The block configurations simulate Magic's own netlist, with these junctions.
- In the first drawn blocks the held gates shared the Metal4 tracks with the I/O and switch lines and
  picked up 0.7 to 4 fF from them, which no dummy compensates (0.1 fF from a 3.3 V line moves a held
  current by about 1.2 nA). The radix bench's transfer offset rose from 0.5 to 1.2 nA to 5.6 to 8.3 nA,
  and the residual at tt without mismatch from 6.0 to 17.2 nA. Each held gate now runs in TopMetal1
  straight into its capacitor plate over a Metal5 VSS strip, its switches sit in a row ringed by VSS
  where no control line crosses the gate, and in the C2 and C3 array each finger's gate rails are cut
  under the other copier's trunk and bridged with VSS under a Metal4 VSS sheet. ga and gb now couple
  to any net by at most 0.02 fF beyond the devices' own overlaps, g2 and g3 by 0.2 fF to each other,
  and the transfer offset is 1.0 to 2.1 nA (radix bench at the three corners, 1940905). g2 and g3
  still see 0.07 to 0.34 fF from c2, w and the drains.

## Supply steps

- The supply bench stepped VDDA upward with edges ending 18 ns before each falling clk edge, and
  supply_step read 0.003, 3.96 and 0.006 nA at tt, slow and fast. With the edges ending 2 ns before
  the falling clk edge, which ends p1, and the steps going toward the middle of the supply range,
  the stepped trim moved channel 1 by one code at each corner at +0.6 and -0.6 uA (4.15, 3.96 and
  3.38 nA), and at +0.5 and -0.3 uA by one code at tt (2.70 nA) and by two at slow and fast (7.06
  and 6.88 nA). Those runs (supply deck of ecd7424 on the circuit of 63f5106, extracted blocks)
  are the project row supply_step_late_edge now.
- The shortest bench that shows the fault is the radix deck with the same square wave on VDDA
  (hand runs outside the project, extracted blocks, no mismatch, steps down at tt and fast and up
  at slow). The weights read by copier A moved by up to 1.37 nA at tt, and every accepted
  transfer into B added about 1.1 nA, so the eighth reading of the second pass was off by 6.7 nA
  at tt, 6.9 nA at slow and 7.5 nA at fast. A trim that accepts several weights carries that error
  into its last decisions.
- The charge comes in at the I/O nodes. With every I/O node held at 1.35 V and every gate held, a
  100 mV step on VDDA put 0.48 to 0.81 fC into each of c1, c2, w, a and b within 20 ns, 5 to 8 fF
  of coupling to nodes that move with VDDA. At a, the 12 um PMOS cascode gave about 2.1 fF of
  gate overlap to vbpc and 1.8 fF of drain junction to its n-well, and the extracted wiring 1.9 fF
  to VDDA, 1.8 fF to vbpc and 1.1 fF to the J drain. A step just before the gate switch opens
  leaves that charge on the 2 pF gate, about 0.5 mV or 3 to 4 nA, because the sampling loop needs
  hundreds of ns to remove it.
- The bias lines are not the path. vbp and vbpc made to follow VDDA exactly, a cascoded mirror
  under the vbp diode, and VDDQ fed from a clean supply each moved the transfer error by 0.1 nA or
  less in the radix deck.
- We first tried to cancel the charge with a capacitor from each J drain to VSS as large as the
  coupling of its I/O node (4.8 to 8.1 fF), since lowering the J drain with VDDA pulls that charge
  through the cascode into the I/O node. The held nodes then took 0.01 fC, but the cancelling
  charge arrives 1 to 2 ns after the coupled one, and a gate switch that opens within a few ns of
  the step still stored 0.47 nA a transfer at tt. It was not kept.
- The cascodes are 2 um wide now (two 1 um fingers, the I/O node on the middle pad), where they had
  the width of their J source, and each stands on its I/O riser, so that the node keeps little
  metal in the n-well and beside the bias lines. The held I/O nodes take 0.16 to 0.22 fC. In the
  radix deck with the steps, the eighth reading of the second pass is now off by 1.7, 2.7 and
  1.1 nA at tt, slow and fast, of which 0.5, 0.9 and 0.3 nA are common to every reading and shift
  all decisions of a trim alike. In the whole circuit (supply deck, extracted blocks) the stepped
  trims of supply_step_late_edge land on the clean codes at every corner. A 2 fF capacitor at each
  J drain, added by hand to an extracted netlist with narrow cascodes, moved channel 1 by one code
  at tt and fast, so there is none.
- With the narrow cascodes the accumulator's own bench (Magic's extraction, cshunt of 1 fF) stopped
  with 'Timestep too small' in slow mismatch sample 3 at 15.009 us, as p1 rose and clkd changed the
  sequencer's lines. At xtrtol 5 and 3 it ran through, and all fifteen runs at 5 read 0.5201 to
  0.5205 (signoff sim, 0a1268f with the deck at 5). The deck runs at 5.
- At crossing B (ff, -40 C, 3.0 V) the comparator bench's read of S parked at 1.8 uA of pin
  current moved from -1.92 to -2.11 nA with the narrow cascodes in S and G, over the comparator's
  2 nA share, and the stability bench's operating point, which had not converged there, now
  converges at 87.0 degrees (make crossings, 018e95e, schematic). The parked read is listed.

## Simulation

- The operating point of the whole circuit does not converge (gmin and source stepping fail, and the
  transient fallback ends in NaN). Every whole-circuit bench starts from discharged nodes with the
  supplies ramped over 1 us (3 us since, see below) and the clock held for 10 us. vddq starts charged to vdd. An earlier note
  gave its RC as 2 ms; the filter is 98 kOhm on 20 pF, so it is 2 us.
- ngspice loads one Icarus engine per process. A second d_cosim instance for the tester crashed, so the
  FSM and the tester are compiled into one vvp and meet through the bench's nodes. The top cell ends at
  the FSM's line inputs and comparator and clock outputs.
- ivlng carries at most 32 bits per port, and a 33-bit port hung ngspice, so the FSM wrapper has two
  output ports.
- With any XSPICE device ngspice forces trtol to 1 unless `xtrtol` is set. The first clock generator
  made its non-overlap gaps (about 300 ns) with RC delay lines and arming inverters. With it the whole
  circuit took about 1,300 time points a clock cycle at trtol 1, most of them in eight clusters around
  the clock generator's edges, and an angle run took 28 CPU minutes. Every larger step we tried stopped
  with 'Timestep too small' at some corner: `xtrtol` 2, 3 and 7, 7 with a 10 ns maximum step, reltol
  2e-4 or 1e-3, and trapezoidal integration. The stops lay at the arming edges, where an RC node crosses
  its inverter inside a long time step and raises p1 or p2, and in the power-up. cshunt, pivrel, KLU,
  gmin, rshunt, itl4, chgtol and a larger supply resistance did not cure it.
- A dynamic switch driver with a one-RC clock generator ran 40 us at `xtrtol=7` but stopped at 50 us in
  a full angle run, so it was not taken over.
- The clock generator is now a NOR latch in which each phase waits for the other phase line itself,
  with a weak pull-up that sets a gap of about 9 ns, and clkd comes from p2 through a VDDD inverter.
  Every phase edge follows a clk edge within 15 ns and no edge comes from a slow RC node. The whole
  circuit then ran 60 us from power-up at tt, slow and fast at trtol 7, in about 370 to 480 time points
  a cycle, and the clock generator has 24 devices instead of 30.
- At trtol 7 some runs still stopped in the supply ramp. The benches now place a breakpoint every 50 ns
  through the first 10 us, and vddq ramps with vdda instead of starting charged.
- At the slow corner a run stopped inside p1, 190 ns after a clock edge, where the comparator's second
  stage crossed the threshold of the latch below it and the latch's inner node, floating in p1, fell
  from 0.7 V to 0 within one 100 ns step. The benches limit the step to 50 ns, which ran through the
  same place (a 25 ns limit took 6% more CPU time over the first 150 us).
- The radix bench and the whole circuit then stopped at exactly one clock edge, at 135 us in most runs
  and at 150 or 155 us in others. The edge moved with the delay of the PULSE source, and the same deck
  with the clock written as a PWL list ran through, so the fault lies in how the PULSE source rounds
  its corner times. The periodic sources (clock, power-up breakpoints, the supply bench's square wave)
  are PWL lists written by scripts/gen_sources.py. The stop of the radix bench at 135 us at slow and
  fast in the first cut was most likely the same fault.
- In the first whole sign-off run at trtol 7, two of the nine residual runs with mismatch (slow sample
  3, tt sample 1) stopped with 'Timestep too small' 150 to 200 ns after a clock edge. The slow one ran
  through that place at trtol 1, 2 and 3, with CPU times of 308, 263 and 236 s for its first 120 us,
  and the tt one ran through at trtol 3.
  Three of the eight typical angle runs at trtol 7 stopped the same way, each about 100 ns into a read
  phase late in the conversion. The angle bench runs at trtol 1, where every angle run of the first
  clock generator had run through, the residual and supply benches at 3, and the radix bench stays
  at 7.
- The supply bench's square wave sat in the shared bench include, so every run had its breakpoints
  every 0.5 us at zero amplitude, about 10% of the time points. Only the supply bench has it now. The
  decks also save only the vectors that they measure; CPU time alone did not change, and neither did
  the slowdown of about 1.6 with seven other runs on the 8 cores.
- With the latch of the comparator and the switch drivers holding every node (see above), the
  whole-circuit benches run at trtol 7 again. A profile of the first 60 us of the residual bench at tt
  at trtol 7 gave about 450 time points a cycle, 160 of them within 20 ns of each clk edge, in two
  clusters 0 to 4 ns and 11 to 15 ns after it (the phase that falls, then the phase that rises after
  the gap). A maximum step of 250 ns instead of 50 ns saved only 4% of CPU time there, and 1 us stopped
  a run, so the 50 ns limit stays.
- One fF of cshunt on every node took a residual run at tt (mismatch sample 1) through the supply ramp
  where it had stopped at 0.47 us, but the radix bench then stopped in three of five typical samples,
  each 8.4 ns after a rising clk edge, where clkd rises. Without cshunt two radix runs stopped at
  1.13 us, at the end of the 1 us supply ramp. Ramping the supplies over 3 us took both through, and
  the radix bench then ran all fifteen runs of its three corners. cshunt is not used.
- rshunt of 1 TOhm also took the radix runs through, but it moved the accumulator gain by 0.25%, so
  it is not used either.
- One CI run takes more CPU than its budget allows (297 CPU minutes against
  200, clean-clone CI of c47cadd). Attempts so far: trtol 7 with every node held (422 to 297 minutes,
  kept), a maximum step of 250 ns (4% less, a stop at 1 us, not kept), and the clock generator below.
  A profile of 80 us of the angle bench at tt and 44 degrees (a hand run of the deck of c47cadd's CI
  run, schematic, 60 us after the clock hold, 24 clk edges), with each
  time step charged to the node that moved most in it, gave 165 points an edge within 40 ns of it:
  57 in the first 4 ns (clk, the input inverter and the level shifter), 36 from 4 to 8 ns (p1n, p1,
  p2n), 27 from 8 to 12 ns (the phase buffers), 33 from 12 to 16 ns (the rising phase and the switch
  drivers) and 14 in the slow tails of p1n and p2n. The switch drivers and the analog nodes take few
  of them, and the clock generator's chain of stages takes most. Pull-ups of 0.5 by 5 um instead
  of 0.3 by 10 um in the non-overlap latch saved 6.5% of the points and shortened the gap. A level
  shifter with 1 um pull-ups saved 1%. Neither was kept. A clock generator with fewer stages in series,
  or an analog clock held while the FSM idles or shifts out, is what is left to try.
- In the CI run of fcdf8fc the residual run of slow mismatch sample 2 stopped with 'Timestep too
  small' at 1.97 us, inside the 3 us supply ramp. A hand rerun of its deck up to that point showed
  the clock generator's level shifter resolving there: with clk held low and VDDD near 0.7 V the
  input inverter barely turns its pull-down on, and clkh, which had risen with VDDA, fell back through
  mid-rail. The same deck with another stop time or a breakpoint there ran through. The level shifter
  has no defined state in the ramp, and giving it one is not done yet.
- We tried a clock generator whose level shifter is its non-overlap latch. clk and clkb pull clkhb
  and clkh down directly, and each node is pulled up only through a 0.3 by 11 um device gated by the other
  phase line, so p2 falls three stages after clk instead of five and p1 rises six stages after it
  instead of eight. The 1.08 V pull-downs fight the weak device only during a gap, and vdda no longer
  feeds the block. The first 120 us of the angle deck of 35ca0e7 at tt and 44 degrees (hand runs, extracted blocks, KLU) took
  10,560 time points instead of 11,351, 7.0% fewer, with 81.5 s of CPU against 88.7 s in a pair of
  runs side by side. Both gaps grew by 0.6 to 1.2 ns, clkd led p1 by 0.5 to 1.1 ns more in the
  swdrv bench, and no late margin shrank (see Timing of the FSM lines). The p1b and p2b falls in the
  clockgen bench are 0.2 to 0.45 ns slower, since the weak ramp is slower. It was not kept. In the
  radix bench at slow, mismatch sample 1 stopped with 'Timestep too small' at 5.06 us, while clk is
  held low and VDDQ still settles, where clkhb rises only through the weak device (d8603bc, hand run
  with the drawn blocks). The clock generator with its own level shifter ran all fifteen radix runs
  in the CI runs of fcdf8fc and 35ca0e7, so it stays, with clkhb brought out for the comparator's
  latch. The residual run of slow mismatch sample 2 went through with the tried cell (7.40 nA in the
  2-core CI run of d8603bc), where it stops in the supply ramp with the kept one (design review C7).
- In that cell, with the weak device 10 um long the prefix took 10,479 points, but the gap at tt came out 0.06 ns
  shorter than before. Keepers of 0.3 by 2 um from clkh and clkhb to VDDQ, gated by p1b and p2b,
  cut the slow tails but spent the points again on the snap (10,472), and the late margin at tt fell
  to 1.43 ns. Wider latch pull-downs, 4 um pull-ups on p1b and p2b and 3 um pull-downs on p1 and p2
  brought clkd 4 ns forward, but the sharper edges took the points that the shorter cluster saved
  (10,515). In these profiles a transition costs about the same number of points whatever its speed,
  so only fewer transitions in series help. What is left after a clk edge is the clk ramp with the
  falling phase, clkd and the FSM lines, then after the gap the rising phase and the switch drivers.

- We tried an analog clock held while the FSM idles or shifts the trim codes out (cf39360 to
  fc32c7d). The FSM lowers a run line there, the clock generator ignores clk with p2 high and p1 low,
  the FSM takes clk itself through `clkd | (clk & ~run)`, and a held wake cycle precedes each
  sequence. The clock generator gated clk in its first NAND and in the level shifter's pull-down,
  three devices more and no stage more in series. The residual deck at tt without mismatch took
  84,462 time points and 389 s against 91,235 and 467 s with the running clock, and read 4.876 and
  6.598 nA against 4.873 and 6.605 nA (hand runs, extracted blocks, KLU). A held cycle still cost
  about 140 time points, 100 of them from the 50 ns step limit.
- The first cut registered run from the stage of the running cycle, so the clock generator followed
  the stage one cycle late and the first shift-out cycle still had its phases. The logic bench caught
  it with its new checks of run at every clk rise, and run was then registered for the next cycle.
- At fast that held residual run took 1,097 s against 887 s with the running clock. Over 240 to
  290 us of the fast run, most of it in the held shift-out, KLU took 26 Newton iterations a time
  point, and node voltages that should stand still (VDDQ, a driver's swb, the noise node of a PSP
  device) jittered by tens of uV from step to step, so the step seldom grew past 12 ns. The default
  solver took 91,517 iterations and 108 s for the first 290 us at fast, against 222,382 and 247 s
  with KLU; at slow 129 s against 130 s, and at tt 130 s against 118 s (hand runs of the residual
  deck without mismatch, extracted blocks, first cut of the held clock). The whole-circuit decks use
  the default solver again, with the running clock as well.
- With the gate, the radix run of slow mismatch sample 4 stopped with 'Timestep too small' at 1.98 us
  in the supply ramp, the stop of design review C7 in another run. A waveform of the whole circuit
  in the ramp (angle deck at slow) showed the cause: VDDA couples clkh up through XMP2's gate, clkhb
  carries the comparator's latch and its wire and lags, so clkh wins the race of the two pull-ups, and
  once VDDD is high enough XMN3 flips the latch back through mid-rail at low supply. Three attempts,
  each a hand run of the runs that stopped (extracted blocks):
  - A weak keeper from clkh to ground gated by clkhb (2509a0e). The five slow radix runs went through,
    but the angle run at slow stopped at 2.13 us: clkhb never rose, so the keeper never turned on.
  - The keeper, with clkh's pull-up on VDDQ, which lags VDDA in the ramp. clkh still rose to about a
    third of VDDA by coupling, and slow radix sample 5 stopped at 1.31 us as the latch flipped.
  - The keeper, the pull-up on VDDQ, and 25 fF from clkh to ground (65d9bb6). clkh stayed below 0.08 V
    and clkhb followed VDDA from 0.8 us in the angle deck and the radix deck at slow, with no flip,
    and the clockgen bench read the same gaps and leads to 0.05 ns.
- With that cell the radix run of slow mismatch sample 2 stopped at 200.01 us, 10 ns after a clk rise,
  as p1n rose and the sequencer's lines settled: the time step fell from 0.77 ns to 6e-20 s with the
  cause unrecorded. itl4 = 50, minbreak = 10 ps and gmin = 1e-11 stopped at the same place; chgtol of
  1e-15 went through with 64% more time points, and trtol 5 with 10% more. At trtol 5 all fifteen
  radix runs went through, with c_eff and b within 0.0001 of the runs at 7 (hand runs, extracted
  blocks, 65d9bb6 with the radix deck at 5).
- A whole sign-off run of 55e2636 on 6 cores (clean clone, empty HOME, taskset -c 2-7) took 34 min
  of wall time and 163 CPU minutes, against 314 for the CI of 9544fdf on 8 cores, but it missed
  rows that the running clock meets:
  - supply_step read 7.39 nA at slow (3.96 nA at 4b1e0b2). The clean trim of channel 1 rejected its
    bit 1 and read 8.4 nA after the replay, where an exact SAR leaves less than a last weight, so
    its comparator decided that bit with an error of about 5 nA. The stepped trim accepted it and
    read 1.0 nA. With the real driver's edges the comparator_decision bench's small read flips at
    2.0 to 5.4 nA (Comparator, above), which is the same size.
  - The residual row held, but read 3.9 to 10.7, 2.3 to 7.9 and 7.3 to 12.1 nA at tt, slow and fast.
  - The nine-conversion angle run ended before its last conversion: with the wake cycle a conversion
    takes 325 us from start to start, and the deck's stop time allowed 320.
  - Two staircase runs (tt sample 5, fast sample 2) read only five of their six steps. The
    sequencer counts clkd from time zero, so a clkd edge more or fewer in the power-up shifts every
    step by a cycle; in tt sample 5 the meter rose at 40 to 80 us and the sixth step fell after the
    87 us stop.
  The held clock is therefore not kept, and the macro returns to the clock generator and FSM of
  9544fdf. Taking it up again needs the comparator's decision error under real edges found and
  removed first, since an error of that size becomes a code step wherever a decision lands near
  its threshold, the angle deck's stop at 350 + 325 us a conversion, and a staircase sequencer that
  counts from the clock's start.

## Benches

- `.options klu` cut a supply run at tt from 1,020 s to 942 s with the same 128,400 time points, and
  its figures agree to 0.004 nA (clean reads 4.6452 and 4.6458 nA, shift 0.0012 and 0.0047 nA,
  hand runs of the supply deck of 525b97b at tt, extracted blocks). The whole-circuit decks use it.
  In the radix, staircase and accumulator decks it saved no time (49, 27 and 39 s either way) and
  moved no figure by more than 0.003 nA, so they keep the default solver. KLU breaks .noise, and the
  stability bench is an AC analysis, so it keeps the default too.
- The supply bench's square wave had edges over the whole run at zero amplitude outside the stepped
  channel, about 100 of the 577 time points a cycle. The wave now has edges only from 685.48 to
  805.48 us, around the stepped window of 692.5 to 797.5 us, and the deck refuses its figure if the
  stepped window lies outside it. A supply run at tt then took 475 points a cycle.
- The clock source ended at 1,400 us, so the angle run with nine conversions stopped clocking in its
  fourth conversion, and scripts/angle_measure.py refused it (finished 0). The source now runs to
  3,300 us.

- In the supply bench the stepped trim can land on the clean trim's code, and the shift is then
  0.0001 to 0.0005 nA (tt and fast in the CI run of fcdf8fc, 3.97 nA at slow). signoff took a figure that
  small for one printed without its prefix and did not judge it, so the bench lists offset_shift_na
  in as_printed.
- The radix bench counted the rises of its meter line from time zero. At the fast corner, with clk held
  low in the power-up, p2 is high while the sequencer's lines are still undefined, and meter rose once
  at 4.3 us before the sequence began. Every reading then shifted by one, and the row read c_eff = 0.290
  without mismatch and 0.271 in mismatch sample 1 (b = 1.88). The rises are now counted from the end of
  the clock hold, and the five mismatch samples at fast read 0.513 to 0.515.
- The comparator bench had its own `.temp 27`, so its slow and fast runs were at 27 C, and it parked the
  bus through an ideal switch and fed copier A through ideal buffers of the bias lines. The temperature
  line is gone, the bus is parked on x through an NMOS switch in p1 as sbpark does in the macro, and
  copier A shares the bias lines with the comparator. The offset moved from about 0.1 nA to 0.7 to
  1.0 nA, inside the 2 nA budget of the comparator.
- At trtol 3, two of the nine residual runs with mismatch stopped with 'Timestep too small': tt sample 2
  at 87.6 us, 140 ns after a falling clk edge, and slow sample 2 at 175.2 us, 190 ns after a rising one.
  Both ran through at trtol 1, where tt sample 3 stopped instead, at 702.9 us, 360 ns after a falling
  edge. These are the stops of the earlier notes, met again at other places, so a smaller trtol only
  moves them. The residual and supply benches run at trtol 1 now, where the supply runs go through at
  every corner. The cause at the clock edges is not removed yet, and the residual row stays listed in
  signoff/pending.
- The angle deck started its code at 0 and read it at a fixed time, so a run that stopped with
  'Timestep too small' before the conversion ended still printed code_error_lsb (1 LSB at fast in the
  CI run of fcdf8fc). The deck now writes one line for the sequence and one for each conversion, and
  scripts/angle_measure.py prints the figures only when the tester finished its sequence and every
  conversion reported a code, at the angle that was set, after the one before. Its tests include a
  stopped run, a missing conversion, a repeated measure and a garbled line, each of which must fail.
- The angle rows now run one trim and then a conversion at each angle in turn. The first cut of the
  deck read the fuse lines 1 us after the trim's done rose and printed trim codes of 0. The tester
  samples done on the falling clk edge and returns the fuses there, 2.5 us later. The deck now reads
  them as the first conversion starts (demo run, tt, aad7b1e).
- scripts/cost_table.py took the stop time from the .tran card and failed on the angle deck's stop
  time, which is an expression of the number of conversions. The deck prints stop_us, and the table
  takes it from the log when the card holds an expression.
- With the comparator's latch of 4b1e0b2, the residual run of slow mismatch sample 2 went through its
  supply ramp and read 3.7 nA at worst, and the row holds at every corner and sample (4.6 to 7.3,
  2.5 to 3.7 and 6.6 to 10.5 nA at tt, slow and fast, extracted blocks). The level shifter still has
  no defined state with VDDD near 0.7 V, so that stop may come back with another netlist.
- The clockgen bench's .nodeset took its levels from {vdd}, and ngspice 45 stopped with '.nodeset
  syntax error' on the line with the value substituted, so the bench did not run. The guess is now
  written as 3.3 V, which serves every supply corner as a starting point. The swdrv bench had the
  same guess and stopped the same way in make crossings on 018e95e; it is written as 3.3 V too
  (31b7f06), and at crossing B it reads 2.55, 1.36 and 5.82 ns for delay, late margin and line
  budget (signoff sim, schematic), against 2.55, 1.35 and 5.81 ns from d8603bc.
- The KLU line above (`.options klu` in the whole-circuit decks) was measured at tt only. At fast it
  cost 2.3 times the CPU of the default solver (Simulation, above), so it is gone.
