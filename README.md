# ratrim: 7-bit magnetic angle converter with self-run offset trim on IHP SG13G2

ratrim is a hard macro that turns two magnetic-sensor currents (cosine and sine, 1.2 uA full scale with
up to 0.6 uA of offset) into a 7-bit angle after a production offset trim that it runs itself. It works in
switched-current technique: a serial D/A, MSB first, whose weights come from one staircase generator of
radix 0.52, and one accumulator of two copiers. The same staircase and accumulator serve the
successive-approximation A/D of the trim and the D/A that replays the fused trim code in every conversion,
so the copier errors appear in both runs and cancel in the residual offset. It runs from 3.0 to 3.6 V and
-40 to 125 C with a 200 kHz clock.

```
 isens1 ──► sensif 1 (S1, G1, park P1) ─┐                        ┌──────────────► atb
 isens2 ──► sensif 2 (S2, G2, park P2) ─┤                        │
                                        ├── sbus ──┬─────────────┤
 iref ──► bias ──► staircase (C1, C2, C3, DL1) ──w──► accumulator (A, B, DL2)
             │                                     │
             └─ vbp, vbpc, vbnc, vddq              └── sbus ──► comparator (x) ──► cmp
 clk ──► clockgen ──► p1, p2, clkd ──► FSM (SystemVerilog) ──► 26 lines ──► swdrv ──► switches
                                          ▲
                   mode, start, trim1, trim2, test ──┘ ──► done, angle[6:0], trim_sdo
```

## Key features

