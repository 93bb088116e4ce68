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
  Their PMOS cascodes are 2 um wide with the I/O node on the middle pad, so that a supply step just
  before a gate switch opens couples little charge into the held gate.
- Staircase generator of three copiers, with C2 and C3 of 13 and 12 unit fingers (a = 0.52).
- Offset trim of each channel to 8 bits plus sign, shifted out on trim_sdo and replayed from fuses.
  A trim opens with six priming cycles in which both S copiers sample their pins and every other
  copier samples once, so its own samples start from held gates and settled bias lines, as in every
  conversion.
- The trim does not track temperature. A whole-circuit run outside the project's benches, on the
  circuit before the priming cycles (tt process, 3.3 V, mismatch seed 1), read over 15 nA at -40 C
  and at 125 C after a 27 C trim.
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
below). The rows that are not met or not run yet are listed in signoff/pending. The rows of 4d8ef1d
come from `make signoff` on that commit (Simulation cost).

| figure | limit | value | bench, corner, commit | source |
|---|---|---|---|---|
| angle code error at 1.5, 44, 62, 100, 152, 196.5, 241, 289 and 337 degrees, one trim, nine conversions in turn | at most 1 LSB | 0 LSB at each, except 1 LSB at 62 and 289 degrees (codes 21 and 103 for 22 and 102) | angle, tt, 4d8ef1d | extracted blocks |
| angle code error at 3 and 133 degrees, one trim, two conversions in turn | at most 1 LSB | 0 LSB at both, codes 1 and 47, at tt, slow and fast | angle, tt, slow and fast, 4d8ef1d | extracted blocks |
| angle code error at 44 degrees with offsets of 0.05 and 0.405 uA, both ways round | at most 1 LSB | 0 LSB both ways | angle_review, tt, 4d8ef1d | extracted blocks |
| active supply current during the conversions, both supplies (a) | at most 80 uA | 51.9 uA over the nine typical conversions | angle, tt, 4d8ef1d | extracted blocks |
| fused trim codes for offsets of +0.60 and -0.60 uA | | 0_11000011 and 1_11101010 (tt), 0_11000010 and 1_11101110 (slow), 0_11000011 and 1_11101001 (fast) | angle, 4d8ef1d | extracted blocks |
| effective radix of staircase and accumulator, five mismatch samples | 0.505 to 0.545 | 0.5196 to 0.5216 (tt), 0.5193 to 0.5213 (slow), 0.5198 to 0.5217 (fast) | radix, 4d8ef1d | extracted blocks |
| accumulator transfer gain b, offset fitted apart, five mismatch samples | within 0.3% of 1 | 1.0000 to 1.0001 (tt), 1.0002 to 1.0004 (slow), 0.9997 to 1.0000 (fast) | radix, 4d8ef1d | extracted blocks |
| transfer offset of the accumulator, five mismatch samples | | 0.84 to 1.05 nA (tt), 0.76 to 0.89 nA (slow), 1.76 to 2.09 nA (fast) | radix, 4d8ef1d | extracted blocks |
| first weight and trim range of eight weights, five mismatch samples | | 0.325 to 0.350 uA and 0.672 to 0.728 uA (tt), 0.324 to 0.353 and 0.672 to 0.732 uA (slow), 0.324 to 0.346 and 0.672 to 0.719 uA (fast) | radix, 4d8ef1d | extracted blocks |
| ratio of successive weights of the staircase, five mismatch samples | 0.505 to 0.545 | 0.5194 to 0.5216 (tt), 0.5191 to 0.5206 (slow), 0.5197 to 0.5232 (fast) | staircase, 4d8ef1d | extracted |
| effective radix through the accumulator (0.52 over b), five mismatch samples | 0.505 to 0.545 | 0.5202 (tt), 0.5201 (slow), 0.5204 to 0.5205 (fast) | accumulator, 4d8ef1d | extracted |
| residual offset after trim, worst of both inputs, three mismatch samples (b) | at most 15 nA | 4.4 to 8.4 nA (tt), 2.6 to 3.4 nA (slow), 9.1 to 10.7 nA (fast) | residual, 4d8ef1d | extracted blocks |
| residual offset after trim at 125 C and 3.0 V with offsets of -0.6 and +0.6 uA, worst of both inputs, mismatch seed 1 (b) (project row residual_offset_hot_low_supply) | at most 15 nA | 6.59 nA (tt), 8.98 nA (slow), both on input 1 | residual, tt and slow at 125 C and 3.0 V, 4d8ef1d | extracted blocks |
| sensor pin voltages during the residual reads, offsets of +0.6 and -0.6 uA | | 1.46 to 1.49 V (channel 1), 1.27 to 1.35 V (channel 2) | residual, all corners, 4d8ef1d | extracted blocks |
| residual offset shift under 100 mV steps on VDDA during the trim of channel 1 (c) | at most 6 nA | 0.0008 nA (tt), 3.95 nA (slow), 0.0002 nA (fast) | supply, 4d8ef1d | extracted blocks |
| the same with the steps toward the middle of the supply range, a step ending 2 ns before each falling clk edge, offsets +0.5 and -0.3 uA (project row supply_step_late_edge) | at most 6 nA | 4.42 nA (tt), 0.0003 nA (slow), 0.0020 nA (fast) | supply, 4d8ef1d | extracted blocks |
| worst phase margin of the sampling and precharge loops | at least 60 deg | 87.1 deg (tt), 87.0 deg (slow), 88.7 deg (fast) | stability, 4d8ef1d | schematic |
| comparator offset with A's I/O capacitance on x | 2 nA budget | -0.09 nA (tt), 0.21 nA (slow), -0.19 nA (fast) | comparator, 4d8ef1d | schematic |
| comparator read of S parked at 1.8 uA of pin current | at most 2 nA | 1.69 nA (tt), 0.61 nA (slow), 1.05 nA (fast) | comparator, 4d8ef1d | schematic |
| input band of a small read after -0.7 or +0.7 uA in which cmp is not settled 1 ns before clkd | at most 0.01 nA | below the bench's 0.002 nA bracket at tt, slow and fast; cmp settled 2.65, 2.97 and 2.08 ns before clkd at the band's edges | comparator_decision, 4d8ef1d | schematic |
| non-overlap gap, clkd before p1 | | 8.8, 8.8 and 9.8 ns; 7.8, 6.7 and 9.2 ns (tt, slow, fast) | clockgen, 641364d | schematic |
| area | | staircase 21,709 um2, accumulator 18,273 um2 | staircase and accumulator configurations, 4d8ef1d | layout |

