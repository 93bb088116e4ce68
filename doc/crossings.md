# Corner crossings

The locked corners pair slow process with cold and low supply, and fast process with hot and high
supply, with the passives following the process. The specification's ranges also allow the other
pairings, so each block bench has run once at three crossings that the locked corners leave out. The
logic supply VDDD is at its low end, 1.08 V, in all three.

| crossing | process | temperature | VDDA | res, cap, hbt |
|---|---|---|---|---|
| A (slow_hot_bcs) | ss | 125 C | 3.0 V | bcs |
| B (fast_cold_wcs) | ff | -40 C | 3.0 V | wcs |
| C (fast_hot_wcs) | ff | 125 C | 3.0 V | wcs |

## Runs

The configuration tests/crossings/crossings.toml includes the locked limits, adds the three crossings
as corners and lists the sign-off benches together with the swdrv, clockgen and bias decks, with the
simulator options of the sign-off configuration. It sits outside signoff/, so CI does not run it, and
`make crossings` runs every block bench at every crossing. Each run is one bench at one corner:

```
signoff sim tests/crossings/crossings.toml BENCH --corner CROSSING --samples 0
```

Every figure below is from the schematic, without mismatch, from `make crossings` on the circuit of
018e95e (2 um PMOS cascodes). The swdrv deck stopped there with '.nodeset syntax error' under
ngspice 45, because its guess took its levels from {vdd} as the clockgen deck's once did, so its
figures are from d8603bc; the switch driver and the clock generator have not changed since. With
the guess written as 3.3 V (31b7f06) a run at B read 2.55 ns, 1.36 ns and 5.82 ns (signoff sim,
schematic); A and C were not rerun. The
last column holds the same bench at tt, slow and fast: stability, comparator,
comparator_decision and bias from signoff sim runs of 0a1268f, swdrv and clockgen from the
earlier runs of this page. The whole-circuit benches (angle, residual, supply) were not run at the crossings.

## Results

| block | figure | A | B | C | tt, slow, fast | budget |
|---|---|---|---|---|---|---|
| stability | phase_margin_deg | 88.5 | 87.0 | 89.0 | 87.1, 87.0, 88.7 | at least 60 |
| comparator | offset_na | 1.75 | -0.55 | 1.64 | -0.09, 0.21, -0.19 | 2 nA share |
| comparator | parked_offset_na (worse sign) | 1.28 | -2.11 | 0.73 | -1.69, -0.61, -1.05 | 2 nA share |
| comparator | current_ua | 1.48 | 1.60 | 1.51 | 1.55, 1.56, 1.54 | |
| comparator_decision | undecided_band_na | 0.002 | 0.002 | 0.002 | 0.002, 0.002, 0.002 | at most 0.01 |
| comparator_decision | decision_lead_ns (cmp settled before clkd) | 3.35 | 2.86 | 3.16 | 2.65, 2.97, 2.08 | |
| radix | c_eff | 0.5211 | 0.5202 | 0.5208 | | 0.505 to 0.545 |
| radix | b_fit | 1.0005 | 0.9997 | 1.0026 | | within 0.3% of 1 |
| radix | transfer_offset_na | 1.77 | 0.19 | 5.58 | | |
| radix | range_ua | 0.694 | 0.701 | 0.692 | | at least 0.645 |
| swdrv | delay_ns (line or phase to sw) | 6.68 | 2.55 | 3.45 | 2.99, 5.93, 2.37 | at most 60 |
| swdrv | late_margin_ns | 2.49 | 1.35 | 1.80 | 1.49, 2.44, 1.26 | |
| swdrv | line_budget_ns | 11.49 | 5.81 | 10.25 | 7.04, 6.69, 8.22 | |
| clockgen | gap_ns | 14.07 | 7.38 | 12.03 | 8.80, 8.81, 9.80 | |
| clockgen | clkd_before_p1_ns | 12.39 | 6.33 | 11.10 | 7.77, 6.71, 9.25 | |
| clockgen | clkd_after_p2_ns | 1.69 | 1.07 | 0.92 | 1.05, 2.10, 0.55 | |
| bias | j_ua_per_um | 0.242 | 0.259 | 0.244 | 0.251, 0.256, 0.244 | |
| bias | cascode saturation margin (V) | 0.340 | 0.241 | 0.146 | 0.308, 0.356, 0.224 | |
| bias | memory saturation margin (V) | 0.301 | 0.436 | 0.384 | 0.367, 0.427, 0.307 | |

## Where a block misses

- **Parked read at B.** A read of S parked at 1.8 uA of pin current is offset by -2.11 nA at
  crossing B, over the comparator's 2 nA share by 0.11 nA. With the 12 um cascodes it read
  -1.92 nA there. It is listed in signoff/pending.
- **Comparator offset at A and C.** With the first comparator a read of copier A was offset by
  2.72 nA at crossing A and 2.62 nA at C. S and G now park on a load of their own near the trip
  point, and the dummy on pre is 1.8 um instead of 2.3 (design notes), and the read of A lies
  within 2 nA at every corner and crossing, with small margins at A (1.75 nA) and C (1.64 nA).
- **Radix at C.** b reads 1.0026, inside 0.3% with little room, and the transfer offset is 5.6 nA,
  which trim and replay cancel.
- **Radix at ss, 125 C and 3.0 V with wcs passives.** This pairing is not one of the three
  crossings. The radix bench there reads b of 1.0055, outside the 0.3% of the accumulator_gain row,
  and a transfer offset of 7.9 to 8.0 nA (signoff sim with two mismatch samples on the circuit of
  06bcd53, extracted blocks). It is listed in signoff/pending.

The stability bench's operating point, which did not converge at B with the 12 um cascodes, now
converges there. The switch drivers and the clock generator worked at all three crossings in the
runs of d8603bc. The smallest line budget of the FSM, 5.8 ns, is at B, where the clock
generator's gap is shortest (see Timing of the FSM lines).
