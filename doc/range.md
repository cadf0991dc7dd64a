# Full range and overload

These records run the whole circuit, with the extracted int1, beyond what CI runs. `make range`
runs them at the slow and fast corners (about an hour on six cores) and leaves its table in
`build/range/spec/table.md`. The rows are in `range/range.toml`.

The full-scale cases drive the electrode model of the convert bench with the full-scale signal
and 8 mV of half-cell mismatch adding to it, so that the sources stand 208 mV apart. After the
52 kOhm of each electrode the pins see about 205.5 mV, 1.03 FS. The bitstream's sinc2 is compared
with the same window of the pin voltage, as in the convert bench. The overload drives 1.5 FS,
the DAC level, from a 1 kOhm source for 1 ms and then returns to zero.

| case | corner | error (% FS) | x2 range (mV) | x1 range (mV) |
|---|---|---|---|---|
| +1.03 FS | slow | -0.16 | 26.7 to 592.7 | 140.9 to 463.2 |
| +1.03 FS | fast | -0.67 | 51.4 to 538.1 | 138.8 to 454.7 |
| -1.03 FS | slow | +0.14 | 86.9 to 516.5 | 164.3 to 439.1 |
| -1.03 FS | fast | -0.50 | 50.5 to 539.1 | 135.8 to 457.0 |

| case | corner | clocks to within 1% FS | x2 range during the record (mV) |
|---|---|---|---|
| 1.5 FS for 1 ms, then 0 | slow | 0 | 22.5 to 622.8 |
| 1.5 FS for 1 ms, then 0 | fast | 0 | 43.2 to 552.3 |

The conversion holds the DC rows' ±1.5% FS at full scale. x2 does not stay clear of the rails:
one side comes within 27 mV of ground at slow and 51 mV at fast, against the 150 mV that keeps
ota2's output devices in saturation. This case is listed in `signoff/pending`
(range_x2_headroom). Because the comparator reads only the sign of x2, the second integrator's
gain can be lowered with R2 and Rdac2 lengthened together. On copies of the range decks, a
factor of 2 gave 187 mV of headroom at slow, +1.03 FS, and 159 mV at fast, -1.03 FS, with the
conversion at -0.14 and -0.48% FS. The change is not adopted yet, because int2's nominal time
constant and the tune bench's fit move with it.

The recovery figure is the first clock after the overload from which every sinc2 window that
starts there reads within 1% FS of zero. Both corners read 0: the first window after the
overload already does. A window of this shape weights its first bits lightly, so it cannot see
up to 13 wrong bits at its start; the loop is thus back within about 13 clocks. The bitstream
itself shows it: after the overload ends it holds ones for 7 more clocks at slow and 5 at fast,
and the 40 bits from the tenth clock on average exactly zero at both corners.

The runs: `make range` on 2026-12-20 (range_neg and overload at both corners, range_pos at
fast), and `signoff sim range/range.toml range_pos --corner slow` after the wake's time grid was
added to `benches/released.spice`, whose first run of that case had stopped at 80.1 us.