(a) The FSM runs in Icarus through d_cosim, so its own switching current is not in the figure.
(b) The trim starts from discharged gates, and the read follows a full-scale conversion and a
zero-field one.
(c) Steps of 100 mV at 1 MHz with 2 ns edges over channel 1 of the trim, after its priming cycles,
timed so that a step up ends 18 ns before each falling clk edge, where p1 ends (and a step down
18 ns before each rising one); the fused codes are then replayed in a conversion without steps. Steps
during a conversion, rather than during the trim, are not covered by this row.

The slow and fast runs use the slow and fast corners of the locked limits (ss, 3.0 V, -40 C, and ff,
3.6 V, 125 C). The block benches also ran at three crossings of the ranges (doc/crossings.md), and the
budget of the FSM lines is in doc/timing.md. The layouts of the two drawn blocks are in
doc/staircase_layout.png and doc/accumulator_layout.png, written from their GDS by layout/snapshot.py.

## Simulation cost

The macro holds 326 MOS devices with the drawn blocks' fingers merged (the cost table counts 328 in a
whole-circuit deck, with the bench's own devices). The whole-circuit benches run at trtol 7 with a
maximum step of 50 ns and the default sparse solver, at about 450 to 460 time points a clock cycle.
KLU, which they used before, ran a tenth faster at tt but 2.3 times slower at fast (design notes,
Simulation). The angle rows share one trim: the typical run converts nine angles in turn (648
cycles) and each corner run two (200 cycles). `make test` ends by printing the table below for its
own run, made by scripts/cost_table.py from the run logs that signoff leaves in build/signoff. The
seconds are ngspice's elapsed time of each run.

The table is from `make signoff` on 4d8ef1d in a worktree with all 8 cores of a machine whose runs
take 2.1 to 2.2 times as long as those of the machine that ran the 2-core CI of 6c54939 for the
whole-circuit and comparator benches, and 1.8 times for the radix and drawn-block benches (a
residual run of 59dcbe7: 890 to 929 s here, 400 to 442 s there, with the same device count). It took 1 h 05 min of wall time
with the builds and exited 0, with SIGNOFF OPEN for the whole circuit and SIGNOFF PASS for both drawn
blocks. The priming cycles lengthen every trim by six cycles, and the residual bench has two more
runs for residual_offset_hot_low_supply. It was not run whole on 2 cores here. On the other machine
the 2-core CI of 6c54939 took 1 h 29 min and 176 CPU minutes. This run's minutes, scaled bench by
bench by those ratios, come to about 209 CPU minutes there, or about 105 minutes on 2 cores; that is
an estimate, not a run. The landing CI of 06bcd53 passed in 81 minutes. An analog clock held while
the FSM idles was tried and is not in the macro (design notes, Simulation).

| configuration and bench | runs | stopped | MOS devices | clock cycles | time points a cycle | seconds a run | minutes in all |
|---|---|---|---|---|---|---|---|
| ratrim angle | 4 | 0 | 328 | 200 to 648 | 449 to 458 | 840 to 2,845 | 90.1 |
| ratrim angle_review | 2 | 0 | 328 | 136 | 454 | 629 to 662 | 21.5 |
| ratrim comparator | 3 | 0 | 114 | - | - | 75 to 101 | 4.4 |
| ratrim comparator_decision | 3 | 0 | 80 | - | - | 117 to 137 | 6.4 |
| ratrim radix | 15 | 0 | 152 | 41 | 397 to 401 | 56 to 69 | 15.4 |
| ratrim residual | 11 | 0 | 328 | 208 | 427 to 456 | 822 to 880 | 156.1 |
| ratrim stability | 3 | 0 | 65 | - | - | 0.8 to 1.0 | 0.0 |
| ratrim supply | 6 | 0 | 328 | 283 | 453 to 461 | 1,206 to 1,315 | 128.3 |
| ratrim_accumulator accumulator | 15 | 0 | 188 | 22 | 444 to 453 | 43 to 58 | 12.5 |
| ratrim_staircase staircase | 15 | 0 | 171 | 15 | 441 to 446 | 26 to 38 | 7.5 |
| all runs | | | | | | | 442.2 |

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
