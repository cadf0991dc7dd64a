# Rebtune

Rebtune is a direct-digitizing ECG front end for a duty-cycled wearable patch, at transistor
level on the open IHP SG13G2 kit. A second-order continuous-time delta-sigma modulator turns a
400 mVpp differential electrode signal into a 1-bit stream at 256 kHz, an oversampling ratio of
512 over a 250 Hz band. At a cold wake an RC tuner balances the first integrator's reference
current against a switched-capacitor current and a 5-bit search sets every integrating
capacitor bank. Warm wakes reuse the stored word, so the patch can sleep between bursts. The
first integrator is drawn and extracted; the whole-circuit benches simulate its extraction.
With chop_en high, the first amplifier is chopped at 8 kHz, which takes its offset and flicker
noise out of the band.

```
 inp ─[Rp]─┬─[R1]─[S_in]─┐         ┌─[R2]─┐                  clk
 inn ─[Rp]─┼─[R1]─[S_in]─┤  int1   │      │  int2            │
        Cd (input_rc)    ├─ ota1 ──┤ x1   ├─ ota2 ──┬─ x2 ─> comparator (preamplifier, StrongARM, SR) ─> q
                         │ C1(w)   │      │ C2(w)   │               │
           Rdac1 ────────┘ Csc(w)  │ Rdac2┘         │               ├─> dac (drivers on VREF) ─> Rdac1, Rdac2
                                                                    └─> tuner logic: bs, search, sequencer
 bias (beta multiplier, Rb in rppd) ─> ota1, ota2      vcm = VREF/2      por ─> tuner logic
 chop_en ─> tuner logic ─> chop at fs/32 ─> straight, crossed ─> ota1's choppers (gates, pair, loads)
```

The datasheet, `doc/datasheet.md`, gives the pins, the operation and every row over corners
and mismatch.

## Results

The figures come from `signoff run signoff/rebtune.toml` and `signoff run signoff/int1.toml`,
the runs that `make test` makes; each figure repeats exactly from run to run. The whole-circuit
rows and the noise row simulate the extracted int1 with every other block as a schematic
(*extracted int1*), the block rows are schematic, and the int1 rows are on its own extraction.
A *printed* row has no limit and gates nothing; its figure is for the patch designer.
`python3 -m rebtune.results` writes this table from the two run folders, with each row's
state read from the run's report, and every row per corner in `doc/results.md`. Open rows and
their reasons are in `signoff/pending`.

<!-- results begin -->
From the CI run of 2026-12-24 (.ci/run, commit 3a8190f), written by `python3 -m rebtune.results`.

