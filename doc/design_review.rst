Design review
=============

The plan was reviewed twice before design work, by reading alone. The first round gave findings
R1 to R12, the second the cases S1 to S4. The first cut was then read and run, which gave C1 to
C7, the crossed corners (X) and the full-range record (F). A review of the built circuit gave
D1 to D7, a reading of the plan for the work after the specification gave E1 to E5 (E2 to E4
belong to the lead-off detector and the logic's power switch, and are listed with that work),
the benches built for D1 and D6 gave G1, runs of the power-on reset alone on slow supply ramps
gave P1, and a check of the drawn int1 against the kit's wide-line space rules gave L1. Each
row gives the failing case, its severity, the fix, and the test or run that covers it, with its
state in this release. A state of *open* means the covering run exists but does not pass yet;
*later* means the part that covers it is not built yet. The rows named in the last but one
column are the sign-off's; the datasheet's review table gives their worst value and state in
the run it is generated from.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - R1
     - critical
     - A tuning capacitor of the same unit and word as C1 moves ten times the reference
       charge each clock, so every trial loses and the word ends at 0.
     - ``cscbank`` is a cell of its own with Csc(w) = C1(w)/10 from a unit sized with its edge
       capacitance, far plates switched between VREF and VSS on two phases, and the balance
       equation in the cell's comment.
     - tune bench (``tau`` row)
     - closed

   * - R2
     - critical
     - Reading x2 while x1 carries the switched-capacitor sawtooth makes the decision depend on
       packet timing, up to 13 LSB.
     - Window of exactly four clocks with packets at the falling edges and INT2 in reset, then
       a freeze clock in which INT2 integrates the held x1; the comparator strobes after it.
     - tune bench prints x1 and x2 at every strobe
     - closed at tt: x2 is -x1 within 0.1 mV at every bit (tune bench at tt, first cut)
   * - R3
     - high
     - Offsets referred to x2 exceed the quarter-LSB rule; ota2 had no offset budget.
     - Freeze scheme; offset budgets of 0.4 mV (ota1), 0.6 mV (ota2) and 1.5 mV (comparator).
     - ``tau_mismatch`` row, six samples
     - closed
   * - R4
     - medium
     - With S_in open in power-down, each electrode's 47 nF recharges for 2.3 ms after a wake,
       about 1.9% FS against the settled source.
     - The convert bench compares the sinc2 of bs with the same window of the pin voltage.
     - ``function_typical`` and ``function`` rows; ``tests/test_measure.py`` checks the
       weighting on a known ramp
     - closed
   * - R5
     - medium
     - The noise budget left out ota1's noise gain of 1.5.
     - ota1 input devices of at least 500 um2 each; the noise bench prints ota1's block noise
       and the total.
     - ``noise`` row at 0 and 70 C; ``ota1_noise`` row
     - closed
   * - R6
     - high
     - A comparator decision of up to 100 ns spreads with abs(x2) and moves the DAC edges, an
       error that is not noise-shaped.
     - Decision within 10 ns at 1 mV (slow), t(1 mV) - t(100 mV) within 5 ns.
     - ``comparator_decision`` and ``comparator_spread`` rows; the model carries the decision
       time
     - closed
   * - R7
     - high
     - pd seen only through the synchroniser leaves ready high after a short pulse or with the
       clock stopped, and a search resumes with stale integrators.
     - pd clears the sequencer, SAR and ready asynchronously; every analog power-down control
       is raw pd OR the logic's state, made in kit cells.
     - wake bench: 0.3 T pulse, clock stopped in pd, pd mid-search (``ready_after_valid``,
       ``pd_keeps_word``)
     - closed
   * - R8
     - high
     - On a 1 ms supply ramp with pd low, por releases near 0.8 V and a search stores a bad
       word as valid.
     - por puts everything into power-down and clears the flag; a wake needs a pd falling edge
       of an armed chip; pd must be high until VDD reaches 1.08 V.
     - wake bench: brown-out and 1 ms ramp with pd low, then a release that must search
       (``ready_after_valid``, ``force_bypass``)
     - closed
   * - R9
     - high
     - A DAC level equal to FS puts the specified input at the loop's overload point.
     - DAC level 300 mV (Rdac1 = 2 Rin, C1 = 9.77 pF); convert runs at +0.9 FS.
     - ``function`` row; full scale in ``doc/range.md``
     - closed

   * - R10
     - medium
     - Synchroniser, settle and reset in series with a registered ready give 31.3 us for a
       warm wake.
     - Bias enabled and integrators held in reset by raw pd; settle counted from the
       synchroniser's edge; ready within five clocks.
     - ``warm_wake`` row
     - closed
   * - R11
     - medium
     - ota1's offset times its noise gain alone used the whole DC offset budget.
     - ota1 offset sigma within 0.4 mV, NMOS loads of at least 50 um2 with gm_n/gm_p within 0.35.
     - ``dc_neg``, ``dc_zero``, ``dc_pos`` and their six-sample rows ``dc_neg_mismatch``,
       ``dc_zero_mismatch``, ``dc_pos_mismatch``
     - closed

   * - R12
     - medium
     - About 11,000 whole-circuit clocks over all runs at an unknown cost a clock.
     - One deck per DC level; CPU seconds a clock measured on the convert bench and reported;
       benches kept short.
     - CI wall time printed by ``.ci/run``
     - closed with C4: the cost a clock is measured and reported; the clock's cost stays open
       under C1, and CI's wall time under E5

   * - S1
     - high
     - The search keeps a bit when the reference wins, so it ends on the largest word below
       balance and rounds down by up to 1 LSB. A word found hot and reused cold then misses the
       6% limit by the resistor's drift.
     - The fixed part of Csc is 35.5 units instead of 36, so balance shifts by half a step and
       the search rounds to the nearest word. The cross-temperature case (word found at 70 C,
       tau measured at 0 C) is not run yet.
     - ``drift`` bench (``tune_drift`` row)
     - closed

   * - S2
     - high
     - The datasheet asks only that pd stay high until VDD reaches 1.08 V. If por is still
       active then, the pd edge is ignored and the chip never wakes.
     - por has a maximum release time at every corner; pd must stay high for that time after
       VDD reaches 1.08 V. The wake bench ramps the supply in 5 us and releases pd at that limit.
     - wake bench, first wake at the host wait (``ready_after_valid``); ``por_release`` and
       ``por_release_mismatch`` rows
     - closed: the host waits 8 us after the supply passes 1.08 V; the wake bench releases pd
       then
   * - S3
     - high
     - pd near the edge that writes the word and the flag can store a cleared word as valid.
     - The word is written on one edge and the flag on the next, with the word's write enable
       straight from a flop.
     - ``tests/logic/tuner_tb.sv`` (pd 1 ns either side of both edges), ``logic_bench`` row
     - closed
   * - S4
     - medium
     - The forced wake and the pd mid-search step came after a completed search, when no search
       could run anyway.
     - The wake bench runs the forced wake and the aborted search before any search completes,
       then a full cold wake that must search.
     - wake bench (``force_bypass``, ``ready_after_valid``)
     - closed
   * - C1
     - critical
     - A whole-circuit clock cost 5.6 to 5.7 s of CPU alone: ngspice had lowered trtol to 1 for
       the whole circuit, and the 100 ns print step capped the quiet half clocks.
     - ``xtrtol=7`` and ``chgtol=1e-13`` in every whole-circuit deck, a 1 us step limit for
       convert, DC and wake. The tune figures move by less than 0.1 mV at x1 and 0.1% in tau.
     - convert's cpu_s_per_clock; the cost table in ``doc/failures.rst``
     - open after three attempts (``signoff/pending``): the same 119,400 to 119,900 Newton
       iterations a conversion on every machine, 0.81 to 1.14 s a clock alone at tt on one and
       2.1 s on another, against 1.0 s
   * - C2
     - high
     - The conversion stopped with 'timestep too small' at a falling clock edge at fast.
     - Newton's method overshot into NaN on a regenerating latch or during a start-up, with a
       step far longer than the circuit's own time constant (``doc/failures.rst``). The clock's
       edges have a corner at the logic's threshold, time grids hold the step short while the
       comparator decides, over the supply ramp and after the wake, and the comparator's outputs
       carry their 20 fF wire load.
     - every whole-circuit bench at every corner (``function``, ``dc_neg``, ``dc_zero``,
       ``dc_pos``, ``tau``, ``cold_wake``, ``tune_drift``, ``model_dc``)
     - closed
   * - C3
     - high
     - The comparator kicked x2 by 26 mV differential and 105 mV common mode on int2, and x2n
       fell to 32 mV.
     - A resistor-loaded preamplifier (gain about eight) between x2 and the latch, biased only
       while the comparator is clocked, with 250 fF holding its outputs.
     - ``kick`` bench on int2 (``comparator_kick`` row)
     - open after three attempts (``signoff/pending``); for x2 at full scale see F1
   * - C4
     - high
     - About 14,000 whole-circuit clocks at 2 s would not fit CI.
     - Clocks and cost counted at the slowest corner under load (``doc/failures.rst``); no bench
       is stopped early, every ceiling is at least twice its run.
     - CI wall time printed by ``.ci/run``
     - closed: every whole-circuit row runs in full in CI; see the README for the wall time
   * - C5
     - high
     - Every tuned result read high, by about 1.5% beyond the half step at slow.
     - The fit left out the DAC resistors' current; it now includes every resistor into the
       virtual ground. The search itself lands within 0.1 LSB of its balance
       (``doc/tuning.md``), whose budget carries the resistor's drift. The ``drift`` bench finds
       the word at one end of the temperature range and uses it at the other.
     - ``tau``, ``tau_mismatch``, ``tune_drift`` rows
     - closed

   * - C6
     - high
     - por released 62 us after 1.08 V at slow and tripped at up to 1.06 V (fs, 70 C).
     - Sensor on a resistor current, timer emptied when the supply collapses; rows por_release,
       por_trip (six samples at tt and slow), por_hold and por_static.
     - ``por_release``, ``por_release_mismatch``, ``por_trip``, ``por_trip_mismatch`` rows;
       ``make crossings``
     - closed; the worst crossing trips at 0.902 V (``doc/crossings.md``, schematic)
   * - C7
     - medium
     - The loop benches biased the amplifiers with an ideal 1 uA and a fixed capacitor.
     - The benches take their bias from the bias cell and judge the worse of bank words 0 and 31.
       The step response of the extracted int1 is printed.
     - ``ota1_pm``, ``ota1_cm_pm``, ``ota2_pm``, ``ota2_cm_pm``; the ``int1_step_overshoot``
       row of ``signoff/int1.toml``
     - closed for the schematic; the extraction's margin is D4
   * - X1
     - medium
     - Crossed corners: the first-cut comparator's kickback on its own bench was 1.009 mV at sf,
       1.08 V, 0 C.
     - The preamplifier of C3.
     - ``make crossings``
     - see ``doc/crossings.md``
   * - F1
     - high
     - At +-1.03 FS through the electrode model, x2p or x2n comes within 27 mV of ground at slow
       and 51 mV at fast, where ota2's NMOS output device leaves saturation. The conversion
       still reads within -0.67 to +0.14% FS.
     - Because the comparator reads only the sign of x2, the second integrator's gain is 0.4 of
       its first value: R2 and Rdac2 are 2.5 times as long, and int2's nominal time constant is 2.5T.
     - ``make range`` (``doc/range.md``)
     - closed: at least 164 mV over both corners and signs (``make range`` of commit 183ae8a,
       extracted int1)
   * - D1
     - high
     - Each input is 1.0005 MOhm into a virtual ground, so with the benches' electrode (52 kOhm
       settled) the pins sit at 0.9506 of the source, which the convert row never sees; the
       virtual grounds' common mode is (2 Vc + 0.3)/3, so an imbalance between the leads turns
       common mode into a differential input; no input impedance or common-mode figure was
       published, and the README called the settled-source error the remaining recharge.
     - The electrode bench (AC, input_rc and int1 on the bias and vcm cells through the
       electrode model) prints the conversion with the imbalance network at 50 and 60 Hz,
       balanced over six samples, each pin's impedance at 10 Hz, the lead current at full scale
       and the settled gain; ``make settled`` judges the conversion against the settled source;
       the README and the datasheet give the figures beside AAMI EC11's.
     - ``cm_imbalance_50hz``, ``cm_imbalance_60hz``, ``cm_balanced_50hz_mismatch``,
       ``cm_balanced_60hz_mismatch``, ``zin_p``, ``zin_n``, ``lead_current``,
       ``electrode_gain``; ``make settled`` (``doc/electrode.md``)
     - shown: the input impedance is below EC11's 2.5 MOhm at every corner, and the lead
       current at full scale passes its 0.1 uA at fast (datasheet)
   * - D2
     - high
     - pd_current sums vdd and vref of the analog blocks only; the tuner's kit cells run in
       d_cosim, so their leakage, estimated at about 1.2 uA at fast and 70 C, is missing.
     - The leakage bench synthesises rtl/tuner.sv onto the kit's cells, simulates the netlist
       at transistor level in power-down with the worse of two stored words at each corner, and
       prints the logic's current; the datasheet gives the analog figure, the logic's and their
       sum.
     - ``logic_pd`` row (leakage bench); ``pd_current``
     - shown; the stretch row stays missed, and its pending line gives the sum
   * - D3
     - medium
     - The datasheet listed the open comparator kick and the missed stretch row with no state,
       carried review figures that differed from the run, and results.md labelled the
       extracted-int1 and model rows schematic.
     - Every row's state (met, missed, open with its reason, stretch met or missed, printed)
       and every figure of the review table are read from the run's report.json and values.csv;
       each figure is labelled by the netlist its bench simulates, read from the bench's deck.
     - ``tests/test_datasheet.py`` on a small run folder with one failing row; ``python3 -m
       rebtune.datasheet`` and ``python3 -m rebtune.results`` on the CI run
     - closed
   * - D4
     - medium
     - Stability is shown on the schematic: loop1 models wiring as 40 and 60 fF where the drawn
       int1 carries 10.6 pF (11.0 pF with the choppers); the step bench reads more overshoot on the extraction than on the
       schematic.
     - ``loop1_extracted`` runs loop1's circuit with every capacitor of the extracted int1
       lumped on ota1's nets (a capacitor between two of ota1's nets stays between them, one to
       any other net goes to ground), words 0 and 31, with the choppers held straight or
       crossed, at every corner. The nulling resistor went from 52 to 68 kOhm to pay for the
       choppers' and the longer drivers' capacitance (``doc/failures.rst``).
     - ``ota1_pm_extracted`` (at least 50 degrees) and the stretch row
       ``ota1_cm_pm_extracted``; int1's step overshoot on its own extraction
     - closed
   * - D5
     - medium
     - The SNDR row has no distortion in it: the model holds one A0 up to the output clamp, and
       three DC points are the only transistor evidence of linearity.
     - A transistor DC transfer at eleven levels over -1 to +1 FS at slow and fast as a record,
       the model's gain against output swing from its block runs; the datasheet says what the
       SNDR includes.
     - later: the linearity record; the datasheet's note on the SNDR rows now
     - later
   * - D6
     - medium
     - No bench put ripple on vdd or vref; the benches' reference is 10 Ohm and 100 nF, and the
       datasheet said nothing of what VREF must be.
     - The supply bench (AC, int1 and int2 on the bias, vcm and dac cells) prints the rejection
       of vdd and vref at 50 Hz, 1 kHz and fs/2 at both outputs and referred to the input, over
       six samples; the datasheet gives VREF's load converting, in the search and in power-
       down, the decoupling assumed and the noise VREF may carry.
     - ``vdd_rejection_50hz``, ``vdd_rejection_1khz``, ``vdd_rejection_128khz``,
       ``vref_rejection_50hz``, ``vref_rejection_1khz``, ``vref_rejection_128khz`` and their
       six-sample rows
     - shown; the bench found G1
   * - D7
     - low
     - The pending row int1_mim_edge was marked as a tool fault, although the extra plate
       capacitance comes from the kit's Magic rules as signoff runs them, and its cost was left
       out of the tuning budget.
     - ``make mim-edge`` extracts a bare unit of each bank: Magic adds 0.149 fF to a Csc unit
       and 0.571 fF to a C1 unit, beside the model's perimeter term, so the extracted Csc/C1 is
       0.49% high and the tuned time constants 0.49% low; the item is in the budget of
       ``doc/tuning.md`` and out of ``signoff/pending``.
     - ``make mim-edge``; ``doc/tuning.md``
     - closed
   * - E1
     - critical
     - An output chopper between each load cascode and its stack swaps two equal bias currents,
       while the pair's signal current goes into firstp/firstn and the Miller capacitor. In the
       crossed phase the input chopper inverts the gates, C1 becomes positive feedback and x1
       rails within about 1 us of the first chop edge.
     - The output chopper sits between the pair's drains and firstp/firstn and carries the
       pair's signal current. A third chopper swaps the whole loads, cascode and stack, under
       firstp/firstn; it carries bias alone and takes the loads' offset and flicker noise to
       f_ch as well.
     - ``function_chop`` at every corner; x1 and the virtual grounds over chop edges at slow and
       fast (``doc/failures.rst``, chopped first stage)
     - closed
   * - E5
     - medium
     - CI ran 4,888 s on a clean clone on one eight-core machine against 2,797 s on another;
       the fault int2_r2_decimal reran the whole model bench, whose whole-circuit DC run took
       748 of its 770 s.
     - The model's DC agreement has a bench of its own with its own block runs, so the fault
       reruns the block runs and the model alone; the host wait is 8 us, which the wake
       bench's first wake uses, while the other whole-circuit benches keep their release at
       80 us because one run stopped with the shorter wait (``doc/failures.rst``); each new
       bench is costed there.
     - ``model_dc`` and ``sndr`` rows; CI wall time printed by ``.ci/run``; the cost table in
       ``doc/failures.rst``
     - open: the faults stage took 235 to 372 s against 1,078 s, but CI took 5,168 s and
       4,478 s on this machine with the chopped first stage (CI runs of 2247d95 and 8c4ba20),
       above 45 minutes and above 60; the
       cost table in ``doc/failures.rst`` gives what is left and why (``clock_cost`` in
       ``signoff/pending``)
   * - G1
     - medium
     - Between searches the tuning bank rests in ph1, one half bank's VREF plate on one virtual
       ground and the other's VSS plate on the other: at fast the off switches leak into one
       side, -1.7 mV of input offset and -54 dB of balanced common-mode conversion, and VREF
       ripple reaches the input through Csc at 70 dB below itself at 50 Hz.
     - While the loop converts both phases are low and a PMOS switch in each half bank, on while
       tune is low, parks its near plates on its far plates at VREF; int1 is redrawn with them.
       Holding both phases low without the park left the near plates floating, and loop1's
       operating point failed (``doc/failures.rst``).
     - ``cm_balanced_50hz`` and ``dc_zero`` at fast; ``vref_rejection_50hz``; ``offset_chop``
       without mismatch
     - closed
   * - P1
     - high
     - A 10 ms supply ramp at ff, 70 C: the reset never asserts, and the word and its flag keep
       their power-up state.
     - The datasheet requires a ramp to 1.08 V within 1 ms.
     - ``por_trip`` rows (1 ms ramp)
     - closed
   * - L1
     - medium
     - 172 Metal5 spaces of 0.21 um beside lines wider than 0.39 um in the Csc arrays, under the
       kit's 0.24 um (M5.e). The kit's deck as signoff runs it finds no wide-line space between
       two wide lines.
     - The grounded plane keeps 0.24 um from the far plates; ``layout/wide_space.py`` checks the
       kit's M1.e, M1.f, Mn.e and Mn.f on int1, with a planted copy that it must fail.
     - ``make wide-space`` in ``make test``; ``tests/test_wide_space.py``
     - closed
