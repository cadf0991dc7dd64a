# Crossed corners

The sign-off corners tie process, supply, temperature and passives together: slow is ss at
1.08 V and 0 C with wcs resistors and capacitors, fast is ff at 1.32 V and 70 C with bcs. The
specification's ranges also allow the combinations in between. `crossings/crossings.toml`
runs each block's shortest bench once at nine of them, without mismatch, and holds the
figures to the specification's and the plan's block limits. CI does not run it.

```
make crossings          # about 6 minutes on one core, JOBS=2 halves it
```

The table is written to `build/crossings/spec/table.md`. The command exits with an error while
any row is missed.

## Corners

| name | process | vdd (V) | temp (C) | res, cap | blocks |
|---|---|---|---|---|---|
| ss_hot | ss | 1.08 | 70 | wcs | all |
| ff_low | ff | 1.08 | 70 | bcs | all |
| ff_cold | ff | 1.32 | 0 | bcs | all |
| ss_bcs | ss | 1.08 | 0 | bcs | all |
| ff_wcs | ff | 1.32 | 70 | wcs | all |
| sf_cold, sf_hot | sf | 1.08 | 0, 70 | typical | bias, por, comparator, dac |
| fs_cold, fs_hot | fs | 1.08 | 0, 70 | typical | bias, por, comparator, dac |

The sf and fs crossings apply to the blocks whose threshold is set by both device types: the
bias start-up, the power-on reset, the comparator and the DAC drivers.

## Results

Schematic, from `make crossings` on 2026-12-20 (commit 183ae8a: R2 and Rdac2 2.5 times their
first length, the comparator with its preamplifier, sleep input and 20 fF output wire loads).

| figure | limit | ss_hot | ff_low | ff_cold | ss_bcs | ff_wcs | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| bias.start_us | ≤ 10 | 0.48 | 0.44 | 0.41 | 0.41 | 0.49 | 0.44 | 0.46 | 0.43 | 0.46 |
| ota_char.ota1_a0_db | ≥ 70 | 75.1 | 73.1 | 77.8 | 76.9 | 74.3 | | | | |
| ota_char.ota1_noise_uvrms | ≤ 4.0 | 3.11 | 2.88 | 2.56 | 2.74 | 2.91 | | | | |
| loop1.pm_deg | ≥ 50 | 72.3 | 64.6 | 68.0 | 67.1 | 73.3 | | | | |
| loop1.cm_pm_deg | ≥ 50 | 72.3 | 64.8 | 67.5 | 67.0 | 73.2 | | | | |
| loop2.pm_deg | ≥ 50 | 66.0 | 60.0 | 63.3 | 61.8 | 67.6 | | | | |
| loop2.cm_pm_deg | ≥ 50 | 68.6 | 61.0 | 63.8 | 63.1 | 69.6 | | | | |
| noise.in_uvrms | ≤ 10 | 6.23 | 5.81 | 5.12 | 5.32 | 6.17 | | | | |
| por.release_us | ≤ 80 | 2.97 | 0.80 | 1.48 | 2.16 | 2.20 | 2.33 | 2.04 | 1.84 | 1.55 |
| por.trip_v | ≤ 0.93 | 0.788 | 0.569 | 0.667 | 0.902 | 0.534 | 0.773 | 0.687 | 0.767 | 0.674 |
| por.hold_us | ≥ 2 | 4.32 | 3.17 | 3.05 | 2.98 | 4.26 | 3.75 | 3.86 | 3.30 | 3.43 |
| por.static_na | ≤ 10 | 0.07 | 2.24 | 0.81 | 0.02 | 3.26 | 0.05 | 0.26 | 0.14 | 0.91 |
| comparator.t1mv_ns | ≤ 10 | 4.07 | 3.08 | 2.07 | 3.82 | 2.42 | 3.22 | 3.52 | 3.13 | 3.45 |
| comparator.spread_ns | ≤ 5 | 1.09 | 0.88 | 0.57 | 0.97 | 0.70 | 0.81 | 0.94 | 0.82 | 0.96 |
| kick.kick_mv | ≤ 1 | 0.11 | **1.97** | **2.79** | 0.16 | **2.08** | 0.75 | **1.40** | 0.14 | 0.36 |
| kick.x2_low_mv | | 175 | 109 | 104 | 113 | 166 | 146 | 146 | 147 | 148 |
| dac.ron_p_ohm | ≤ 1000 | 463 | 193 | 215 | 618 | 193 | 265 | 232 | 441 | 355 |
| dac.ron_n_ohm | ≤ 1000 | 617 | 548 | 381 | 557 | 437 | 535 | 593 | 500 | 558 |
| dac.edge_match_ns | ≤ 2 | 1.19 | 0.52 | 0.57 | 1.87 | 0.49 | 0.74 | 0.67 | 1.13 | 0.76 |

The loop margins are the worse of bank words 0 and 31 with the amplifiers biased by the bias
cell. The lowest margins are at ff_low, where the fast devices and the 1.3 uA bias raise the
crossover while the low supply leaves the least headroom.

The power-on reset trips highest at ss_bcs, 0.90 V. Its six mismatch samples at slow spread
the trip by 16 mV (sigma 5.7 mV, `signoff sim signoff/rebtune.toml por --samples 6`), so the
worst sample at ss_bcs stays below 0.93 V. The trip is lowest at ff_wcs, 0.53 V, where the
logic's own thresholds are lowest too.

The kick is measured with int2 as the comparator's source (`kick` bench), over x2 = ±0.3 V.
The first-cut comparator, with its pair straight on x2, kicked 26 mV at tt on int2 and 1.009 mV
at sf_cold on its own bench. With the preamplifier the kick is under 1 mV at five of the nine
crossings and reaches 2.79 mV at ff_cold, where the fast devices tip the preamplifier hardest.
That row is open in `signoff/pending`. In this bench x2 stays at least 104 mV above ground; in
the loop at full scale it stays 164 mV above (`doc/range.md`).

The DAC outputs' edges spread most at ss_bcs, 1.87 ns, because Rdac2's own capacitance slows
the DAC2 edges of the weakest drivers.