| row | limit | tt | slow | fast | netlist | state |
|---|---|---|---|---|---|---|
| function_typical: +0.9 FS, sinc2 of bs against the pin voltage | ±1.5% FS | -0.0399 |  |  | extracted int1 | met |
| function: the same at every corner | ±1.5% FS | -0.0399 | -0.095 | -0.0565 | extracted int1 | met |
| function_chop: the same with chop_en high | ±1.5% FS | -0.0582 | -0.113 | -0.0382 | extracted int1 | met |
| dc_neg / dc_zero / dc_pos, -0.7 / 0 / +0.7 FS from 1 kΩ | ±1.5% FS | 0.109 / 0 / -0.109 | 0.145 / 0 / -0.127 | 0.127 / 0 / -0.0903 | extracted int1 | met |
| the same, six mismatch samples at tt | ±1.5% FS | -0.0195 to 0.328 / -0.0549 to 0.165 / -0.145 to 0.0745 |  |  | extracted int1 | met |
| tau: tuned RC against nominal | ±6% | -0.357 | -0.875 | -1.23 | extracted int1 | met |
| tau_mismatch: six samples at tt | ±6% | -2.31 to 0.324 |  |  | extracted int1 | met |
| tune_drift: word found at one end of 0 to 70 C, used at the other | ±6% |  | -3.18 | -2.48 | extracted int1 | met |
| cold_wake / warm_wake | ≤ 200 / ≤ 30 µs | 138 / 16.4 | 138 / 16.4 | 138 / 16.4 | extracted int1 | met |
| ready_after_valid: ready margin, worst wake | ≥ 0 µs | 3.91 | 3.91 | 3.91 | extracted int1 | met |
| pd_keeps_word / force_bypass | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | extracted int1 | met |
| power at 1.2 V, 27 C | ≤ 100 µW | 33.4 |  |  | extracted int1 | met |
| noise, 0.5-250 Hz, worse of 0 and 70 C (.noise estimate) | ≤ 10 µVrms | 5.96 | 6.23 | 5.69 | extracted int1 | met |
| noise_chop: the same with ota1 chopped at 8 kHz (.noise estimate) | ≤ 4.5 µVrms | 3.88 | 4.07 | 3.7 | extracted int1 | met |
| offset_chop: int1 chopped, input shorted, six samples at tt and slow | ±20 µV | -18.2 to 10.6 | -16.6 to 10.5 |  | extracted int1 | met |
| ota1_flicker_corner, worse of 0 and 70 C | ≤ 2667 Hz | 1.44e+03 | 1.33e+03 | 1.54e+03 | extracted int1 | met |
| ota1_pm / ota1_cm_pm, worse of words 0 and 31 | ≥ 50° | 64.9 / 81 | 67.8 / 85.8 | 60.7 / 74.3 | schematic | met |
| ota1_pm_extracted: the same on int1's extracted wiring, both chop phases | ≥ 50° | 59.2 | 61.8 | 55 | extracted int1 | met |
| ota2_pm / ota2_cm_pm, the same | ≥ 50° | 65.3 / 67 | 69.1 / 70.9 | 60.1 / 61.4 | schematic | met |
| bias_start | ≤ 10 µs | 0.446 | 0.457 | 0.449 | schematic | met |
| por_release / por_trip | ≤ 8 µs / ≤ 0.93 V | 2.11 / 0.741 | 3.27 / 0.871 | 1.3 / 0.57 | schematic | met |
| the same, six mismatch samples at tt and slow | ≤ 8 µs / ≤ 0.93 V | 1.99 to 2.2 / 0.732 to 0.749 | 3.11 to 3.39 / 0.863 to 0.878 |  | schematic | met |
| ota1_gain / ota1_noise / ota1_offset (sigma of six) | ≥ 70 dB / ≤ 4 µVrms / ≤ 0.4 mV | 78 / 2.8 / 0.166 | 78.8 / 2.77 | 72.3 / 2.88 | schematic | met |
| comparator decision at 1 mV / spread | ≤ 10 / ≤ 5 ns | 2.75 / 0.732 | 3.81 / 0.966 | 2.43 / 0.705 | schematic | met |
| comparator kick at x2, on int2 | ≤ 1 mV | 1.57 | 0.116 | 2.68 | schematic | open |
| comparator offset (sigma of twelve samples at tt) | ≤ 1.5 mV | 0.936 |  |  | schematic | met |
| dac Ron P / N, edge match | ≤ 1 kΩ / ≤ 1 kΩ / ≤ 2 ns | 312 / 450 / 0.788 | 618 / 557 / 1.87 | 193 / 437 / 0.493 | schematic | met |
| sndr / sndr_stretch: -6 dBFS, 40 Hz, 0.5-250 Hz | ≥ 72 / ≥ 78 dB | 83.1 / 83.1 | 83.2 / 83.2 | 82.9 / 82.9 | model | met / stretch met |
| model_dc: model against the whole circuit at +0.35 FS | ≤ 0.5% FS | 0.0206 | 0.00065 | 0.00403 | model against extracted int1 | met |
| logic_bench / logic_reset | 0 / 0 | 0 / 0 |  |  | RTL in Icarus | met |
| logic_slack / logic_route | ≥ 0 ns / 0 | 0.119 / 0 |  |  | routed logic, the flow's extraction | met |
| pd_current: analog blocks in power-down, fast (stretch) | ≤ 100 nA |  |  | 163 | extracted int1 | stretch missed |
| logic_pd: the tuner logic's own leakage in power-down (printed) |  | 33.5 | 2.51 | 1.06e+03 | synthesised logic on the kit's cells | printed |
| zin_p / zin_n: each pin at 10 Hz, the other held (printed) |  | 1.48 / 1.48 | 1.63 / 1.63 | 1.34 / 1.34 | extracted int1 | printed |
| lead_current: DC at +1.0 FS, the larger lead (printed) |  | 96.1 | 88.1 | 106 | extracted int1 | printed |
| cm_imbalance_50hz: common mode to input, 51 kΩ ∥ 47 nF in one lead (printed) |  | -37.4 | -38.2 | -36.5 | extracted int1 | printed |
| cm_balanced_50hz: the same with balanced leads, six samples at tt (printed) |  | -78.9 to -62.3 |  |  | extracted int1 | printed |
| vdd_rejection / vref_rejection at 50 Hz, referred to the input (printed) |  | 105 / 108 | 105 / 108 | 106 / 109 | extracted int1 | printed |
| int1 alone: noise, worse of 0 and 70 C | ≤ 10 µVrms | 5.98 | 6.23 | 5.73 | extracted | met |
| int1 alone: step overshoot after a DAC edge (stretch) | ≤ 25% | 18.1 | 16.4 | 22.7 | extracted | stretch met |
<!-- results end -->

