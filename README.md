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
| angle code error at the eight typical angles (1.5 to 337 degrees) | at most 1 LSB | 0 LSB at each | angle, tt, 7a38c8d | schematic |
| angle code error at 62 and 133 degrees | at most 1 LSB | 0 LSB at each | angle, tt, 7a38c8d | schematic |
| angle code error at 3 degrees | at most 1 LSB | 0 LSB | angle, slow, 7a38c8d | schematic |
| angle code error at 133 degrees | at most 1 LSB | 0 LSB | angle, fast, 7a38c8d | schematic |
| active supply current during a conversion at 1.5 degrees, both supplies (a) | at most 80 uA | 49.7 uA | angle, tt, 7a38c8d | schematic |
| active supply current at 133 degrees (a) | | 51.5 uA | angle, fast, 7a38c8d | schematic |
| fused trim codes for offsets of +0.60 and -0.60 uA | | 0_11000010 and 1_11100100 (tt), 0_11000010 and 1_11101001 (slow), 0_11000000 and 1_11100010 (fast) | angle, 7a38c8d | schematic |
| residual offset after trim, worst of both inputs, after a full-scale and a zero-field conversion | at most 15 nA | 8.7 nA (S1 0.6 nA, S2 8.7 nA), pins at 1.46 and 1.31 V | residual, tt, 7a38c8d, no mismatch | schematic |
| worst phase margin of the sampling and precharge loops | at least 60 deg | 87.1 deg | stability, tt and slow, 7a38c8d | schematic |
| effective radix of staircase and accumulator | 0.505 to 0.545 | 0.5065 (a = 0.5125, b = 1.012) | radix, tt, 7a38c8d, no mismatch | schematic |
| comparator offset with A's I/O capacitance on x | 2 nA budget | +0.10 nA (tt), +0.04 nA (slow), -0.06 nA (fast) | comparator, its own phase sources, before the split of its x port | schematic |

(a) The FSM runs in Icarus through d_cosim, so its own switching current is not in the figure.

## Simulation cost

The macro holds 298 MOS devices (analog core 132, clock generator 30, bias 11, 22 switch drivers 122,
three bus switches). With any XSPICE device in the deck, ngspice forces trtol
to 1, and the whole circuit then takes about 1,300 time points a clock cycle, most of them at the four clock edges. One angle run
(144 cycles, 720 us) took 28 CPU minutes alone and about 46 minutes with seven others on this 8-core
machine (tt, commit 7a38c8d). The budgets below are cycles times 1,300 points at about 10 ms a point.

| bench | cycles | time points | CPU minutes, alone |
|---|---|---|---|
| angle | 144 | 190,000 | 28 |
| residual | 206 | 270,000 | 42 |
| supply | 272 | 355,000 | 57 |
| radix (staircase and accumulator only) | 41 | 53,000 | 4 |
| stability, comparator | AC, or 20 short transients | | under 1 |

The locked rows need 17 angle runs, 9 residual runs, 3 supply runs and 15 radix runs, about 1,100 CPU
minutes, which does not fit the CI time on 8 cores. Bringing the cost down is the open item that blocks
a whole sign-off run in CI (see doc/design_notes.md).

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
