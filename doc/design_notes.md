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
  0.25 pF on the I/O node is kept because it slows the drift of a held node through the 150 ns gaps.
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

## Bias, clock generator and switch drivers

- A wide-swing cascode diode for vbp could not be built with the J drains held 1 V below vdda, because
  that exceeds the Vsg of J. vbp is a plain PMOS diode, and vbpc comes from a separate two-diode stack.
- With its cascode on vbpc, the staircase reference could not reach vdda - 0.8 V. Its cascode gate now
  sits on the middle node of the vbpc stack.
- The first vbnc replica (a cascode over a diode) left the memory device 0.17 V of saturation margin at
  the fast corner. A memory replica diode with an rppd above it tracks the memory Vgs and keeps at least
  0.31 V.
- J came out 1.3% high from channel-length modulation in the NMOS mirror. The mirror is now l = 10 um.
- Driving the clock generator's RC delay stages from the phase outputs dipped vddq by 315 mV at each
  edge. The RC stages are now driven from vdda copies of the phases.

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

## Sequencing and the bus

- The bus sbus floats whenever no transfer uses it, and a read started from wherever the last read had
  left it. The charge of 80 fF over a swing of up to 1 V into x is worth tens of nA in one phase. The FSM
  line sbpark now joins the idle bus to x in p1, where the comparator's precharge loop holds it at the
  trip point.

## Simulation

- The operating point of the whole circuit does not converge (gmin and source stepping fail, and the
  transient fallback ends in NaN). Every whole-circuit bench starts from discharged nodes with the
  supplies ramped over 1 us and the clock held for 10 us. vddq starts charged because its 2 ms RC would
  outlast the run.
- ngspice loads one Icarus engine per process. A second d_cosim instance for the tester crashed, so the
  FSM and the tester are compiled into one vvp and meet through the bench's nodes. The top cell ends at
  the FSM's line inputs and comparator and clock outputs.
- ivlng carries at most 32 bits per port, and a 33-bit port hung ngspice, so the FSM wrapper has two
  output ports.
- With any XSPICE device ngspice forces trtol to 1. The whole circuit then takes about 1,300 time points
  a clock cycle, most of them at the four clock edges, and an angle run takes 28 CPU minutes. With
  `set xtrtol=7`, or with reltol at its default of 1e-3, the run stops with 'Timestep too small' at a
  rising phase edge or at the clock generator's first settling. The same happens with no XSPICE device
  at all. gmin, rshunt, maxord, itl4, chgtol, a maximum step, hysteresis on the bridges and ideal
  resistors in place of rppd did not cure it. The clock generator alone runs through, and so do the
  switch drivers on ideal phases, and one driver on the real clock generator. It is the clock generator
  loaded by the 22 latching drivers that stops, so the benches keep trtol at 1 for now. Even at trtol 1
  the radix bench stopped the same way at 135 us at both the slow and the fast corner, at a clock edge,
  so the trap is in the circuit's edges and not only in the step control.
- We tried a dynamic switch driver (inner node precharged in the gaps and evaluated in its phase, with a
  static output inverter) and a clock generator with one RC delay line, a ratioed level shifter, an
  RC-slowed clock input and small capacitors on its arming nodes. The whole circuit then ran through
  40 us at `xtrtol=7` at tt, slow and fast in 5,800 to 6,000 time points, against 10,100 to 10,900 for
  the present cells at trtol 1. A full angle run at tt with them still stopped with 'Timestep too small'
  at 50 us, so the cells were not taken over, and the gain of about 1.7 would not have been enough for
  the CI time either.