The rows are referred to the pins. Each input is Rin, about 1 MΩ, into a virtual ground, so
against the settled electrode source the conversion reads low by the electrode's share of the
divider, Rin / (Rin + Zs): with the benches' electrode of 52 kΩ a lead, -4.9% of reading
(`electrode_gain`), which `make settled` shows on the whole circuit (`doc/electrode.md`).
Rebtune's input resistance is below the 2.5 MΩ at 10 Hz of AAMI EC11, Diagnostic
electrocardiographic devices, section 3.2, and its lead current at full scale passes that
standard's 0.1 µA at fast; a patch that must meet them buffers each electrode. The datasheet
gives the gain against source impedance, the supply and reference rejection, what VREF must
be, and the sleep current with the logic at each corner. pd_current at tt and slow is printed
by the wake bench, and the row judges fast alone. The full-range and overload records are in
`doc/range.md`.

![Sinc2 of the bitstream against the pin voltage](doc/convert.png)

The plot is the end of the typical conversion (`make convert`, schematic of the first cut),
drawn by `python3 -m rebtune.plot`: each point is a 256-clock sinc2 window, and the pin voltage
still falls as the electrodes recharge.

![int1 as drawn](doc/int1_layout.png)

int1 as drawn by `layout/int1.py` (`make doc/int1_layout.png`): ota1 with its common-centroid
input pair and its input chopper, the interdigitated R1 and Rdac1 array, the two C1 arrays and
the two Csc half banks, each ringed by dummy units, and the switch rows. It measures 723 x 683
um (494,000 um2 with its empty corners) and carries 11.0 pF of extracted wiring capacitance.

## Quick start

