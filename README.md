# Rebtune

Rebtune is a direct-digitizing ECG front end for a duty-cycled wearable patch, at transistor
level on the open IHP SG13G2 kit. A second-order continuous-time delta-sigma modulator turns a
400 mVpp differential electrode signal into a 1-bit stream at 256 kHz, an oversampling ratio of
512 over a 250 Hz band. At a cold wake an RC tuner balances the first integrator's reference
current against a switched-capacitor current and a 5-bit search sets every integrating
capacitor bank. Warm wakes reuse the stored word, so the patch can sleep between bursts.

```
 inp ─[Rp]─┬─[R1]─[S_in]─┐         ┌─[R2]─┐                  clk
 inn ─[Rp]─┼─[R1]─[S_in]─┤  int1   │      │  int2            │
        Cd (input_rc)    ├─ ota1 ──┤ x1   ├─ ota2 ──┬─ x2 ─> comparator (StrongARM + SR) ─> q
                         │ C1(w)   │      │ C2(w)   │               │
           Rdac1 ────────┘ Csc(w)  │ Rdac2┘         │               ├─> dac (drivers on VREF) ─> Rdac1, Rdac2
                                                                    └─> tuner logic: bs, search, sequencer
 bias (beta multiplier, Rb in rppd) ─> ota1, ota2      vcm = VREF/2      por ─> tuner logic
```

## Results

RESULTS_TABLE

## Quick start