- Switched-current copiers with a 2 pF cap_cmim storage gate and gm of about 8 uS, cascoded on both sides.
- Staircase generator of three copiers, with C2 and C3 of 13 and 12 unit fingers (a = 0.52).
- Offset trim of each channel to 8 bits plus sign, shifted out on trim_sdo and replayed from fuses.
  The trim does not track temperature: the residual after a 27 C trim is over 15 nA at -40 C and at
  125 C (a whole-circuit run outside the project's benches, tt process, 3.3 V, mismatch seed 1).
- Ratiometric five-step conversion inside the octant and a 32-entry table to the four LSBs.
- Comparator with a replica trip point, an auto-zeroed integrating stage and a latch that regenerates
  each decision before the FSM takes it in a single flop.
- Switch drivers on VDDQ, an RC-filtered copy of VDDA, with every copier sampling at a p1 end.

## Results

Every figure names its bench, its corner and the commit of the run, and whether it comes from the
schematic, an extracted layout or the model. The staircase and the accumulator are drawn. Their own
rows are judged on Magic's extraction of each block, and every whole-circuit bench simulates both
blocks from their extracted layout with the fingers merged (scripts/merge_fingers.py), around the
schematics of the other blocks and wire-load estimates of the top-level routes ("extracted blocks"
below). The rows that are not met or not run yet are listed in signoff/pending. The rows of 6c54939
come from a whole `make test` on a clean clone, run on 6 cores and on 2, which printed the same
values.

| figure | limit | value | bench, corner, commit | source |
|---|---|---|---|---|
| angle code error at 1.5, 44, 62, 100, 152, 196.5, 241, 289 and 337 degrees, one trim, nine conversions in turn | at most 1 LSB | 0 LSB at each, except 1 LSB at 62 and 289 degrees (codes 21 and 103 for 22 and 102) | angle, tt, 6c54939 | extracted blocks |
| angle code error at 3 and 133 degrees, one trim, two conversions in turn | at most 1 LSB | 0 LSB at both, codes 1 and 47, at tt, slow and fast | angle, tt, slow and fast, 6c54939 | extracted blocks |
| angle code error at 44 degrees with offsets of 0.05 and 0.405 uA, both ways round | at most 1 LSB | 0 LSB both ways | angle_review, tt, 6c54939 | extracted blocks |
| active supply current during the conversions, both supplies (a) | at most 80 uA | 51.9 uA over the nine typical conversions | angle, tt, 6c54939 | extracted blocks |
| fused trim codes for offsets of +0.60 and -0.60 uA | | 0_11000011 and 1_11101010 (tt), 0_11000011 and 1_11101001 (fast) | angle, 4b1e0b2 | extracted blocks |
| effective radix of staircase and accumulator, five mismatch samples | 0.505 to 0.545 | 0.5196 to 0.5215 (tt), 0.5192 to 0.5212 (slow), 0.5198 to 0.5217 (fast) | radix, 6c54939 | extracted blocks |
| accumulator transfer gain b, offset fitted apart, five mismatch samples | within 0.3% of 1 | 0.9999 to 1.0001 (tt), 1.0002 to 1.0004 (slow), 0.9996 to 1.0000 (fast) | radix, 6c54939 | extracted blocks |
| transfer offset of the accumulator, five mismatch samples | | 0.93 to 1.37 nA (tt), 0.83 to 1.19 nA (slow), 1.87 to 2.43 nA (fast) | radix, fcdf8fc | extracted blocks |
| first weight and trim range of eight weights, five mismatch samples | range at least 0.645 uA | 0.329 to 0.349 uA and 0.681 to 0.725 uA (tt), 0.330 to 0.351 and 0.683 to 0.729 uA (slow), 0.328 to 0.345 and 0.679 to 0.717 uA (fast) | radix, fcdf8fc | extracted blocks |
| ratio of successive weights of the staircase, five mismatch samples | 0.505 to 0.545 | 0.5196 to 0.5204 (tt), 0.5194 to 0.5206 (slow), 0.5198 to 0.5209 (fast) | staircase, fcdf8fc | extracted |
| effective radix through the accumulator (0.52 over b), five mismatch samples | 0.505 to 0.545 | 0.5202 (tt), 0.5200 to 0.5201 (slow), 0.5204 to 0.5205 (fast) | accumulator, fcdf8fc | extracted |
| residual offset after trim, worst of both inputs, three mismatch samples (b) | at most 15 nA | 4.6 to 7.3 nA (tt), 2.5 to 3.7 nA (slow), 6.4 to 10.5 nA (fast) | residual, 6c54939 | extracted blocks |
| sensor pin voltages during the residual reads | | 1.46 to 1.49 V (channel 1), 1.27 to 1.36 V (channel 2) | residual, all corners, 4b1e0b2 | extracted blocks |
| residual offset shift under 100 mV steps on VDDA during the trim of channel 1 (c) | at most 6 nA | 0.0027 nA (tt), 3.96 nA (slow), 0.0065 nA (fast) | supply, 6c54939 | extracted blocks |
| worst phase margin of the sampling and precharge loops | at least 60 deg | 87.1 deg (tt), 87.0 deg (slow), 88.7 deg (fast) | stability, 6c54939 | schematic |
| comparator offset with A's I/O capacitance on x | 2 nA budget | -0.15 nA (tt), 0.20 nA (slow), -0.23 nA (fast) | comparator, d8603bc | schematic |
| comparator read of S parked at 1.8 uA of pin current | at most 2 nA | 1.49 nA (tt), 0.58 nA (slow), 0.82 nA (fast) | comparator, d8603bc | schematic |
| input band of a small read after -0.7 or +0.7 uA in which cmp is not settled 1 ns before clkd | at most 0.01 nA | below the bench's 0.002 nA bracket at tt, slow and fast; cmp settled 3.06, 4.02 and 2.28 ns before clkd at the band's edges | comparator_decision, 4b1e0b2 | schematic |
| non-overlap gap, clkd before p1 | | 8.8, 8.8 and 9.8 ns; 7.8, 6.7 and 9.2 ns (tt, slow, fast) | clockgen, 641364d | schematic |
| area | | staircase 21,709 um2, accumulator 18,273 um2 | staircase and accumulator configurations, fcdf8fc | layout |

(a) The FSM runs in Icarus through d_cosim, so its own switching current is not in the figure.
(b) The trim starts from discharged gates, and the read follows a full-scale conversion and a
zero-field one.
(c) Upward steps at 1 MHz with 2 ns edges over channel 1 of the trim, each rising edge ending 18 ns
before a falling clk edge, where p1 ends; the fused codes are then replayed in a conversion without
steps. Steps during a conversion, rather than during the trim, are not covered by this row.

The slow and fast runs use the slow and fast corners of the locked limits (ss, 3.0 V, -40 C, and ff,
3.6 V, 125 C). The block benches also ran at three crossings of the ranges (doc/crossings.md), and the
budget of the FSM lines is in doc/timing.md. The layouts of the two drawn blocks are in
doc/staircase_layout.png and doc/accumulator_layout.png.

## Simulation cost

The macro holds 326 MOS devices with the drawn blocks' fingers merged (the cost table counts 328 in a
whole-circuit deck, with the bench's own devices). The whole-circuit benches run at trtol 7 with a
maximum step of 50 ns and the default sparse solver, at about 450 to 460 time points a clock cycle.
KLU, which they used before, ran a tenth faster at tt but 2.3 times slower at fast (design notes,
Simulation). The angle rows share one trim: the typical run converts nine angles in turn (642
cycles) and each corner run two (194 cycles). `make test` ends by printing the table below for its
own run, made by scripts/cost_table.py from the run logs that signoff leaves in build/signoff. The
seconds are ngspice's elapsed time of each run.

The table is from the clean-clone CI run of 6c54939 with an empty HOME under `taskset -c 0,1`, as a
2-core machine runs it: 1 h 29 min of wall time and 176 CPU minutes (user time), exit 0, with SIGNOFF
OPEN for the whole circuit and SIGNOFF PASS for both drawn blocks. The same commit on 6 cores of the
same machine (taskset -c 2-7, at the same time) took 32.6 minutes of wall time and 170 CPU minutes.
On 8 cores the CI of fcdf8fc took 43.6 minutes and 281 CPU minutes, with KLU. An analog clock held
while the FSM idles was tried and is not in the macro (design notes, Simulation).

| configuration and bench | runs | stopped | MOS devices | clock cycles | time points a cycle | seconds a run | minutes in all |
|---|---|---|---|---|---|---|---|
| ratrim angle | 4 | 0 | 328 | 194 to 642 | 451 to 460 | 412 to 1,384 | 44.2 |
| ratrim angle_review | 2 | 0 | 328 | 130 | 456 | 305 to 310 | 10.2 |
| ratrim comparator | 3 | 0 | 114 | - | - | 42 to 52 | 2.3 |
| ratrim comparator_decision | 3 | 0 | 80 | - | - | 65 to 68 | 3.3 |
| ratrim radix | 15 | 0 | 152 | 41 | 397 to 402 | 33 to 37 | 8.7 |
| ratrim residual | 9 | 0 | 328 | 202 | 446 to 456 | 400 to 442 | 63.2 |
| ratrim stability | 3 | 0 | 65 | - | - | 0.3 to 0.4 | 0.0 |
| ratrim supply | 3 | 0 | 328 | 271 | 455 to 463 | 628 to 653 | 31.9 |
| ratrim_accumulator accumulator | 15 | 0 | 218 | 22 | 410 to 419 | 28 to 30 | 7.2 |
| ratrim_staircase staircase | 15 | 0 | 208 | 15 | 442 to 446 | 19 to 22 | 5.0 |
| all runs | | | | | | | 176.1 |

## Use

| command | what it does |
|---|---|
| `make test` | builds the Icarus models and the layouts, runs the logic tests and the tests of the cost and angle scripts, then `signoff run` whole on every configuration in signoff/, prints signoff/pending and the cost table, and fails on SIGNOFF FAIL |
| `make layout` | writes the GDS of the staircase and the accumulator from layout/*.tcl with Magic |
| `make extracted` | extracts both blocks with `signoff extract` and merges their fingers into build/merged/ |
| `make crossings` | runs every block bench once at the three crossings of doc/crossings.md |
| `make cost` | prints the cost table of the last signoff run |
| `make demo` | builds what it needs, runs one trim and one conversion at tt for each angle row through `signoff sim` (about ten minutes), and prints the trim codes and the angles |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in signoff/pending, which `make test` prints.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdda, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vddd | supply | 1.08 to 1.32 V | logic supply |
| clk | in | VDDD | 200 kHz clock |
| rst_n | in | VDDD | asynchronous reset, active low |
| mode | in | VDDD | 0 converts, 1 trims, sampled at start |
| start | in | VDDD | starts one trim or one conversion, ignored while busy |
| done | out | VDDD | result valid, held until the next start |
| angle[6:0] | out | VDDD | angle code, 0 at 0 degrees, rising with the angle |
| trim_sdo | out | VDDD | trim codes after a trim, one bit a clock, channel 1 first, sign first |
| trim1[8:0], trim2[8:0] | in | VDDD | fused trim codes, bit 8 the sign, bits 7 to 0 the magnitude MSB first |
| test[1:0] | in | VDDD | analog test bus (off, S1, S2, B) |
| isens1, isens2 | in | near 1.1 V | sensor currents, cosine and sine |
| iref | in | analog | 1.00 uA reference |
| atb | inout | analog | analog test bus, held by the tester near the copier I/O voltage |

## Tools

The project needs ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`, Icarus
Verilog 13 (its ivlng library serves ngspice's d_cosim), Magic 8.3 with the kit's device generators,
GNU make, Python 3 with numpy, scipy and matplotlib, and `signoff`, the sign-off command installed on
the machine, which runs KLayout and Netgen for DRC and LVS. `.ci/run` installs the Python
packages and runs `make test`.
