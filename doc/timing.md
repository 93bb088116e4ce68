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
| tt (tt, 27 C, 3.3 V, VDDD 1.2 V) | 8.48 | 6.17 | 1.55 | 7.72 |
| slow (ss, -40 C, 3.0 V, VDDD 1.08 V) | 7.39 | 4.85 | 2.48 | 7.33 |
| fast (ff, 125 C, 3.6 V, VDDD 1.32 V) | 10.06 | 8.05 | 1.36 | 9.41 |
| crossing A (ss, 125 C, 3.0 V, VDDD 1.08 V, passives bcs) | 13.55 | 10.01 | 2.54 | 12.56 |
| crossing B (ff, -40 C, 3.0 V, VDDD 1.08 V, passives wcs) | 6.93 | 4.99 | 1.40 | 6.39 |
| crossing C (ff, 125 C, 3.0 V, VDDD 1.08 V, passives wcs) | 12.12 | 9.36 | 1.83 | 11.19 |

Every figure is from a schematic run of one bench at one corner: the first column from the clockgen
bench, the others from the swdrv bench, which prints `clkd_before_p1_ns`, `late_margin_ns` and
`line_budget_ns`. Both benches were run with `signoff sim tests/crossings/crossings.toml BENCH --corner
NAME`, without mismatch and with the simulator options of the sign-off configuration.

At the slow corner the FSM's clock tree, clock-to-output delay, output drive and wiring may take 7.3 ns
from clkd to each line. The smallest budget of the six runs is 6.4 ns, at crossing B, where the hv
devices are fast and cold and the clock generator's gap is shortest.

The advance of clkd on p1 depends on a few femtofarads inside the clock generator, whose gap is set by
a weak pull-up. With 1 fF (cshunt) on every node, runs of both benches read it 0.5 to 1.1 ns longer (clock generator
with a separate level shifter; not rerun since).
We take the slow Liberty of the standard cells (1.08 V, 125 C) as the FSM's slowest condition, and
the flow must hold every FSM output to 5.5 ns from the clkd pin at its slow corner, with the clock tree
propagated, which leaves 0.9 ns below the smallest budget. Note that a heavier clkd net than the 50 fF
of both benches raises clkd later and shortens its advance on p1.

## Not covered

- A line that changes too early. A p2 line that changes on clkd meets p2 already below 10% of VDDQ,
  since clkd rises 0.55 to 2.1 ns after p2 falls there (clockgen bench, all six corners), but no driver
  bench runs that case.
- Extracted wiring, wire load on p1b and p2b, and line edges other than 1 ns through 2 kOhm.
- Mismatch between drivers. Every run is without it.
