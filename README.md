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
- Ratiometric five-step conversion inside the octant and a 32-entry table to the four LSBs.
- Comparator with a replica trip point and an auto-zeroed integrating stage.
- Switch drivers on VDDQ, an RC-filtered copy of VDDA, with every copier sampling at a p1 end.

## Results

Every figure names its bench, its corner and the commit of the run, and whether it comes from the
schematic, an extracted layout or the model. The staircase and the accumulator are drawn. Their own
rows are judged on Magic's extraction of each block, and every whole-circuit bench simulates both
blocks from their extracted layout with the fingers merged (scripts/merge_fingers.py), around the
schematics of the other blocks and wire-load estimates of the top-level routes ("extracted blocks"
below). The rows that are not met or not run yet are listed in signoff/pending.

| figure | limit | value | bench, corner, commit | source |
|---|---|---|---|---|
| angle code error at 1.5, 44, 62, 100, 152, 196.5, 241, 289 and 337 degrees | at most 1 LSB | 0 LSB at each, except 1 LSB at 62 degrees | angle, tt, fcdf8fc | extracted blocks |
| angle code error at 3 and 133 degrees | at most 1 LSB | 0 LSB at each (tt, slow); both fast runs stop with 'Timestep too small' at 110.33 us, not met | angle, all corners, fcdf8fc | extracted blocks |
| angle code error at 44 degrees with offsets of 0.05 and 0.405 uA, both ways round | at most 1 LSB | 0 LSB both ways, with codes 0_01110101 and 1_00000001 (5 and 1 accepted bits) | angle_review, tt, fcdf8fc | extracted blocks |
| active supply current during a conversion, both supplies (a) | at most 80 uA | 52.3 uA at 1.5 degrees, 52.3 to 52.4 uA over the nine typical angles, 53.1 uA at slow | angle, tt and slow, fcdf8fc | extracted blocks |
| fused trim codes for offsets of +0.60 and -0.60 uA | | 0_11000011 and 1_11101010 (tt), 0_11000010 and 1_11101110 (slow) | angle, fcdf8fc | extracted blocks |
| effective radix of staircase and accumulator, five mismatch samples | 0.505 to 0.545 | 0.5196 to 0.5215 (tt), 0.5192 to 0.5212 (slow), 0.5198 to 0.5217 (fast) | radix, fcdf8fc | extracted blocks |
| accumulator transfer gain b, offset fitted apart, five mismatch samples | within 0.3% of 1 | 0.9999 to 1.0001 (tt), 1.0002 to 1.0004 (slow), 0.9996 to 1.0000 (fast) | radix, fcdf8fc | extracted blocks |
| transfer offset of the accumulator, five mismatch samples | | 0.93 to 1.37 nA (tt), 0.83 to 1.19 nA (slow), 1.87 to 2.43 nA (fast) | radix, fcdf8fc | extracted blocks |
| first weight and trim range of eight weights, five mismatch samples | range at least 0.645 uA | 0.329 to 0.349 uA and 0.681 to 0.725 uA (tt), 0.330 to 0.351 and 0.683 to 0.729 uA (slow), 0.328 to 0.345 and 0.679 to 0.717 uA (fast) | radix, fcdf8fc | extracted blocks |
| ratio of successive weights of the staircase, five mismatch samples | 0.505 to 0.545 | 0.5196 to 0.5204 (tt), 0.5194 to 0.5206 (slow), 0.5198 to 0.5209 (fast) | staircase, fcdf8fc | extracted |
| effective radix through the accumulator (0.52 over b), five mismatch samples | 0.505 to 0.545 | 0.5202 (tt), 0.5200 to 0.5201 (slow), 0.5204 to 0.5205 (fast) | accumulator, fcdf8fc | extracted |
| residual offset after trim, worst of both inputs, three mismatch samples (b) | at most 15 nA | 2.9 to 6.7 nA (tt), 1.9 and 4.0 nA (slow, sample 2 stops in the supply ramp, not met), 6.6 to 10.4 nA (fast) | residual, fcdf8fc | extracted blocks |
| sensor pin voltages during the residual reads | | 1.46 to 1.49 V (channel 1), 1.26 to 1.35 V (channel 2) | residual, all corners, fcdf8fc | extracted blocks |
| residual offset shift under 100 mV steps on VDDA during channel 1 | at most 6 nA | 0.0005 nA (tt), 3.97 nA (slow), 0.0001 nA (fast) | supply, fcdf8fc | extracted blocks |
| worst phase margin of the sampling and precharge loops | at least 60 deg | 87.1 deg (tt), 87.0 deg (slow), 88.7 deg (fast) | stability, fcdf8fc | schematic |
| comparator offset with A's I/O capacitance on x | 2 nA budget | -0.20 nA (tt), 0.16 nA (slow), -0.56 nA (fast) | comparator, fcdf8fc | schematic |
| comparator read of S parked at 1.8 uA of pin current | at most 2 nA | 1.49 nA (tt), 0.58 nA (slow), 0.98 nA (fast) | comparator, fcdf8fc | schematic |
| non-overlap gap, clkd before p1 | | 8.8, 8.8 and 9.8 ns; 7.8, 6.7 and 9.2 ns (tt, slow, fast) | clockgen, 641364d | schematic |
| area | | staircase 21,709 um2, accumulator 18,273 um2 | staircase and accumulator configurations, fcdf8fc | layout |

