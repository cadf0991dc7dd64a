Design review
=============

The plan was reviewed twice before design work, by reading alone. The first round gave
findings R1 to R12, the second the cases S1 to S4. The first cut was then read and run, which
gave C1 to C7, the crossed corners (X) and the full-range record (F). Each row gives the failing case, its
severity, the fix, and the test or run that covers it, with its state in this release. A
state of *open* means the covering run exists but does not pass yet; *later* means the part
that covers it is not built yet and the row is listed in ``signoff/pending``.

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
     - tune bench (tau row)
     - closed: tau -0.36% (word 16), -0.88% (word 7) and -1.24% (word 27) at tt,
       slow and fast on the extracted int1

   * - R2
     - critical
     - Reading x2 while x1 carries the switched-capacitor sawtooth makes the decision depend on
       packet timing, up to 13 LSB.
     - Window of exactly four clocks with packets at the falling edges and INT2 in reset, then
       a freeze clock in which INT2 integrates the held x1; the comparator strobes after it.
     - tune bench prints x1 and x2 at every strobe
     - closed at tt: x2 is -x1 within 0.1 mV at every bit
   * - R3
     - high
     - Offsets referred to x2 exceed the quarter-LSB rule; ota2 had no offset budget.
     - Freeze scheme; offset budgets of 0.4 mV (ota1), 0.6 mV (ota2) and 1.5 mV (comparator).
     - tau_mismatch row, six samples
     - closed: tau_mismatch worst 2.74% over six samples
   * - R4
     - medium
     - With S_in open in power-down, each electrode's 47 nF recharges for 2.3 ms after a wake,
       about 1.9% FS against the settled source.
     - The convert bench compares the sinc2 of bs with the same window of the pin voltage.
     - function rows; ``tests/test_measure.py`` checks the weighting on a known ramp
     - closed at tt: function_typical -0.08% FS; weighting tested
   * - R5
     - medium
     - The noise budget left out ota1's noise gain of 1.5.
     - ota1 input devices of at least 500 um2 each; the noise bench prints ota1's block noise
       and the total.
     - noise row at 0 and 70 C
     - closed: worst 6.23 uVrms (slow, 70 C), ota1 alone 3.10 uVrms
   * - R6
     - high
     - A comparator decision of up to 100 ns spreads with abs(x2) and moves the DAC edges, an
       error that is not noise-shaped.
     - Decision within 10 ns at 1 mV (slow), t(1 mV) - t(100 mV) within 5 ns.
     - comparator bench (no row; the model carries it later)
     - closed: 3.39 ns at 1 mV (4.98 at slow), spread 0.80 ns
   * - R7
     - high
     - pd seen only through the synchroniser leaves ready high after a short pulse or with the
       clock stopped, and a search resumes with stale integrators.
     - pd clears the sequencer, SAR and ready asynchronously; every analog power-down control
       is raw pd OR the logic's state, made in kit cells.
     - wake bench: 0.3 T pulse, clock stopped in pd, pd mid-search
     - closed: ready margin 3.9 us and word_lost 0 at all three corners
   * - R8
     - high
     - On a 1 ms supply ramp with pd low, por releases near 0.8 V and a search stores a bad
       word as valid.
     - por puts everything into power-down and clears the flag; a wake needs a pd falling edge
       of an armed chip; pd must be high until VDD reaches 1.08 V.
     - wake bench: brown-out and 1 ms ramp with pd low, then a release that must search
     - closed: no wake on the ramp and the next release searches, at all three corners
   * - R9
     - high
     - A DAC level equal to FS puts the specified input at the loop's overload point.
     - DAC level 300 mV (Rdac1 = 2 Rin, C1 = 9.77 pF); convert runs at +0.9 FS.
     - function rows
     - closed with the function rows at every corner; full scale in ``doc/range.md``

   * - R10
     - medium
     - Synchroniser, settle and reset in series with a registered ready give 31.3 us for a
       warm wake.
     - Bias enabled and integrators held in reset by raw pd; settle counted from the
       synchroniser's edge; ready within five clocks.
     - warm_wake row
     - closed: warm wake 16.4 us at all three corners
   * - R11
     - medium
     - ota1's offset times its noise gain alone used the whole DC offset budget.
     - ota1 offset sigma within 0.4 mV, NMOS loads of at least 50 um2 with gm_n/gm_p within 0.35.
     - dc mismatch rows
     - closed: the DC rows read -0.69 to +0.16% FS at every corner and -0.36 to +0.33% FS
       over the mismatch samples (extracted int1)

   * - R12
     - medium
     - About 11,000 whole-circuit clocks over all runs at an unknown cost a clock.
     - One deck per DC level; CPU seconds a clock measured on the convert bench and reported;
       benches kept short.
     - CI wall time printed by ``.ci/run``
     - closed with C4; the clock's cost stays open under C1

   * - S1
     - high
     - The search keeps a bit when the reference wins, so it ends on the largest word below
       balance and rounds down by up to 1 LSB. A word found hot and reused cold then misses the
       6% limit by the resistor's drift.
     - The fixed part of Csc is 35.5 units instead of 36, so balance shifts by half a step and
       the search rounds to the nearest word. The cross-temperature case (word found at 70 C,
       tau measured at 0 C) is not run yet.
     - tune bench; cross-temperature tune run
     - closed: the ``drift`` bench gives -3.17% at slow and -2.47% at fast, against 6%

   * - S2
     - high
     - The datasheet asks only that pd stay high until VDD reaches 1.08 V. If por is still
       active then, the pd edge is ignored and the chip never wakes.
     - por has a maximum release time at every corner; pd must stay high for that time after
       VDD reaches 1.08 V. The wake bench ramps the supply in 5 us and releases pd at that limit.
     - wake bench, first wake
     - closed: por releases within 3.4 us at every corner and sample (C6); the wake bench releases pd 80 us after 1.08 V and wakes at all three corners
   * - S3
     - high
     - pd near the edge that writes the word and the flag can store a cleared word as valid.
     - The word is written on one edge and the flag on the next, with the word's write enable
       straight from a flop.
     - ``tests/logic/tuner_tb.sv`` (pd 1 ns either side of both edges)
     - closed: 103 checks pass in the logic testbench
   * - S4
     - medium
     - The forced wake and the pd mid-search step came after a completed search, when no search
       could run anyway.
     - The wake bench runs the forced wake and the aborted search before any search completes,
       then a full cold wake that must search.
     - wake bench, force_err and ready_margin_us
     - closed: force_err 0 and the aborted search stores nothing, at all three corners
   * - C1
     - critical
     - A whole-circuit clock cost 5.6 to 5.7 s of CPU alone: ngspice had lowered trtol to 1 for
       the whole circuit, and the 100 ns print step capped the quiet half clocks.
     - ``xtrtol=7`` and ``chgtol=1e-13`` in every whole-circuit deck, a 1 us step limit for
       convert, DC and wake. The tune figures move by less than 0.1 mV at x1 and 0.1% in tau.
     - convert's cpu_s_per_clock
     - open after three attempts: 0.81 to 1.14 s a clock alone at tt (convert, 1.31 ms) with the
       same count of iterations, against 1.0 s (``doc/failures.rst``)
   * - C2
     - high
     - The conversion stopped with 'timestep too small' at a falling clock edge at fast.
     - Newton's method overshot into NaN on a regenerating latch or during a start-up, with a
       step far longer than the circuit's own time constant (``doc/failures.rst``). The clock's
       edges have a corner at the logic's threshold, time grids hold the step short while the
       comparator decides, over the supply ramp and after the wake, and the comparator's outputs
       carry their 20 fF wire load.
     - every whole-circuit bench at every corner
     - closed: every whole-circuit run of ``signoff run signoff/rebtune.toml`` completed, at
       every corner and sample (extracted int1)
   * - C3
     - high
     - The comparator kicked x2 by 26 mV differential and 105 mV common mode on int2, and x2n
       fell to 32 mV.
     - A resistor-loaded preamplifier (gain about eight) between x2 and the latch, biased only
       while the comparator is clocked, with 250 fF holding its outputs.
     - ``kick`` bench on int2, comparator rows
     - open after three attempts: 1.57 mV at tt, 0.12 mV at slow and 2.68 mV at fast over
       x2 = +-0.3 V, against the plan's 1 mV; for x2 at full scale see F1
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
     - tune, tau_mismatch, tune_drift
     - closed: tau -1.28 to -0.39% over the corners and -2.31 to +0.56% over the
       samples, and the drift bench -3.17% at worst (extracted int1)

   * - C6
     - high
     - por released 62 us after 1.08 V at slow and tripped at up to 1.06 V (fs, 70 C).
     - Sensor on a resistor current, timer emptied when the supply collapses; rows por_release,
       por_trip (six samples at tt and slow), por_hold and por_static.
     - por bench, ``make crossings``
     - closed: release within 3.4 us, trip at most 0.878 V over the samples and 0.902 V at the
       worst crossing (schematic)
   * - C7
     - medium
     - The loop benches biased the amplifiers with an ideal 1 uA and a fixed capacitor.
     - The benches take their bias from the bias cell and judge the worse of bank words 0 and 31.
       The step response of the extracted int1 is printed.
     - loop1, loop2; ``step`` bench of ``signoff/int1.toml``
     - closed for the schematic: worst margin 66 degrees at fast; step overshoot 16.8, 15.0 and
       19.9% at tt, slow and fast on the extraction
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
     - closed: at least 164 mV over both corners and signs (``make range``, schematic)
