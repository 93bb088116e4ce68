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
| angle code error at 1.5, 44, 62, 100, 152, 196.5, 241, 289 and 337 degrees | at most 1 LSB | 0 LSB at each | angle, tt, 3df9ffe | schematic |
| angle code error at 3 and 133 degrees | at most 1 LSB | 0 LSB at each | angle, slow and fast, 3df9ffe | schematic |
| angle code error at 44 degrees with offsets of 0 and +0.60 uA, both ways round | at most 1 LSB | 0 LSB at each | angle_review, tt, 3df9ffe | schematic |
| active supply current during a conversion, both supplies (a) | at most 80 uA | 45.9 uA at 1.5 degrees, 45.8 to 46.2 uA over the nine typical angles | angle, tt, 3df9ffe | schematic |
| active supply current at 3 and 133 degrees (a) | | 45.7 to 46.0 uA (slow), 47.2 to 47.4 uA (fast) | angle, slow and fast, 3df9ffe | schematic |
| fused trim codes for offsets of +0.60 and -0.60 uA | | 0_11000001 and 1_11100100 (tt), 0_11000001 and 1_11101001 (slow), 0_10111010 and 1_11100010 (fast) | angle, 3df9ffe | schematic |
| effective radix of staircase and accumulator, five mismatch samples | 0.505 to 0.545 | 0.5119 to 0.5130 (tt), 0.5114 to 0.5128 (slow), 0.5133 to 0.5145 (fast) | radix, 3df9ffe | schematic |
| accumulator transfer gain b in the same runs | within 0.3% of 1 (budget) | 1.0090 to 1.0098 (tt), 1.0095 to 1.0104 (slow), 1.0062 to 1.0073 (fast), not met | radix, 3df9ffe | schematic |
| residual offset after trim, worst of both inputs, three mismatch samples (b) | at most 15 nA | 5.4 and 6.6 nA (tt, sample 3 stopped), 3.1 to 4.6 nA (slow), 10.9 to 12.5 nA (fast) | residual, 69b1765 | schematic |
| sensor pin voltages during the residual reads | | 1.47 to 1.50 V (channel 1), 1.28 to 1.34 V (channel 2) | residual, all corners, 69b1765 | schematic |
| residual offset shift under 100 mV steps on VDDA during channel 1 | at most 6 nA | 5.6 nA (tt), 0.001 nA (slow), 0.003 nA (fast) | supply, 69b1765 | schematic |
| worst phase margin of the sampling and precharge loops | at least 60 deg | 87.1 deg (tt), 87.1 deg (slow), 88.6 deg (fast) | stability, CI of 8cf58b6 | schematic |
| non-overlap gap between the phases, clkd before p1 | | 8.8 ns (tt), 8.8 ns (slow), 9.8 ns (fast); clkd 6.7 to 9.2 ns before p1 | clockgen, e8efade | schematic |
| comparator offset with A's I/O capacitance on x | 2 nA budget | +0.88 nA (tt), +0.98 nA (slow), +0.74 nA (fast) | comparator, 69b1765 | schematic |
| comparator supply current, both supplies | | 1.50 uA (tt), 1.50 uA (slow), 1.59 uA (fast) | comparator, 69b1765 | schematic |

(a) The FSM runs in Icarus through d_cosim, so its own switching current is not in the figure.
(b) The trim starts from discharged gates, and the read follows a full-scale conversion and a
zero-field one. At tt, mismatch sample 3 stopped with 'Timestep too small' at 702.9 us, so the row is
listed in signoff/pending.

The slow and fast runs use the slow and fast corners of the locked limits (ss, 3.0 V, -40 C, and ff,
3.6 V, 125 C). The comparator bench resolves a 3.5 nA input after 0.7 uA of the other sign at every
corner.

## Simulation cost

The macro holds 292 MOS devices (analog core 132, clock generator 24, bias 11, 22 switch drivers 122,
three bus switches). ngspice sets trtol to 1 for decks with XSPICE devices, and the whole-circuit
benches keep it there, because at 3 and 7 some runs stopped with 'Timestep too small' (see
doc/design_notes.md). The time points and CPU seconds below come from the run logs of the CI run of
8cf58b6 on a clean clone on this 8-core machine, where signoff ran up to eight runs at once.

| bench | cycles | trtol | time points a cycle | CPU seconds a run |
|---|---|---|---|---|
| angle | 130 | 1 | about 780 | 610 to 740 |
| residual | 205 | 1 | about 770 | 1,030 to 1,090 (740 for the run that stopped) |
| supply | 272 | 1 | about 890 | 1,510 to 1,550 |
| radix (staircase and accumulator only) | 41 | 7 | | about 50 (hand runs of 3df9ffe) |
| stability | AC | | | under 1 (wall time, from the run folder's file times) |

CI runs every bench to its end: 17 angle runs, 9 residual runs, 3 supply runs, 15 radix runs, the
stability bench and the planted fault. The whole `.ci/run` of 8cf58b6 on a clean clone with an empty
HOME took 66.5 minutes of wall time and 422 CPU minutes (user time), and ended SIGNOFF OPEN with 8 of
the 16 rows met and every other one listed in signoff/pending.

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