(a) The FSM runs in Icarus through d_cosim, so its own switching current is not in the figure.
(b) The trim starts from discharged gates, and the read follows a full-scale conversion and a
zero-field one.

The slow and fast runs use the slow and fast corners of the locked limits (ss, 3.0 V, -40 C, and ff,
3.6 V, 125 C). The block benches also ran at three crossings of the ranges (doc/crossings.md), and the
budget of the FSM lines is in doc/timing.md. The layouts of the two drawn blocks are in
doc/staircase_layout.png and doc/accumulator_layout.png.

## Simulation cost

The macro holds 327 MOS devices (staircase 39 and accumulator 29 from their extracted layout with the
fingers merged, two sensor interfaces 54, comparator 23, clock generator 24, bias 11, 22 switch drivers
144, three bus switches), over the 300 that the plan set. The whole-circuit benches run at trtol 7 with
a maximum step of 50 ns, at about 465 time points a clock cycle. `make test` ends by printing the table
below for its own run, made by scripts/cost_table.py from the run logs that signoff leaves in
build/signoff. The seconds are ngspice's elapsed time of each run, which with one thread a run and one
run a core is its CPU time. This table is from the CI run of fcdf8fc on a clean clone with an empty
HOME on this 8-core machine, where signoff ran up to eight runs at once. The stopped runs are the two
fast angle runs and the residual run of slow sample 2. That run ended in SIGNOFF FAIL for ratrim,
because the stops of the fast angle runs were not yet listed in signoff/pending.

| configuration and bench | runs | stopped | MOS devices | clock cycles | time points a cycle | seconds a run | minutes in all |
|---|---|---|---|---|---|---|---|
| ratrim angle | 15 | 2 | 327 | 130 | 465 to 470 | 76 to 467 | 97.1 |
| ratrim angle_review | 2 | 0 | 327 | 130 | 467 to 468 | 434 to 440 | 14.6 |
| ratrim comparator | 3 | 0 | 112 | - | - | 69 to 78 | 3.7 |
| ratrim radix | 15 | 0 | 152 | 41 | 397 to 402 | 49 to 59 | 13.5 |
| ratrim residual | 9 | 1 | 327 | 204 | 458 to 467 | 4 to 674 | 87.9 |
| ratrim stability | 3 | 0 | 64 | - | - | 0.5 to 0.6 | 0.0 |
| ratrim supply | 3 | 0 | 327 | 272 | 577 to 581 | 1,022 to 1,031 | 51.3 |
| ratrim_accumulator accumulator | 15 | 0 | 218 | 22 | 410 to 419 | 40 to 43 | 10.3 |
| ratrim_staircase staircase | 15 | 0 | 208 | 15 | 442 to 446 | 26 to 30 | 7.0 |
| all runs | | | | | | | 285.3 |

The whole `.ci/run` of fcdf8fc took 43.6 minutes of wall time and 281 CPU minutes (user time), with
three runs stopped early. That is over the 200 CPU minutes that would fit a 2-core machine in the
120 minutes of CI, so simulation-cost stays in signoff/pending, with the attempts so far in the design
notes.

## Use

| command | what it does |
|---|---|
| `make test` | builds the Icarus models and the layouts, runs the logic tests and the tests of the cost script, then `signoff run` whole on every configuration in signoff/, prints signoff/pending and the cost table, and fails on SIGNOFF FAIL |
| `make layout` | writes the GDS of the staircase and the accumulator from layout/*.tcl with Magic |
| `make extracted` | extracts both blocks with `signoff extract` and merges their fingers into build/merged/ |
| `make crossings` | runs every block bench once at the three crossings of doc/crossings.md |
| `make cost` | prints the cost table of the last signoff run |
| `make demo` | runs one trim and one conversion at tt through `signoff sim` and prints the trim codes and the angle |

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
