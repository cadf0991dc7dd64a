# Full range and overload

These records run the whole circuit, with the extracted int1, beyond what CI runs. `make range`
runs them at the slow and fast corners (about 25 minutes on six cores) and leaves its table in
`build/range/spec/table.md`. The rows are in `range/range.toml`.

The full-scale cases drive the electrode model of the convert bench with the full-scale signal
and 8 mV of half-cell mismatch adding to it, so that the sources stand 208 mV apart. After the
52 kOhm of each electrode the pins see about 205.5 mV, 1.03 FS. The bitstream's sinc2 is compared
with the same window of the pin voltage, as in the convert bench. The overload drives 1.5 FS,
the DAC level, from a 1 kOhm source for 1 ms and then returns to zero.

| case | corner | error (% FS) | x2 range (mV) | x1 range (mV) |
|---|---|---|---|---|
| +1.03 FS | slow | -0.14 | 190.9 to 411.9 | 149.6 to 453.5 |
| +1.03 FS | fast | -0.64 | 164.1 to 423.4 | 136.5 to 456.5 |
| -1.03 FS | slow | +0.12 | 195.5 to 407.6 | 153.3 to 449.7 |
| -1.03 FS | fast | -0.50 | 183.9 to 403.6 | 144.7 to 447.2 |

| case | corner | clocks to within 1% FS | x2 range during the record (mV) |
|---|---|---|---|
| 1.5 FS for 1 ms, then 0 | slow | 0 | 22.7 to 597.8 |
| 1.5 FS for 1 ms, then 0 | fast | 0 | 44.8 to 544.9 |

The conversion holds the DC rows' ±1.5% FS at full scale, and x2 stays at least 164 mV above
ground, clear of the 150 mV that keeps ota2's output devices in saturation. Because the
comparator reads only the sign of x2, the second integrator's gain is set for this headroom:
R2 and Rdac2 are 2.5 times their first length, so int2's time constant is 2.5T. With R2 at
1 MOhm x2 came within 27 mV of ground at slow and 51 mV at fast, and with 2 MOhm within 134 mV
at fast, +1.03 FS (`doc/failures.rst`).

The recovery figure is the first clock after the overload from which every sinc2 window that
starts there reads within 1% FS of zero. Both corners read 0: the first window after the
overload already does. A window of this shape weights its first bits lightly, so it cannot see
up to 13 wrong bits at its start; the loop is thus back within about 13 clocks. The bitstream
itself shows it: after the overload ends it holds ones for 9 more clocks at slow and 7 at fast,
and the 40 bits from the tenth clock average -0.10 at slow and -0.05 at fast, within two bits of
zero. During the overload itself x2 reaches 23 mV of ground at slow, because 1.5 FS drives the
loop past its stable range.

The runs: `make range` on 2026-12-20, commit 183ae8a, schematic blocks with the extracted int1.