You need the tools listed under [Tools](#tools) on your PATH. Two commands do all the set-up
on a fresh machine (they install the Python packages and build the logic first):

```
make convert    # the typical conversion: figures, and the plot build/convert.png
make test       # every test and the whole sign-off
```

`make convert` runs the whole modulator at the typical corner through a cold wake and a
conversion at +0.9 FS, prints its figures and plots the sinc2 output of the bitstream against
the same window of the pin voltage. `make test` runs the measurement tests, the logic
testbench and `signoff run signoff/rebtune.toml`, then prints the open items. CI runs
`.ci/run`, which calls `make test` and prints the wall time.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: `signoff run signoff/rebtune.toml` runs every bench at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything still failing is listed in `signoff/pending`. |
| ngspice 45 | every circuit simulation, with the kit's PSP and r3_cmc models through OSDI |
| Icarus Verilog 13 | the tuner logic, co-simulated in ngspice through d_cosim, and its testbench. The `.vvp` file must come from the Icarus release that ngspice's libvvp was built from. |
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

A wake starts on a falling edge of pd, after the power-on reset has released and pd has been
high. Hold pd high after power-up until VDD has reached 1.08 V and for 80 us after that: the
power-on reset releases within 62 us of that point at every corner (`por` bench, slow). A falling pd while the power-on reset is still active is ignored.

| wake | when | ready after pd falls |
|---|---|---|
| cold | no stored word, force_en low | search of 5 bits of 6 clocks, at most 36 clocks |
| warm | stored word, force_en low | at most 5 clocks |
| forced | force_en high as pd falls | at most 5 clocks, banks on fw, no search, stored word untouched |

pd high stops everything at once, with or without a clock, and never touches the stored word
or its flag. A pd during a search aborts it and the next wake searches again. The power-on
reset clears the word.

After a wake the input switches close and each electrode's capacitance recharges through the
electrode and the 1 MΩ input resistance. With the electrode model of the benches (1 kΩ in
series with 51 kΩ and 47 nF) this takes a time constant of 2.3 ms. The conversion is exact
against the voltage at the pins; against the settled electrode source it is off by the
remaining recharge.

### Tuning

In tune mode the input switch S_in opens, DAC1 sends (VREF/2) T / Rdac1 into each virtual
ground and the switched-capacitor bank `cscbank` takes Csc(w) VREF back once a clock. The
balance Csc(w) = T / (2 Rdac1) with Csc(w) = C1(w)/10 sets Rdac1 C1(w) = 5 T, so
Rin C1(w) = 2.5 T. Each bit takes six clocks: a reset clock, a window of exactly four clocks
with the switched-capacitor packets at the falling edges, and a freeze clock in which the second
integrator integrates the held x1. The comparator strobes at the next rising edge and the bit is
kept when the reference wins. Csc's fixed part is half a unit short, so the search rounds to the
nearest word.

## Blocks

Each block is one subcircuit in `cells/`, hand-written SPICE. Devices are sized from the gm/ID
tables in `sizing/tables`, which `sizing/gmid.py` generates in ngspice; the reason for each size
is the label beside the device.

| cell | what it is | measured at tt, schematic (slow / fast where run) | run |
|---|---|---|---|
| `input_rc` | Rp = 0.2 MΩ a side (rppd), Cd = 10 pF differential | input pole near 40 kHz | by design |
| `int1` | ota1, R1 = 0.8 MΩ, S_in, Rdac1 = 2 MΩ, two `c1bank`, `cscbank`, reset switches | R1 C1 within 1% of 2 T after the search (tau row) | `tune` |
| `ota1` | two-stage Miller, PMOS pair 250/4 (1000 µm² each), cascoded NMOS loads, continuous CMFB, 14 µA | A0 74.7 dB, loop crossover 1.38 MHz, PM 76° (82 / 65), CM PM 75°, block noise 2.8 µVrms, offset sigma 0.13 mV | `loop1`, `noise`, `ota_char` |
| `c1bank` | C1(w) = 9.77 pF (0.7 + 0.6 w/31), 189 fF units, unused units shorted | 6.81 / 9.64 / 12.67 pF at w = 0 / 15 / 31 | bank transient |
| `cscbank` | two half banks of C1(w)/10 with a fixed part of 35.5 units, far plates on VREF and VSS | Csc/C1 = 0.0986 / 0.0990 / 0.0993 at w = 0 / 15 / 31 | bank transient |
| `int2` | ota2, R2 = 1 MΩ, Rdac2 = 3.33 MΩ (crossed), two `c2bank`, reset switches | R2 C2 within 1% of T after the search | `tune` |
| `ota2` | the same topology at 6 µA, PMOS pair 50/4 | A0 67.9 dB, PM 73° (82 / 64), CM PM 70°, offset sigma 0.26 mV | `loop2`, `ota_char` |
| `c2bank` | C2(w) = 3.91 pF (0.7 + 0.6 w/31), 75.7 fF units | | |
| `comparator` | PMOS-input StrongARM, input pair 24/0.5, NAND SR latch | 3.39 ns at 1 mV (4.98 at slow), t(1 mV) - t(100 mV) 0.80 ns, differential kickback 0.84 mV, offset sigma 1.47 mV | `comparator` |
| `dac` | static CMOS gating from VDD, output inverters on VREF | Ron 306 / 452 Ω (P / N), 632 / 560 Ω at slow; P and N edges within 0.6 ns | helper bench, not in signoff |
| `bias` | constant-gm beta multiplier, Rb 153 kΩ rppd, start-up, power-down | 1.00 µA a sink (0.80 / 1.33), 3.3 µA in all, start 0.44 µs | `bias` |
| `vcm` | 2 x 1.5 MΩ rppd from VREF, 2 pF, PMOS switch | 0.2998 V, 0.20 µA from VREF, 8 µs to 1% after pd | helper bench, not in signoff |
| `por` | supply sensor, latch, 2 MΩ x 2 pF timer | release 3.8 µs after a 5 µs ramp (62 at slow), at least 118 µs after 0.8 V on a 1 ms ramp, 0.10 nA | `por` |
| `rebtune` | the top: every block, the logic through d_cosim and kit cells | see Results | `convert`, `wake` |

Three ports differ from the block table of the plan. `int1` has no frz port, because DAC1 alone
makes the freeze. `dac` has a vdd port for its gating logic. In tune mode both DAC2 resistors
are parked at VSS rather than alternated, since the second integrator is held in reset except
during the freeze clock.

The tuner logic is `rtl/tuner.sv`; `rtl/README.md` gives its timing and ports. In ngspice it
runs through d_cosim with Icarus, and each of its outputs reaches the analog blocks through a
kit standard cell at transistor level.

## Benches

Every bench is a plain ngspice deck in `benches/` that prints `name = number`; signoff supplies
the models, corner and cells. Whole-circuit decks include `benches/harness.spice` (the top cell
and the logic), `supplies.spice` and `clock.spice`; their waveforms are reduced to figures by
`python3 -m rebtune.post`, whose measurements are tested in `tests/test_measure.py`.

| bench | what it runs | figures |
|---|---|---|
| convert | whole circuit: supply ramp, cold wake, +0.9 FS through the electrode model, sinc2 of bs against the same window of the pin voltage | err_pct, power_uw, cpu_s_per_clock |
| dc_neg, dc_zero, dc_pos | whole circuit, 1 kΩ in each lead, -0.7, 0 and +0.7 FS | err_pct |
| tune | whole circuit: cold wake, clock stopped at the release, input ramp; both integrators' RC fitted on their own devices | x1 and x2 at every strobe, tau1_err_pct, tau2_err_pct, tau_err_pct |
| wake | whole circuit: 5 us supply ramp, forced wake, aborted search, cold wake, power-down with the clock stopped, warm wake, 0.3 T pd pulse, brown-out and 1 ms ramp with pd low, a release that must search | cold_us, warm_us, ready_margin_us, word_lost, force_err, pd_na, por_search |
| noise | .noise of int1 with input_rc at the typical word, operating point held by inductors | in_uvrms, ota1_uvrms |
| loop1, loop2 | each OTA in its integrator with its loads, loop broken by double injection | pm_deg, cm_pm_deg, ugf_mhz, a0_db |
| bias | start-up after a supply ramp and after a pd release | start_us |
| comparator | decision time at 1 mV and 100 mV, kickback | t1mv_ns, t100mv_ns, spread_ns, kickback_mv |
| por | release after a fast and a slow ramp, static current | release_us, min_us, static_na |
| ota_char | ota1 alone: gain, swing, current, offset and noise | ota1_noise_uvrms, ota1_offset_mv |

The noise of the clocked circuit is an estimate from .noise: ngspice has no periodic noise
analysis, and its devices are silent in a transient.

## Open items

Every row of the specification that is not met yet, and every cell, bench and planted fault not
built yet, is listed in `signoff/pending` with its figure and reason. CI prints that list.

## Documents

| file | contents |
|---|---|
| `doc/design_review.rst` | the findings of the plan's review and the runs that cover them |
| `doc/failures.rst` | the design failures met on the way, with cause and fix |
| `rtl/README.md` | the tuner logic |