You need the tools listed under [Tools](#tools) on your PATH. Two commands do all the set-up
on a fresh machine (they install the Python packages, build the logic, draw and extract int1):

```
make convert    # the typical conversion: figures, and the plot build/convert.png
make test       # every test and the whole sign-off of each configuration
```

`make test` runs the measurement tests, the logic testbench, the wide-line metal space check
on int1 (`make wide-space`) and `signoff run` on each configuration in `signoff/`, then prints
the open items. CI runs `.ci/run`, which calls
`make test` and prints the wall time: 5,168 s on an eight-core machine in the run above and
4,478 s in the next run of the same circuit (`doc/failures.rst` gives its cost), ending
SIGNOFF PASS for int1 and SIGNOFF OPEN for rebtune. `make crossings` runs the block benches once at nine crossed corners
(`doc/crossings.md`), `make range` runs the full-scale and overload records (`doc/range.md`),
`make settled` runs the conversion against the settled electrode source (`doc/electrode.md`),
`make mim-edge` extracts a bare MIM unit of each bank (`doc/tuning.md`), `make chop-plot`
plots x1 and the virtual grounds of the chopped conversion (`doc/chop_waveforms.png`), and
`make layout` draws int1 into `build/layout/int1.gds`.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: `signoff run` on a configuration runs every bench at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything still failing is listed in `signoff/pending`. While designing, give `signoff sim` `--samples 0`, because it otherwise starts every mismatch sample at once. |
| ngspice 45 | every circuit simulation, with the kit's PSP and r3_cmc models through OSDI |
| Icarus Verilog 13 | the tuner logic, co-simulated in ngspice through d_cosim, and its testbench. The `.vvp` file must come from the Icarus release that ngspice's libvvp was built from. |
| KLayout 0.30 with the kit's PCells | the int1 layout script, and its Python module for the wide-line metal space check (`layout/wide_space.py`) |
| Yosys and OpenROAD-flow-scripts (OpenROAD 26Q2), platform ihp-sg13g2 | synthesis, place and route of the tuner logic on sg13g2_stdcell (`flow/`) |
| Magic and Netgen | extraction and LVS, run by signoff |
| Python 3 with numpy, matplotlib, pytest | measurements on the waveforms, plots and tests (`requirements.txt`) |
| the IHP SG13G2 kit under `$PDK_ROOT` | sg13_lv MOS, rppd, cap_cmim and the sg13g2_stdcell cells at transistor level |

## Pins

| pin | direction | function |
|---|---|---|
| inp, inn | in | electrode pair, common mode 0.3 V, 400 mVpp differential full scale |
| clk | in | 256 kHz sample clock |
| pd | in | power-down, asynchronous; a wake starts when pd falls |
| force_en, fw0 to fw4 | in | force the banks to fw at the next wake, skipping the search |
| vref | in | 0.6 V reference |
| vdd, vss | supply | 1.08 to 1.32 V |
| bs | out | bitstream, registered on the falling edge of clk |
| ready | out | the loop runs on its final word |
| w0 to w4 | out | the word on the banks |

## Operation

The supply must rise from 0 V to 1.08 V within 1 ms. On a slower ramp at fast process and 70 C
the power-on reset can fail to assert, and the stored word and its flag then keep their
power-up state. A 10 ms ramp at ff, 1.08 V and 70 C fails this way (the por cell alone,
schematic, run by hand; the `por` bench ramps in 5 us and 1 ms).

A wake starts on a falling edge of pd, after the power-on reset has released and pd has been
high. Hold pd high after power-up until VDD has reached 1.08 V and for 8 us after that. After a
5 us ramp the power-on reset releases within 3.4 us of that point at every corner and mismatch
sample; a faster ramp releases later. On a 1 ms ramp it trips at 0.93 V or below at every
crossing (`por` bench, schematic). A falling pd while the power-on reset is still active is
ignored.

| wake | when | ready after pd falls |
|---|---|---|
| cold | no stored word, force_en low | search of 5 bits of 6 clocks, at most 36 clocks |
| warm | stored word, force_en low | at most 5 clocks |
| forced | force_en high as pd falls | at most 5 clocks, banks on fw, no search, stored word untouched |

pd high stops everything at once, with or without a clock, and never touches the stored word
or its flag. A pd during a search aborts it and the next wake searches again. The power-on
reset clears the word on a supply ramp within 1 ms.

After a wake the input switches close and each electrode's capacitance recharges through the
electrode and the 1 MΩ input resistance. With the electrode model of the benches (1 kΩ in
series with 51 kΩ and 47 nF) this takes a time constant of 2.3 ms. The conversion is exact
against the voltage at the pins. Against the settled electrode source it reads low by
Zs / (Rin + Zs) of reading, -4.9% for the benches' 52 kΩ, besides the remaining recharge
(`doc/electrode.md`).

### Tuning

In tune mode the input switch S_in opens, DAC1 sends (VREF/2) T / Rdac1 into each virtual
ground and the switched-capacitor bank `cscbank` takes Csc(w) VREF back once a clock. The
balance Csc(w) = T / (2 Rdac1) with Csc(w) = C1(w)/10 sets Rdac1 C1(w) = 5 T, so
Rin C1(w) = 2.5 T. Each bit takes six clocks: a reset clock, a window of exactly four clocks
with the switched-capacitor packets at the falling edges, and a freeze clock in which the second
integrator integrates the held x1. The comparator strobes at the next rising edge and the bit is
kept when the reference wins. Counted with the drawn wiring of its near plates, Csc's fixed part
is half a unit short, so the search rounds to the nearest word.

## Blocks

Each block is one subcircuit in `cells/`, hand-written SPICE. Devices are sized from the gm/ID
tables in `sizing/tables`, which `sizing/gmid.py` generates in ngspice; the reason for each size
is the label beside the device. The figures are schematic unless marked, and those of a bench
in the run column come from the CI run of 2026-12-24 (`.ci/run`, commit 3a8190f).

| cell | what it is | measured at tt (slow / fast where run) | run |
|---|---|---|---|
| `input_rc` | Rp = 0.2 MΩ a side (rppd), Cd = 10 pF differential | input pole near 40 kHz | by design |
| `int1` | ota1, R1 = 0.8 MΩ, S_in, Rdac1 = 2 MΩ, two `c1bank`, `cscbank`, reset switches; drawn | 723 x 683 um, DRC clean in the kit's deck and in `make wide-space`, LVS match, 10.9 pF of wiring; noise 6.23 µVrms worst, step overshoot 18.1% (16.4 / 22.7), extracted | `signoff/int1.toml` |
| `ota1` | two-stage Miller, PMOS pair 250/4 (1000 µm² each), cascoded NMOS loads, continuous CMFB, 14 µA; three choppers (gates, pair's drains, loads) on straight and crossed | A0 78.0 dB (78.8 / 72.3), PM 64.9° (67.8 / 60.7) and CM PM 81.0° (85.8 / 74.3) over bank words 0 and 31 on the bias cell, 59.2° (61.8 / 55.0) with the extraction's wiring in both chop phases, block noise 2.8 µVrms, offset sigma 0.17 mV, flicker corner 1.44 kHz (1.33 / 1.54) | `loop1`, `loop1_extracted`, `ota_char`, `noise_chop` |
| `c1bank` | C1(w) = 9.77 pF (0.7 + 0.6 w/31), 189 fF units, unused units shorted | 6.81 / 9.64 / 12.67 pF at w = 0 / 15 / 31 | bank transient |
| `cscbank` | two half banks of C1(w)/10; fixed part of 34 units and a 3.36 fF trim unit, which with the near plates' 25 fF of drawn wiring make 35.5 units; near plates parked on the far plates while the loop converts | Csc/C1 on the extraction 0.0980 / 0.0987 / 0.0987 at w = 0 / 16 / 31 | `layout/balance.py` |
| `int2` | ota2, R2 = 2.5 MΩ, Rdac2 = 8.33 MΩ (crossed), two `c2bank`, reset switches | R2 C2 follows the word of the search | `tune` |
| `ota2` | the same topology at 6 µA, PMOS pair 50/4 | PM 65.3° (69.1 / 60.1), CM PM 67.0° (70.9 / 61.4) over words 0 and 31 | `loop2` |
| `c2bank` | C2(w) = 3.91 pF (0.7 + 0.6 w/31), 75.7 fF units | | |
| `comparator` | resistor-loaded preamplifier (gain about 8, 4 µA, off in sleep), PMOS-input StrongARM, NAND SR latch | decision 2.75 ns at 1 mV (3.81 / 2.43), spread 0.73 ns, offset sigma 0.94 mV; kick at x2 on int2 1.57 mV (0.12 / 2.68) | `comparator`, `kick` |
| `dac` | static CMOS gating from VDD, output inverters on VREF | Ron 312 / 450 Ω (P / N), 618 / 557 Ω at slow; outputs' edges within 0.79 ns (1.87 / 0.49) | `dac` |
| `bias` | constant-gm beta multiplier, Rb 153 kΩ rppd, start-up, power-down | 1.00 µA a sink (0.80 / 1.33), start 0.45 µs (0.46 / 0.45) | `bias` |
| `vcm` | 2 x 1.5 MΩ rppd from VREF, 2 pF, PMOS switch | 0.2998 V, 0.20 µA from VREF | helper bench, not in signoff |
| `por` | sensor on a 2 MΩ rppd current, latch, 2 MΩ x 2 pF timer emptied when the supply collapses | release 2.1 µs after a 5 µs ramp (3.3 / 1.3), trip 0.74 V on a 1 ms ramp (0.87 / 0.57), hold 3.5 µs (4.2 / 3.2), 0.19 nA (0.02 / 3.3) | `por` |
| `rebtune` | the top: every block, the logic through d_cosim and kit cells | see Results | `convert`, `wake`, DC benches |

A few ports differ from the block table of the plan. `int1` has no frz port, because DAC1
alone makes the freeze. `c1bank` and `c2bank` have no vcm port: an unused unit is shorted rather
than tied to VCM, whose 0.75 MΩ divider the integrator outputs would otherwise pull. `dac` has a
vdd port for its gating logic. In tune mode both DAC2 resistors are parked at VSS rather than
alternated, since the second integrator is held in reset except during the freeze clock. frz
is high in the reset clock as well as the freeze clock, so that the reference window into the
first integrator starts and stops on a DAC edge. `ota1` and `int1` have straight and crossed
ports for the choppers, `cscbank` has a tune port for its park switches, and the top has
chop_en.

The tuner logic is `rtl/tuner.sv`; `rtl/README.md` gives its timing and ports. In ngspice it
runs through d_cosim with Icarus, and each of its outputs reaches the analog blocks through a
kit standard cell at transistor level.

## Layout

`layout/int1.py` draws int1 from the kit's PCells and places its wires by hand; `make layout`
writes `build/layout/int1.gds`, which is never committed. signoff extracts it with Magic
(capacitance only) and matches it with Netgen. `make extract` folds the extraction's parallel
fingers into one device each (`layout/merge.py`, 269 fingers into 102 devices), which the
whole-circuit benches simulate in place of the schematic int1, so that the fingers do not
triple the transistor count of a clock.

The choppers' switches are one small cell with its own substrate tie. The input chopper's four
sit in the middle of the input pair's two common-centroid rows, straight in one row and crossed
in the other, and the pair's and the loads' choppers sit at the end of the load row, each
group mirrored about its middle. The drive lines run outermost in their channels with
grounded rails between them and every signal rail, so each couples less than 0.16 fF to
the virtual grounds or the pair's gates.

The Csc near plates are routed in their own shielded channel, because a first routing beside
the far plates and ph1 put 12 to 23% of Csc across them and the search ended on word 7. The
remaining 25 fF of drawn wiring is trimmed from the fixed part of `cscbank`, so the schematic
alone now tunes one to two words high (word 18 at tt); it is not meant to run without the
layout.

## Benches

Every bench is a plain ngspice deck in `benches/` that prints `name = number`; signoff supplies
the models, corner and cells. Whole-circuit decks include `benches/harness.spice` (the top cell,
the logic and the integration settings), `supplies.spice` and `clock.spice`; their waveforms
are reduced to figures by `python3 -m rebtune.post`, whose measurements are tested in
`tests/`.

| bench | what it runs | figures |
|---|---|---|
| convert | whole circuit: supply ramp, cold wake, +0.9 FS through the electrode model, sinc2 of bs against the same window of the pin voltage | err_pct, power_uw, cpu_s_per_clock |
| dc_neg, dc_zero, dc_pos | whole circuit, 1 kΩ in each lead, -0.7, 0 and +0.7 FS, in full | err_pct |
| tune | whole circuit: cold wake, clock stopped at the release, input ramp; both integrators' RC fitted with every resistor's current into the virtual ground | x1 and x2 at every strobe, tau1_err_pct, tau2_err_pct, tau_err_pct |
| drift | command bench: the search at 0 C and at 70 C, then each word forced at the other temperature | drift_err_pct, the worse direction |
| logic | command bench, no corners: `python3 -m rebtune.logic` runs `tests/logic/tuner_tb.sv` on `rtl/tuner.sv` in Icarus and reads its summary | failures, x_outputs (outputs ever x or z from the first por on) |
| flow | command bench, no corners: `flow/tuner.sh` (`make flow`) places and routes `rtl/tuner.sv` in the kit's stock OpenROAD flow at 256 kHz with a 5% derate, on the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, in `build/flow` | slack_ns (worst setup or hold at slow and fast), violations (routing DRC, antenna, unrouted nets) |
| wake | whole circuit: 5 us supply ramp, forced wake, aborted search, cold wake, power-down with the clock stopped, warm wake, 0.3 T pd pulse, brown-out and 1 ms ramp with pd low, a release that must search | cold_us, warm_us, ready_margin_us, word_lost, force_err, pd_na, por_search |
| noise | .noise of int1 with input_rc at the typical word, operating point held by inductors | in_uvrms, ota1_uvrms |
| loop1, loop2 | each OTA in its integrator on the bias cell and the real banks at words 0 and 31, loop broken by double injection | pm_deg, cm_pm_deg (the worse word) |
| bias | start-up after a supply ramp and after a pd release | start_us |
| comparator | decision time at 1 mV and 100 mV at 256 kHz | t1mv_ns, spread_ns |
| comparator_offset | offset and hysteresis on a slow ramp up and down, with mismatch | offset_mv, hysteresis_mv |
| kick | the comparator driven by int2 at a word, with ota2, the bias and vcm cells | kick_mv, the kick at x2 over its range |
| por | release after a fast and a slow ramp and a brown-out, trip point, static current | release_us, trip_v, hold_us, static_na |
| ota_char | ota1 alone on the bias cell: gain, swing, current, offset and noise | ota1_a0_db, ota1_noise_uvrms, ota1_offset_mv |
| dac | on-resistance of each output in both bit states, spread of the four outputs' edges | ron_p_ohm, ron_n_ohm, edge_match_ns |
| noise_int1, step | the extracted int1 alone: .noise, and the output slope after a DAC edge with int2 as its load | in_uvrms, overshoot_pct |
| range_pos, range_neg, overload (`make range`) | whole circuit at ±1.03 FS through the electrode model, and 1.5 FS for 1 ms then zero from 1 kΩ | err_pct, x1 and x2 range, recovery_clocks |
| model | command bench: its own block runs at the corner, then the behavioural model over 2^19 clocks (`doc/model.md`) | sndr_db |
| model_dc | command bench: its own block runs beside the whole circuit at +0.35 FS, then the model at that level | dc_agree_pct |
| electrode | AC: input_rc and int1 on the bias and vcm cells through the electrode model, the DAC's average following x1 in place of the loop | cm_imbalance_50hz_db and 60 Hz, cm_balanced_50hz_db and 60 Hz, zin_p_mohm, zin_n_mohm, lead_na, electrode_gain_pct |
| supply | AC: int1 and int2 on the bias, vcm and dac cells, ripple on the vdd or vref pin, the DAC in each state | rejection at x1, at x2 and referred to the input at 50 Hz, 1 kHz and 128 kHz, vref_ua |
| leakage | command bench: rtl/tuner.sv synthesised by Yosys onto sg13g2_stdcell and simulated at transistor level in power-down with two stored words | logic_pd_na |
| settled (`make settled`) | whole circuit at +0.9 FS through the electrode model for twelve sinc2 windows | each window against the pins and the electrode source |

The noise of the clocked circuit is an estimate from .noise: ngspice has no periodic noise
analysis, and its devices are silent in a transient.

Every whole-circuit deck runs Gear integration with reltol 1e-3, `chgtol=1e-13` and
`xtrtol=7`, and convert, the DC benches and wake limit the step to 1 us. The clock's edges are
built from two 1 ns halves, so that each edge has a corner where the logic's input bridge
switches. Unconnected pulses put breakpoints every 0.5 ns from 1.5 to 5 ns after each rising
edge, where the comparator decides (every 0.25 ns from 1.25 ns in the wake bench), every 0.1 us
over the supply ramp and every 20 ns for 1.6 us after the wake. `doc/failures.rst` records what
each setting changed.

## Open items

Every row of the specification that is not met yet, and every cell, bench and planted fault not
built yet, is listed in `signoff/pending` with its figure and reason. CI prints that list.

The kit's KLayout deck, which signoff's drc runs, finds no wide-line metal space (M1.e, M1.f,
Mn.e, Mn.f) between two lines that are both wider than the rule's width. `make wide-space`
(`layout/wide_space.py`) checks those rules on int1 in `make test` and fails on any space under
them; the row `wide_metal_space` in `signoff/pending` keeps the gap in the sign-off open.

Whole-circuit runs once stopped with 'timestep too small' about once in 300 to 1,000 clocks.
Newton's method overshot into NaN where a latch regenerates or the circuit starts up, with a
step far longer than the circuit's own time constant. The benches now hold the step short there
with time grids of unconnected pulses (`benches/clock.spice`, `benches/supplies.spice`,
`benches/released.spice`), and the comparator's outputs carry their wire load;
`doc/failures.rst` gives the cause, the evidence and what was tried. The grids make a stop
rare, not impossible: with pd released 17 clocks earlier, dc_pos stopped at fast, so the
benches still release pd at 80 us, 75 us after the supply passes 1.08 V, and the wake bench,
which stopped at fast once int1's wiring changed by 68 fF, has a breakpoint every 0.25 ns.

## Documents

| file | contents |
|---|---|
| `doc/datasheet.md` | the datasheet, generated by `python3 -m rebtune.datasheet` from a full run's folders |
| `doc/design_review.rst` | the findings of the plan's reviews and the runs that cover them |
| `doc/failures.rst` | the design failures met on the way, with cause and fix, and the simulation cost |
| `doc/tuning.md` | where the search lands, and the tuning budget with the resistor's drift |
| `doc/crossings.md` | the block benches at the crossed corners |
| `doc/range.md` | the whole circuit at full scale and in overload (`make range`) |
| `doc/electrode.md` | the conversion against the settled electrode source (`make settled`) |
| `doc/model.md` | the behavioural model, its parameters at each corner and its plots |
| `rtl/README.md` | the tuner logic |
