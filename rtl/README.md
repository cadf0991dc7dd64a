# Tuner logic

The tuner logic wakes the modulator, tunes its RC time constant on a cold wake and registers
the bitstream. It is one module, `tuner` in tuner.sv, clocked by the sample clock. Rising
edges step the sequencer and falling edges read the comparator. `tuner_cosim` in
tuner_cosim.sv packs the same ports into one input and one output vector for ngspice.

## Wakes

A wake starts when pd falls on an armed chip. The chip is armed by pd high and disarmed by the
power-on reset, so you must hold pd high until the supply is good. Two flops synchronise the
falling pd, and the integrators then stay in reset for two settle clocks. What follows depends
on the stored word and on force_en.

| wake | when | after settle | ready after pd falls |
|---|---|---|---|
| cold | no valid word, force_en low | search of 31 clocks, then release | at most 36 clocks |
| warm | valid word, force_en low | release | at most 5 clocks |
| forced | force_en high | release with fw on the banks | at most 5 clocks |

force_en, fw and chop_en are sampled on every clock while the sequencer is idle. The sample
taken as it leaves idle is held until pd, so a change after the wake waits for the next pd and
wake. A forced wake runs no search and leaves the stored word and word_valid as they were.

## Search

The search tries one bit at a time, most significant first, in six clocks a bit.

| clock of the bit | rst1 | rst2 | frz | phase |
|---|---|---|---|---|
| 0 (reset) | 1 | 0, then 1 from the falling edge | 1 | held |
| 1 to 4 (window) | 0 | 1 | 0 | toggles at each falling edge |
| 5 (freeze) | 0 | 0 | 1 | held |

The comparator strobes at the rising edge that starts the next bit, and the logic reads q at
that clock's falling edge. q = 1 keeps the trial bit. After the last bit one more reset clock
reads its decision. The word is written on the next rising edge and word_valid is set one edge
later, so a pd near either edge leaves either no flag or a complete word. Only por clears the
word and word_valid.

pd high clears the synchroniser, sequencer, search and ready at once without a clock, and the
power-down controls follow pd through gates alone.

## Chopping

With chop_en sampled high, a 4-bit counter on the falling clk edges runs from the release, and
chop toggles each time the counter passes 15. chop is low for the first 16 clocks of the
conversion and high for the next 16, a period of 32 clocks (8 kHz from a 256 kHz clock). Every
edge of chop comes on a falling edge, half a clock after the strobe that switches the DAC, so it
has settled before the next strobe.

| state | chop |
|---|---|
| pd, por, settle and search | low |
| converting, chop_en sampled low | low |
| converting, chop_en sampled high | toggles at every 16th falling edge after the release |

pd clears the counter and chop at once, so every wake starts its chop period afresh.

## Ports

| port | direction | function |
|---|---|---|
| clk | in | sample clock |
| pd | in | power-down, asynchronous |
| por_n | in | power-on reset, active low |
| force_en, fw[4:0] | in | force the banks to fw on the next wake |
| chop_en | in | run chop on the next wake |
| cmp | in | comparator q |
| bank[4:0] | out | bank word: trial word while searching, fw when forced, stored word otherwise |
| word_valid | out | stored word is the result of a completed search |
| ready | out | loop running on its final word |
| bs | out | q registered on the falling edge while converting, low otherwise |
| tune | out | tune mode (search running) |
| rst1, rst2 | out | reset of the first and second integrator |
| frz | out | DAC reference off: reset and freeze clocks of a search bit |
| phase | out | switched-capacitor phase |
| sin_open | out | input switch open, high whenever not converting |
| dac_hold | out | DAC parked, high while idle or in pd |
| sleep | out | bias and vcm off, high in pd, during por and until the chip is armed |
| cmp_en | out | comparator clock enable, low while idle or in pd |
| chop | out | chopper clock of 32 clocks a period while converting with chop_en, low otherwise |

## Build and test

`make logic` (or plain `make`) compiles tuner_cosim.sv and tuner.sv into build/tuner.vvp with
the `iverilog` on your PATH. It must be the release that ngspice's libvvp was built from
(Icarus 13 here). A file from Icarus 12 is refused with "VVP input file 12.0 can not be run".

`make logic-test` runs the self-checking testbench tests/logic/tuner_tb.sv. It prints each
check as it runs, ends with the lines `131 passed, 0 failed` and `0 outputs unknown after
reset`, and exits non-zero on any failure. The second line counts the outputs that were x or z
at any time from the first por on. The logic bench of signoff (`python3 -m rebtune.logic`)
reads both lines.

## Use in ngspice

Feed every input through an adc_bridge and take every output through a dac_bridge into a kit
cell. Give sim_args the absolute path of the .vvp file.

```
aadc [clk pd por_n force_en chop_en fw4 fw3 fw2 fw1 fw0 cmp]
+ [clk_d pd_d por_n_d force_en_d chop_en_d fw4_d fw3_d fw2_d fw1_d fw0_d cmp_d] logic_in
.model logic_in adc_bridge(in_low=0.6 in_high=0.6)
alogic [clk_d pd_d por_n_d force_en_d chop_en_d fw4_d fw3_d fw2_d fw1_d fw0_d cmp_d]
+ [bank4_d bank3_d bank2_d bank1_d bank0_d word_valid_d ready_d bs_d tune_d rst1_d rst2_d
+ frz_d phase_d sin_open_d dac_hold_d sleep_d cmp_en_d chop_d] tuner_logic
.model tuner_logic d_cosim simulation="ivlng" sim_args=["/path/to/build/tuner.vvp"]
.model logic_out dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n)
```

d_cosim connects the most significant bit of each vector to the first node of its list, so
the nodes are listed in the order below.

| node | din bit | signal | | node | dout bit | signal |
|---|---|---|---|---|---|---|
| 1 | 10 | clk | | 1 to 5 | 17 to 13 | bank[4] to bank[0] |
| 2 | 9 | pd | | 6 | 12 | word_valid |
| 3 | 8 | por_n | | 7 | 11 | ready |
| 4 | 7 | force_en | | 8 | 10 | bs |
| 5 | 6 | chop_en | | 9 | 9 | tune |
| 6 to 10 | 5 to 1 | fw[4] to fw[0] | | 10 | 8 | rst1 |
| 11 | 0 | cmp | | 11 | 7 | rst2 |
| | | | | 12 | 6 | frz |
| | | | | 13 | 5 | phase |
| | | | | 14 | 4 | sin_open |
| | | | | 15 | 3 | dac_hold |
| | | | | 16 | 2 | sleep |
| | | | | 17 | 1 | cmp_en |
| | | | | 18 | 0 | chop |

Two things to watch:

- Give the adc_bridge a single threshold (in_low equal to in_high). Between two thresholds the
  bridge passes an unknown state, and Verilog counts both 0 to x and x to 1 as rising edges,
  so the logic would step twice a clock.
- Every bridged output is 0 V at the operating point and until Icarus first runs, about 1.6 ns
  into the transient. Do not take the logic's state from the operating point. Hold por_n low
  at the start, as the por cell does, and let the transient set the controls.
