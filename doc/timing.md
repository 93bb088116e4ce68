# Timing of the FSM lines

The FSM is clocked by clkd, which the clock generator raises from p2 at VDDD shortly before p1 rises.
Every switch driver on p1 is a latch that is set while both the phase and its FSM line are high and is
reset in the gap after the phase. A line that changes on clkd must therefore have reached its new level
at the driver by the time p1 rises, or at most the driver's late margin after. The transistor benches run the FSM in Icarus
with zero delay, so the real FSM's clock tree, clock-to-output delay, output drive and wiring must fit
into the time by which clkd precedes p1, plus the lateness that the driver tolerates. This note gives
that budget for the OpenROAD flow of the FSM.

## The driver with a late line

The swdrv bench drives 20 switch drivers from the clock generator itself, with the macro's wire
estimates on p1 and p2 (300 fF each). Six swdrv and six swdrv2 instances see a line that was high in
the cycle before and falls at a chosen time after p1, and six swdrv instances see a line that rises 0
to 20 ns after p1. The late lines drive the lightest load in the macro (one 1 um bus switch with 20 fF
of wire on sw, a copier dummy on swb), with which a stale line sets the latch soonest. Line edges are 1
ns through 2 kOhm, as in the whole-circuit benches.

We time p1 at 10% of VDDQ, the level at which the clockgen bench times clkd, and the line at 50% of
VDDD at the driver input. A fall counts as correct while sw stays below 10% of VDDQ for the whole
phase. The bench searches the latest correct fall to 0.05 ns and prints it as `late_margin_ns`, the
smaller of the swdrv and swdrv2 values.

What the driver does with a late line:

- A line that falls later than 1.3 to 2.6 ns after p1 is taken as high. The switch then closes for the
  whole phase, up to the reset at its end. Falls 5, 10 and 20 ns after p1 did this at all six corners.
- Just past the margin, sw rises partway and falls back within the phase. A fall 0.2 ns past the margin
  gave runts of 1.4 V at tt and 0.6 V at fast (last search passes), and at crossing C (ff, 125 C, 3.0
  V) a fall 2 ns after p1, 0.1 ns past its margin, gave runts of 0.8 V on swdrv and 0.5 V on swdrv2.
- A late rise gives no runt. Rises 0 to 20 ns after p1 brought sw to 90% of VDDQ within 1.5 to 3.7 ns
  of the line, and sw stayed above 90% of VDDQ until the reset at every corner. A late rise only
  shortens the phase of that switch by the delay, which the 2.2 us of settling time absorbs.
- swdrv2 tolerates up to 0.09 ns more than swdrv, so swdrv sets the margin.

## Budget

The budget is the time from clkd (50% of VDDD at the clock generator's output) to the line (50% of VDDD
at the driver input), that is, the time by which clkd precedes p1 plus the late margin. The clockgen
bench loads each of p1, p1b, p2 and p2b with 0.3 pF and a 20 um gate, while the macro's estimates put
300 fF on p1 and p2 only. The lighter load makes p1 rise sooner and shortens that time by 1.9 to 3.5
ns, so we take the figure that the swdrv bench measures on its own clock generator.

| corner | clkd before p1, clockgen bench (ns) | clkd before p1, swdrv bench (ns) | late margin (ns) | budget for the FSM lines (ns) |
|---|---|---|---|---|
| tt (tt, 27 C, 3.3 V, VDDD 1.2 V) | 7.77 | 5.55 | 1.49 | 7.04 |
| slow (ss, -40 C, 3.0 V, VDDD 1.08 V) | 6.71 | 4.25 | 2.44 | 6.69 |
| fast (ff, 125 C, 3.6 V, VDDD 1.32 V) | 9.25 | 6.96 | 1.26 | 8.22 |
| crossing A (ss, 125 C, 3.0 V, VDDD 1.08 V, passives bcs) | 12.39 | 9.00 | 2.49 | 11.49 |
| crossing B (ff, -40 C, 3.0 V, VDDD 1.08 V, passives wcs) | 6.33 | 4.45 | 1.35 | 5.81 |
| crossing C (ff, 125 C, 3.0 V, VDDD 1.08 V, passives wcs) | 11.10 | 8.45 | 1.80 | 10.25 |

Every figure is from a schematic run of one bench at one corner: the first column from the clockgen
bench, the others from the swdrv bench, which prints `clkd_before_p1_ns`, `late_margin_ns` and
`line_budget_ns`. Both benches were run with `signoff sim tests/crossings/crossings.toml BENCH --corner
NAME`, without mismatch and with the simulator options of the sign-off configuration.

At the slow corner the FSM's clock tree, clock-to-output delay, output drive and wiring may take 6.7 ns
from clkd to each line. The smallest budget of the six runs is 5.8 ns, at crossing B, where the hv
devices are fast and cold and the clock generator's gap is shortest.

The advance of clkd on p1 depends on a few femtofarads inside the clock generator, whose gap is set by
a weak pull-up. With 1 fF (cshunt) on every node, runs of both benches read it 0.5 to 1.1 ns longer.
We take the slow Liberty of the standard cells (1.08 V, 125 C) as the FSM's slowest condition, and
the flow must hold every FSM output to 5.5 ns from the clkd pin at its slow corner, with the clock tree
propagated, which leaves 0.3 ns below the smallest budget. Note that a heavier clkd net than the 50 fF
of both benches raises clkd later and shortens its advance on p1.

## The comparator decision

The FSM takes cmp in one flop at clkd, and every use of a read (code bit, accept and reject, signs,
ratio bits) is decoded from that flop. Accept and reject in the bit cycles, the read polarity of
channel 2 in ratio cycle 2 and the choice of the larger channel in ratio cycle 3 follow a read at
once, so they leave the FSM through an AND-OR gate after the cmp flop and a registered enable. That
gate sits inside the 5.5 ns that the flow allows from clkd to each line.

The comparator's latch is reset while clk is low and regenerates as clk rises, on clkhb from the
clock generator, four stages before p2 falls and clkd rises. It holds the decision through p1, so
cmp changes only within a few ns before each clkd edge. The comparator_decision bench drives the
comparator from the clock generator and a read driver, finds the flip point of a small read after
-0.7 and +0.7 uA to 0.002 nA, and counts a read as decided when cmp stays within 10% of a rail over
the last 1 ns before clkd. The slow Liberty of the standard cells (1.08 V, 125 C) gives the flop a
setup time of at most 0.84 ns over its slew tables (sg13g2_dfrbp_1), so 1 ns covers it.

| corner | input band not decided 1 ns before clkd (nA) | cmp settled before clkd at the band's edges (ns) |
|---|---|---|
| tt | below 0.002 | 3.06 |
| slow | below 0.002 | 4.02 |
| fast | below 0.002 | 2.28 |

These are schematic runs of `signoff sim signoff/ratrim.toml comparator_decision` at each corner
(4b1e0b2). An input further from the flip point settles sooner. The flow should take cmp as an input
that arrives 1 ns before the clkd pin, as seen at the comparator, and holds until the next clk rise.

## Not covered

- A line that changes too early. A p2 line that changes on clkd meets p2 already below 10% of VDDQ,
  since clkd rises 0.56 to 2.1 ns after p2 falls there (clockgen bench, all six corners), but no driver
  bench runs that case.
- Extracted wiring, wire load on p1b and p2b, and line edges other than 1 ns through 2 kOhm.
- Mismatch between drivers. Every run is without it.
