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

Every figure below is from the schematic, without mismatch, on the circuit of the commit that adds
this page, except the comparator's, which are from the circuit of d0c06c5 (full-swing third stage,
park load of S and G, 1.8 um dummy on pre). The last column holds the same bench at tt, slow and fast, run the same way. The
whole-circuit benches (angle, residual, supply) were not run at the crossings.

## Results

| block | figure | A | B | C | tt, slow, fast | budget |
|---|---|---|---|---|---|---|
| stability | phase_margin_deg | 88.5 | no value | 89.0 | 87.2, 87.1, 88.7 | at least 60 |
| comparator | offset_na | 1.67 | -0.60 | 1.37 | -0.20, 0.18, -0.56 | 2 nA share |
| comparator | parked_offset_na | 1.35 | -1.92 | 0.65 | -1.49, -0.58, -0.98 | 2 nA share |
| comparator | margin_ns (decision before p2 ends) | 1,294 | 1,636 | 1,883 | 1,813, 1,891, 1,583 | |
| comparator | current_ua | 1.71 | 2.08 | 1.80 | 1.98, 1.95, 2.04 | |
| radix | c_eff | 0.5211 | 0.5202 | 0.5208 | | 0.505 to 0.545 |
| radix | b_fit | 1.0005 | 0.9997 | 1.0026 | | within 0.3% of 1 |
| radix | transfer_offset_na | 1.75 | 0.21 | 5.57 | | |
| radix | range_ua | 0.693 | 0.701 | 0.692 | | at least 0.645 |
| swdrv | delay_ns (line or phase to sw) | 6.68 | 2.55 | 3.45 | 2.99, 5.93, 2.37 | at most 60 |
| swdrv | late_margin_ns | 2.49 | 1.35 | 1.80 | 1.49, 2.44, 1.26 | |
| swdrv | line_budget_ns | 11.49 | 5.81 | 10.25 | 7.04, 6.69, 8.22 | |
| clockgen | gap_ns | 14.07 | 7.38 | 12.03 | 8.80, 8.81, 9.80 | |
| clockgen | clkd_before_p1_ns | 12.39 | 6.33 | 11.10 | 7.77, 6.71, 9.25 | |
| clockgen | clkd_after_p2_ns | 1.69 | 1.07 | 0.92 | 1.05, 2.10, 0.55 | |
| bias | j_ua_per_um | 0.242 | 0.259 | 0.244 | | |
| bias | cascode saturation margin (V) | 0.340 | 0.241 | 0.147 | | |
| bias | memory saturation margin (V) | 0.301 | 0.436 | 0.384 | | |

The stability figures at tt, slow and fast are from the sign-off run of the same commit.

## Where a block misses

- **Comparator offset at A and C.** With the first comparator a read of copier A was offset by
  2.72 nA at crossing A and 2.62 nA at C, and a read of S parked at 1.8 uA of pin current by up to
  4.74 nA, over the comparator's 2 nA share. S and G now park on a load of their own near the trip
  point, and the dummy on pre is 1.8 um instead of 2.3 (design notes), and both reads lie within
  2 nA at every corner and crossing. The margins are small at A (1.67 nA) and B (-1.92 nA).
- **Stability bench at B.** The operating point does not converge (gmin and source stepping fail),
  ngspice falls back to a transient operating point that leaves the copier gates at 2.1 V with their
  switches off, and the loop gain never reaches 0 dB, so no margin is measured. This is a failure of
  the bench's operating point, not a measured instability, and it is listed.
- **Radix at C.** b reads 1.0026, inside 0.3% with little room, and the transfer offset is 5.6 nA,
  which trim and replay cancel.

The switch drivers and the clock generator work at all three crossings. The smallest line budget of
the FSM, 5.8 ns, is at B, where the clock generator's gap is shortest (see Timing of the FSM lines).
