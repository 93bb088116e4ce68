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
schematic, an extracted layout or the model. Nothing is drawn yet, so every figure is from the schematic.
The rows that are not met or not run yet are listed in signoff/pending.

| figure | limit | value | bench, corner, commit | source |
|---|---|---|---|---|
| angle code error at 1.5, 196.5, 241, 289 and 337 degrees | at most 1 LSB | 0 LSB at each | angle, tt, e8efade (trtol 7) | schematic |
| angle code error at 133 degrees | at most 1 LSB | 0 LSB | angle, fast, hand run on the cells of e8efade (trtol 7, 100 ns step limit) | schematic |
| active supply current during a conversion at 1.5 degrees, both supplies (a) | at most 80 uA | 45.8 uA | angle, tt, e8efade (trtol 7) | schematic |
| active supply current at 133 degrees (a) | | 47.4 uA | angle, fast, the same hand run | schematic |
| fused trim codes for offsets of +0.60 and -0.60 uA | | 0_11000001 and 1_11100100 (tt), 0_10111011 and 1_11100010 (fast) | angle, e8efade (tt) and the fast hand run | schematic |
| effective radix of staircase and accumulator, mismatch samples 1 and 2 | 0.505 to 0.545 | 0.5124 (b = 1.0090), 0.5119 (b = 1.0097) | radix, tt, e8efade | schematic |
| effective radix, no mismatch | 0.505 to 0.545 | 0.5126 (tt), 0.5123 (slow), 0.290 (fast, b = 1.758: not met) | radix, hand runs on the cells of e8efade (100 ns step limit) | schematic |
| worst phase margin of the sampling and precharge loops | at least 60 deg | 87.1 deg | stability, tt and slow, 7a38c8d | schematic |
| non-overlap gap between the phases, clkd before p1 | | 8.8 ns (tt), 8.8 ns (slow), 9.8 ns (fast); clkd 6.7 to 9.2 ns before p1 | clockgen, e8efade | schematic |
| residual offset after trim, worst of both inputs, after a full-scale and a zero-field conversion (b) | at most 15 nA | 8.7 nA (S1 0.6 nA, S2 8.7 nA), pins at 1.46 and 1.31 V | residual, tt, 7a38c8d, no mismatch | schematic |
| comparator offset with A's I/O capacitance on x | 2 nA budget | +0.10 nA (tt), +0.04 nA (slow), -0.06 nA (fast) | comparator, its own phase sources, 7a38c8d | schematic |

(a) The FSM runs in Icarus through d_cosim, so its own switching current is not in the figure.
(b) With the first clock generator, whose RC delay lines made gaps of about 300 ns.

The angle runs of the table ran at trtol 7; at that setting three of the eight typical runs (44, 100
and 152 degrees) stopped with 'Timestep too small', so the angle bench now runs at trtol 1, and CI
gives the figures of every angle row.

## Simulation cost

The macro holds 292 MOS devices (analog core 132, clock generator 24, bias 11, 22 switch drivers 122,
three bus switches). ngspice sets trtol to 1 for decks with XSPICE devices. The clock generator's phase
edges all follow a clk edge within 15 ns, which lets the benches take larger steps than the first
clock generator did: at trtol 7 the whole circuit takes about 400 to 500 time points a clock cycle
against about 1,300 before. trtol 7 still stops some runs (see doc/design_notes.md), so each bench
uses the largest trtol that ran through. CPU minutes below are with eight runs at once on this 8-core
machine (e8efade).

| bench | cycles | trtol | CPU minutes a run |
|---|---|---|---|
| angle | 130 | 1 | about 32 |
| residual | 205 | 3 | about 35 |
| supply | 272 | 3 | about 45 |
| radix (staircase and accumulator only) | 41 | 7 | about 2 |
| stability, comparator | AC, or 20 short transients | | under 1 |

CI runs the 14 angle runs of the locked rows, the 15 radix runs and the block benches. The residual
and supply runs and the three angle runs of the project's own review rows do not fit beside them, so
they are cut after one minute and listed in signoff/pending.

## Use

| command | what it does |
|---|---|
| `make test` | builds the Icarus models of the FSM, runs the logic tests, then `signoff run signoff/ratrim.toml` whole, prints signoff/pending, and fails on SIGNOFF FAIL |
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
Verilog 13 (its ivlng library serves ngspice's d_cosim), GNU make, Python 3 with numpy, scipy and
matplotlib, and `signoff`, the sign-off command installed on the machine. `.ci/run` installs the Python
packages and runs `make test`.
