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
schematic, an extracted layout or the model. The staircase and the accumulator are drawn, and their
own rows are judged on the extracted blocks. The whole-circuit benches still simulate them as
schematics (see signoff/pending). The rows that are not met or not run yet are listed in
signoff/pending.

| figure | limit | value | bench, corner, commit | source |
|---|---|---|---|---|
| angle code error at 1.5, 44, 62, 100, 152, 196.5, 241, 289 and 337 degrees | at most 1 LSB | 0 LSB at each, except 1 LSB at 289 degrees | angle, tt, 641364d | schematic |
| angle code error at 3 and 133 degrees | at most 1 LSB | 0 LSB at each (tt, fast); both slow runs stop with 'Timestep too small' at 212.9 us, not met | angle, all corners, 641364d | schematic |
| angle code error at 44 degrees with offsets of 0.05 and 0.405 uA, both ways round | at most 1 LSB | 0 LSB both ways, with codes 0_01110100 and 1_00000001 (4 and 1 accepted bits) | angle_review, tt, 641364d | schematic |
| active supply current during a conversion, both supplies (a) | at most 80 uA | 45.8 uA at 1.5 degrees, 45.8 to 45.9 uA over the nine typical angles, 45.9 to 46.0 uA at fast | angle, tt and fast, 641364d | schematic |
| fused trim codes for offsets of +0.60 and -0.60 uA | | 0_11000010 and 1_11101000 (tt), 0_11000001 and 1_11100110 (fast) | angle, 641364d | schematic |
| effective radix of staircase and accumulator, five mismatch samples | 0.505 to 0.545 | 0.5193 to 0.5210 (tt), 0.5189 to 0.5208 (slow), 0.5197 to 0.5212 (fast) | radix, 641364d | schematic |
| accumulator transfer gain b, offset fitted apart, five mismatch samples | within 0.3% of 1 | 0.9999 to 1.0000 (tt), 1.0001 to 1.0002 (slow), 0.9995 to 0.9998 (fast) | radix, 641364d | schematic |
| first weight and trim range of eight weights, five mismatch samples | range at least 0.645 uA | 0.327 to 0.339 uA and 0.677 to 0.703 uA (tt), 0.327 to 0.340 and 0.677 to 0.705 uA (slow), 0.327 to 0.338 and 0.677 to 0.700 uA (fast) | radix, 641364d | schematic |
| ratio of successive weights of the staircase, five mismatch samples | 0.505 to 0.545 | 0.5180 to 0.5210 (tt), 0.5179 to 0.5215 (slow), 0.5175 to 0.5200 (fast) | staircase, 641364d | extracted |
| effective radix through the accumulator (0.52 over b), five mismatch samples | 0.505 to 0.545 | 0.5206 to 0.5207 (tt), 0.5205 (slow), 0.5209 to 0.5210 (fast) | accumulator, 641364d | extracted |
| residual offset after trim, worst of both inputs, three mismatch samples (b) | at most 15 nA | 7.9 to 11.2 nA (tt), 2.7 to 8.5 nA (slow), 10.6 to 15.3 nA (fast), not met at fast | residual, 641364d | schematic |
| sensor pin voltages during the residual reads | | 1.46 to 1.49 V (channel 1), 1.28 to 1.35 V (channel 2) | residual, all corners, 641364d | schematic |
| residual offset shift under 100 mV steps on VDDA during channel 1 | at most 6 nA | 0.0005 nA (tt), 7.57 nA (slow), 0.0002 nA (fast), not met at slow | supply, 641364d | schematic |
| worst phase margin of the sampling and precharge loops | at least 60 deg | 87.2 deg (tt), 87.1 deg (slow), 88.7 deg (fast) | stability, 641364d | schematic |
| comparator offset with A's I/O capacitance on x | 2 nA budget | 0.92 nA (tt), 0.72 nA (slow), 0.99 nA (fast) | comparator, 641364d | schematic |
| comparator read of S parked at 1.8 uA of pin current | at most 2 nA | 1.95 nA (tt), 2.47 nA (slow), 3.42 nA (fast), not met | comparator, 641364d | schematic |
| non-overlap gap, clkd before p1 | | 8.8, 8.8 and 9.8 ns; 7.8, 6.7 and 9.2 ns (tt, slow, fast) | clockgen, 641364d | schematic |
| area | | staircase 21,709 um2, accumulator 18,273 um2 | staircase and accumulator configurations, 641364d | layout |

(a) The FSM runs in Icarus through d_cosim, so its own switching current is not in the figure.
(b) The trim starts from discharged gates, and the read follows a full-scale conversion and a
zero-field one.

The slow and fast runs use the slow and fast corners of the locked limits (ss, 3.0 V, -40 C, and ff,
3.6 V, 125 C). The block benches also ran at three crossings of the ranges (doc/crossings.md), and the
budget of the FSM lines is in doc/timing.md. The layouts of the two drawn blocks are in
doc/staircase_layout.png and doc/accumulator_layout.png.

## Simulation cost

The macro holds 319 MOS devices (staircase 39, accumulator 29, two sensor interfaces 50, comparator 19,
clock generator 24, bias 11, 22 switch drivers 144, three bus switches), over the 300 that the plan
set. The whole-circuit benches run at trtol 7 with a maximum step of 50 ns, at about 460 time points a
clock cycle, against about 780 at trtol 1 before. `make test` ends by printing the table below for its
own run, made by scripts/cost_table.py from the run logs that signoff leaves in build/signoff. The
seconds are ngspice's elapsed time of each run, which with one thread a run and one run a core is its
CPU time. This table is from the CI run of c47cadd on a clean clone with an empty HOME on this 8-core
machine, where signoff ran up to eight runs at once. The two stopped angle runs are the slow ones.

| configuration and bench | runs | stopped | MOS devices | clock cycles | time points a cycle | seconds a run | minutes in all |
|---|---|---|---|---|---|---|---|
| ratrim angle | 15 | 2 | 319 | 130 | 454 to 467 | 160 to 453 | 99.5 |
| ratrim angle_review | 2 | 0 | 319 | 130 | 457 | 418 to 424 | 14.0 |
| ratrim comparator | 3 | 0 | 102 | - | - | 56 to 61 | 2.9 |
| ratrim radix | 15 | 0 | 152 | 41 | 388 to 393 | 48 to 53 | 12.4 |
| ratrim residual | 9 | 0 | 319 | 204 | 446 to 473 | 666 to 730 | 105.3 |
| ratrim stability | 3 | 0 | 60 | - | - | 0.4 to 0.6 | 0.0 |
| ratrim supply | 3 | 0 | 319 | 272 | 565 to 578 | 946 to 969 | 48.0 |
| ratrim_accumulator accumulator | 15 | 0 | 218 | 22 | 414 to 422 | 40 to 41 | 10.1 |
| ratrim_staircase staircase | 15 | 0 | 208 | 15 | 441 to 446 | 26 to 30 | 6.9 |
| all runs | | | | | | | 299.2 |

The whole `.ci/run` of c47cadd took 45.5 minutes of wall time and 297 CPU minutes (user time). That is
over the 200 CPU minutes that would fit a 2-core machine in the 120 minutes of CI, so simulation-cost
stays in signoff/pending.

## Use

| command | what it does |
|---|---|
| `make test` | builds the Icarus models and the layouts, runs the logic tests and the tests of the cost script, then `signoff run` whole on every configuration in signoff/, prints signoff/pending and the cost table, and fails on SIGNOFF FAIL |
| `make layout` | writes the GDS of the staircase and the accumulator from layout/*.tcl with Magic |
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
