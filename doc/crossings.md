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
this page. The last column holds the same bench at tt, slow and fast, run the same way. The
whole-circuit benches (angle, residual, supply) were not run at the crossings.

## Results

| block | figure | A | B | C | tt, slow, fast | budget |
|---|---|---|---|---|---|---|
| stability | phase_margin_deg | 88.5 | no value | 89.0 | 87.2, 87.1, 88.7 | at least 60 |
| comparator | offset_na | 2.72 | 0.20 | 2.62 | 0.92, 0.72, 0.99 | 2 nA share |
| comparator | parked_offset_na | 4.67 | 2.23 | 4.74 | 1.95, 2.47, 3.42 | 2 nA share |
| comparator | margin_ns (decision before p2 ends) | 604 | 1,803 | 877 | 1,884, 1,683, 1,922 | |
| comparator | current_ua | 1.51 | 1.56 | 1.83 | 1.52, 1.55, 2.14 | |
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

- **Comparator offset at A and C.** A read of copier A is offset by 2.72 nA at crossing A and
  2.62 nA at C, over the comparator's 2 nA share, while the locked corners stay within 1 nA. Both hot
  crossings at 3.0 V also decide later (604 and 877 ns before p2 ends, against at least 1,683 ns at
  the locked corners). Listed under corner-crossings in signoff/pending.
- **Read of a parked S.** A read of S parked at a pin current of 1.8 uA is offset by 1.95 to 3.42 nA
  at the locked corners and up to 4.74 nA at the crossings, over the 2 nA share. S's I/O node sits
  160 to 390 mV from the trip point while parked, and the read moves its wiring and junction
  capacitance there. The project row comparator_parked_read is listed in signoff/pending.
- **Stability bench at B.** The operating point does not converge (gmin and source stepping fail),
  ngspice falls back to a transient operating point that leaves the copier gates at 2.1 V with their
  switches off, and the loop gain never reaches 0 dB, so no margin is measured. This is a failure of
  the bench's operating point, not a measured instability, and it is listed.
- **Radix at C.** b reads 1.0026, inside 0.3% with little room, and the transfer offset is 5.6 nA,
  which trim and replay cancel.

The switch drivers and the clock generator work at all three crossings. The smallest line budget of
the FSM, 5.8 ns, is at B, where the clock generator's gap is shortest (see Timing of the FSM lines).
