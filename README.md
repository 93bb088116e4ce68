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
schematic, an extracted layout or the model. The table is filled from `signoff run` reports.

| figure | limit | value | bench, corner | source |
|---|---|---|---|---|
| angle code error, eight angles | at most 1 LSB | see signoff/pending | angle, tt | schematic |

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
