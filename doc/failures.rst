Design failures
===============

Each failure met while the first cut was built, with its cause and its fix. The runs named are
schematic runs at the typical corner unless a corner is given.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - failure
     - cause
     - fix
   * - The tuning bank moved half the charge the balance needs (ratio 0.0495 against 0.1 in
       a transient of ``cscbank`` alone).
     - A half bank that leaves a virtual ground takes its charge with it; only the half bank
       that arrives draws charge from the node. Each node thus sees one half bank a phase
       change, not two.
     - Each half bank is the full Csc(w) = C1(w)/10, from an 18.9 fF unit that includes its
       edge capacitance. The same transient then gave 0.0990 at w = 15 (0.1 less half a unit).
   * - The tuning bank's unused units floated, and their near plates followed the far-plate
       swing below ground.
     - Word switches on the near side left an unused unit's near plate open while its far
       plate moved 0.6 V.
     - An unused unit is shorted by a switch across it, so it holds no charge. The bank needs
       28 transistors instead of 48.
   * - The search ended about 0.6 LSB high (word 17 where 16 balanced) in the tune bench.
     - The DAC resistors' own capacitance delays their current by about 0.2 us. The reference
       window started on the reset release, with the current already flowing, but ended on a
       DAC edge, so it ran 0.2 us long.
     - The DAC reference is off in the reset clock too (frz is high in the reset and freeze
       clocks), so the window starts and stops on DAC edges and the delay cancels.
   * - The second integrator's time constant read 23% high after the search.
     - The fit used the integrator's output, and ota2's gain falls at the 0.4 V swing reached
       with the clock stopped, so its virtual ground moved.
     - The tune bench fits the voltage across each capacitor (output less virtual ground)
       against the voltage across its resistor, which holds whatever the amplifier's gain.
   * - The tuner logic stepped twice a clock under d_cosim (a search of 16 clocks).
     - An adc_bridge with two thresholds passes an unknown state between them, and Verilog
       counts both 0 to x and x to 1 as rising edges.
     - Every adc_bridge has one threshold, vdd/2.
   * - ngspice refused the compiled logic.
     - The Icarus 12 in /usr/bin writes a .vvp that the libvvp of ngspice (Icarus 13) refuses.
     - The Makefile uses the iverilog on PATH, which is Icarus 13.
   * - A whole-circuit clock cost about 6 s of CPU in the first runs.
     - A 20 ns print step also capped the time step, and reltol 1e-4 halved the steps at every
       clock edge; each of the 300 or so transistors costs about 7 us an iteration.
     - The benches use a 100 ns step and reltol 1e-3, the pin buffers and delay cells were
       removed, and the tuning bank was cut to 28 transistors. A clock still costs about 3.3 s
       of CPU alone and about 5.5 s with eight runs in parallel (convert bench, tt). Most time
       points sit in the first 12 ns after each clock edge, where the kit cells and the
       comparator switch.
   * - Whole-circuit runs stop with 'timestep too small' at a clock edge at some corners
       (convert at slow at 1.022 ms and at fast at 0.249 ms, dc_neg at fast at 0.667 ms).
     - The benches run at reltol 1e-3 to keep CI within its time. A rerun of the fast
       conversion at reltol 1e-4 passed the failing edge, with twice the time points. The node
       that fails to converge is not found yet.
     - Open: the affected rows are listed in ``signoff/pending``. The fix is at the cause (the
       stiff node at the clock edge), or reltol 1e-4 once the whole-circuit runs are cheaper.
   * - VCM wandered between -0.05 and 0.8 V in the first whole-circuit runs, and the OTAs
       latched with their outputs near VDD.
     - Unused bank units had their plate on VCM, so the integrator outputs drove up to 24 pF
       into the 0.75 MOhm VCM divider, which has 2 pF of decoupling.
     - Unused units are shorted instead (``c1bank``, ``c2bank``), which removes the VCM port of
       the banks. The search then ended on word 16 at tt with x2 equal to -x1 at every bit.
   * - The first search bit was decided with the amplifiers not yet biased.
     - Same cause as above: VCM, the amplifiers' common-mode reference, had not settled.
     - Fixed with the bank change above.
   * - The noise bench's ota1 alone read 8 V rms.
     - Holding the outputs on the inputs through inductors let the operating point settle in
       the amplifier's latched state (outputs near VDD, input pair off).
     - The outputs are held through a behavioural difference source and inductors, which sets
       the operating point to zero difference.
   * - ota1 mirrors missed their ratios in the first cut.
     - Narrow fingers shift VT, so devices of different finger widths did not mirror.
     - Every mirror and replica uses one finger width for each device type.
   * - The power-on reset released 62 us after the supply passed 1.08 V at slow, and on a
       1 ms ramp it released at up to 1.06 V (fs, 70 C), 20 mV under the minimum supply
       (``por`` bench at the corners and the crossings).
     - The sense node sat three PMOS drops below vdd, set by leakage currents. At ss and 0 C
       those currents are too small to move the node quickly, so the sensor lagged the supply.
     - The sensor now runs on a 2 MOhm rppd current while the reset is asserted: one PMOS gate
       drop and the detector's NMOS gate drop at a mirrored 2.5 times that current set the trip.
       It switches off at the release, as before. Trip 0.53 to 0.90 V over the corners and
       crossings, release within 3.3 us.
   * - A first resistor-current sensor with square devices and a 1:1 mirror tripped between
       0.30 and 0.69 V over the corners.
     - The detector switched in weak inversion, where both gate drops move about 2 mV/K and
       follow the process fully.
     - Devices of 4 um length and a 2.5:1 mirror put the detector in moderate inversion, which
       halves the spread and centres it at 0.74 V at tt.
   * - After the supply fell to zero for 5 us, the power-on reset stayed released on the next
       ramp (``por`` bench, brown-out case, tt). The first cut fails the same case.
     - The timer's 2 pF only discharged through the charge switch's drain junction and the
       2 MOhm resistor, so it still held 0.64 V when the supply came back. With the sensing off,
       nothing emptied it.
     - A diode-charged 0.1 pF node keeps the gate drive of a dump switch while vdd is gone, so
       the timer empties within 0.1 us of the supply falling below that node.
   * - A dump PMOS with its source on the timer left 0.18 to 0.24 V on it after 5 us, and
       por_n rose with the supply up to 0.45 V on the next ramp.
     - That switch stops conducting about a threshold above ground and discharges the rest
       through its subthreshold tail.
     - Replaced by the charge-held NMOS dump above.
   * - The static current of the power-on reset at fast rose from 2.6 to 7.6 nA with a dump
       switch of 0.5 by 0.5 um.
     - In this kit the longer NMOS leaks more at Vgs = 0 than a 0.13 um one at fast and 70 C.
     - The dump switch is 1 by 0.13 um and also serves as the timer's bleed, which replaced
       the separate bleed device. Static current 3.3 nA at fast.
   * - One of six mismatch samples of ``ota_char`` failed its swing sweep, so the offset row
       had no value.
     - The DC sweep started at -0.9 V of output difference, deep in saturation, and failed
       to converge at -0.465 V.
     - The sweep runs in two halves outward from zero to 0.45 V, past the widest swing
       (0.33 V at slow).
   * - The comparator kicked x2 by +87 mV common mode at each strobe and -103 mV at each reset
       at +0.9 FS, 18 mV of it differential, and x2n dipped to 68 mV. The comparator bench
       reported 0.84 mV because it drove x2 from 1 MOhm and 2 pF, not from int2. On int2
       (``kick`` bench, tt) the first cut gave 26 mV differential, 105 mV common mode and a
       low of 32 mV.
     - The StrongARM's input pair sat on x2. Its tail and drains swing rail to rail at each
       strobe and reset, and their gate charge went straight into ota2's output.
     - A resistor-loaded preamplifier (gain about eight) now sits between x2 and the latch, with
       250 fF on its outputs and a latch pair a sixth of the size. A clock-driven node keeps it
       biased only while the comparator is clocked, so power-down draws nothing more.
   * - With the preamplifier's outputs on 0.6 MOhm alone, the kick at x2 was still 5.6 mV
       differential with x2 at 0.3 V from the threshold (``kick`` bench, tt).
     - A fully tipped preamplifier leaves one output on its load resistor alone, and the latch
       kicks that node by about half a volt, which the input pair's gate-drain capacitance
       passes back to x2.
     - The loads are 150 kOhm at 4 uA and each output carries a MIM capacitor, which holds the
       kick at the preamplifier's outputs.
   * - Every tuned time constant read high (tune bench: +0.93% at tt, +2.66% at slow, +1.93% at
       fast), about 1.5% beyond the half step at slow.
     - The tune bench's fit left out the DAC resistors. After the release their current follows
       the virtual ground, which moves by up to 13 mV differential while ota2 swings 0.4 V.
       Measured against the resistors and capacitors of each corner (operating point and AC of
       the kit's devices), the search itself lands within 0.1 LSB of its balance at tt and
       slow, and the fit read R2 C2 1.4 to 1.9% high and R1 C1 0.2 to 0.6% high.
     - The fit takes every resistor's current into the virtual ground (``resistor_drive``)
       and has no free slope term. It now reads within 0.4% of the device values.
   * - With 600 fF on the preamplifier's outputs the ``kick`` bench stopped at tt with
       'timestep too small' on the reference node at a strobe (115.3 us).
     - Not found yet. The same bench runs to its end with 250 fF.
     - Open: the outputs keep 250 fF, and the kick over the whole range stays at 1.75 mV
       against 1 mV (``signoff/pending``).

   * - LVS of the first ``int1`` layout stopped before comparing: the schematic holds ideal elements, which can't be drawn (``xwsp``, ``xwsn``, ``xwxp``, ``xwxn``).
     - ``cells/int1.spice`` carries estimated wire loads as ``cparasitic`` lines, which stand in for the wiring that the extraction now gives.
     - ``make layout`` writes ``build/layout/int1.spice``, the cell without its estimated wire loads, and ``signoff/int1.toml`` compares against it. The loads leave ``cells/int1.spice`` when the whole circuit switches to the extracted ``int1``.
   * - A folded R1 unit (``rppd`` with 19 bends of 38.925 um) failed LVS at L = 800.92 um against 778.5 um.
     - The sign-off counts 2 w + ps of length at every bend, 2.9% over 19 bends, beyond its 1% tolerance.
     - Every 0.4 MOhm unit is folded three times with legs of 194 um (0.13% long in LVS, 0.04% short in the model), and the CMFB resistors 19 times with legs of 193.9 um.
   * - The kit's DRC found 361 Metal2 endcap enclosures of Via1 (M2.c1) in the first layout.
     - The Metal2 lead on each source and drain stripe started at the centre of its via.
     - The lead starts 0.15 um past the via.
   * - The kit's DRC found 42 TopMetal1 notches (TM1.b) in the C1 arrays.
     - The TopMetal1 strap that joins the rows of top plates ran 1.545 um from the units' own top plates, under the 1.64 um rule.
     - The strap is 1 um further out.
   * - The kit's DRC found the Csc units' MIM and Metal5 off the 5 nm grid (726 and 66 markers).
     - The schematic's 3.498 um unit and 2.458 um half unit are not multiples of 5 nm.
     - The layout draws 3.5 um and 2.46 um, which LVS accepts within 1% (0.11% more area, as Magic extracts them). The schematic keeps its sizes.
   * - In the first extraction, C1 gained 0.2 to 0.6 pF between its virtual-ground side and its output side, and Csc 40 to 210 fF between its near and far plates, depending on the word (2 to 6% of C1 and up to 17% of Csc).
     - The Metal4 tracks of the bank nets ran side by side at 0.6 um pitch down each column, and the tuning bank's nets ran on long, adjacent spines to switches placed above C1.
     - Grounded tracks lie between the signal tracks of every column, the tuning bank sits just below its switches, and rails and spines are spread to 1.0 and 1.2 um. The extraction then gives 139 to 245 fF on C1 (1.4 to 2.5%) and 36 to 139 fF on Csc (5 to 11%) over words 0, 16 and 31, still unmatched between the banks.
   * - The noise row failed on the block noise bench: ``bias``, ``vcm``, ``input_rc`` and ``ota1`` have no layout.
     - ``benches/noise.sp`` also measures ota1 alone and takes its bias, reference and input filter from schematic cells.
     - ``benches/noise_int1.sp`` runs the extracted ``int1`` alone, biased from the bench (1 uA, vref/2) and fed through the input filter's 0.2 MOhm ``rppd`` a side.
   * - The first step bench read 31% overshoot on the schematic, where ota1's phase margin is 76 degrees.
     - It measured the virtual-ground error, whose response to a current step carries the output pole as a zero.
     - The step bench measures the output's slope, which follows the closed loop: 10.7, 9.4 and 13.5% at tt, slow and fast on the schematic, 16.8, 15.0 and 19.9% on the extraction of the rerouted tuning bank (``signoff sim signoff/int1.toml step``).
   * - With the extracted ``int1`` in the whole circuit, the search ended on word 7 at tt and the tuned time constant read -15.9% (``signoff sim signoff/rebtune.toml tune --corner tt --samples 0``).
     - Every net of the tuning bank ran up to the left spines and back along the switch channel, beside the other units' rails, ph1 and the far plates. Each near plate thus saw its far plate and every unused unit, which follows the far plate, through 117 to 191 fF, and half a saw 11 fF more from ph1 (``python3 layout/balance.py`` on the extraction, words 0, 16 and 31). That is 12 to 23% of Csc, against 2 to 3% that C1 gained across it.
     - The tuning bank's rails stay in their own channel between the arrays and their switches, near plate nearest the arrays, far plate last and a grounded rail between every two. Each half's switches sit left of it, so that their pins drop past no array track. Dummy top plates drop to their own column, and a grounded Metal5 plane covers the near-plate tracks. The couplings fell to 35 to 44 fF, ph1 to 0.1 fF, and the search ended on word 14 (tau -2.7%).
   * - Each switch of the tuning bank still put up to 3 fF between a near plate and a unit.
     - A switch's source and drain pins, 0.51 um apart, dropped to their rails side by side, and Magic gives about 0.2 fF a micron at that spacing.
     - The drain pin of every bank switch is moved 1.2 um right along its Metal2 bar, with the same gap added to the next device. The near plate's rails run on Metal2 under a grounded Metal3 cover, and the near-plate switches come first in each row piece, so that no near-plate pin crosses a unit's rail. Near plate to far plates and unused units then gave 29 to 34 fF.
   * - C1 gained 139 to 245 fF across it, 55 fF more on one side than on the other at word 16.
     - The TopMetal1 straps that joined each row of top plates crossed every bottom-plate track, the dummies' leads crossed all tracks to reach the output track, and the banks' rails ran side by side in both channels, over long runs to the spines.
     - The top plates are joined down each column and by a bar above the array, dummies tie their plates locally, and every bank rail lies between grounded rails. C1 then gained 66 to 87 fF, within 9 fF between the sides.
   * - After the routing fixes, Csc still held 29 to 34 fF of wiring between its near and far plates (3.5% at word 16), and the search ended on word 14.
     - The near plates' TopMetal1 leads must cross the 0.6 um of Metal5 that the kit's cap_cmim draws round every unit, and the units' tracks still meet in the channel. Of those 29 to 34 fF, 5 to 10 fF is Magic's own coupling between the plates of a bare unit (0.149 fF for a 3.5 um unit, 0.571 fF for an 11.175 um one, in an extraction of one unit alone), which repeats the model's edge term and is left as it is.
     - ``cells/cscbank.spice`` trims the fixed part by the remaining 25 fF of real wiring: 34 units and a 1.445 um trim unit in place of 35 units and a half unit. On the extraction, Csc(w) less Magic's bare-unit term is then within 0.3% of the untrimmed schematic's at words 0, 16 and 31, and the tune bench ends on word 16 at tt (tau +1.0%), 7 at slow (+0.5%) and 27 at fast (+0.5%) (``signoff sim signoff/rebtune.toml tune --corner CORNER --samples 0``, extracted ``int1``).
   * - The kit's DRC found four kinds of error while the tuning bank was rerouted: TopMetal1 space (TM1.b), Metal4 notch and Via3 space (M4.b, V3.b), Metal5 enclosure of Via4 (M5.c1) and TopMetal1 width (TM1.a).
     - The pad of the outermost near-plate track came within 1.55 um of the half unit in the next column, whose PCell TopMetal1 runs 0.03 um past its MIM. Two risers of one net landed 0.43 um apart on one rail. The vias that tie the grounded Metal5 plane were also placed above its top row. The 1.445 um trim unit's PCell draws its TopMetal1 only 1.26 um wide.
     - The tracks start 0.15 um further left, the riser check refuses any two risers within 0.5 um unless they share one line, the top row has no tie vias, and the trim unit gets a TopMetal1 patch 1.645 um wide.
   * - A whole-circuit clock cost 3.5 s of CPU at tt with two runs on the machine (convert bench, first 0.45 ms: 226 accepted and 65 rejected points a clock, 4.4 Newton iterations a point, 89% of the time in device evaluation over about 350 PSP transistors).
     - Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit, and chgtol's default of 1e-14 C keeps the step short wherever a small gate switches. The 100 ns print step also capped the step in the quiet half clocks.
     - Every whole-circuit deck sets ``xtrtol=7`` before its analysis and ``chgtol=1e-13`` (``benches/harness.spice``), and convert, the DC benches and wake give ``tran`` a 1 us limit. The same 0.45 ms then took 66 accepted points a clock and 1.44 s of CPU a clock with eight runs on the machine (2.2 s with xtrtol alone). The tune bench keeps the 100 ns limit because its fit reads the dense waveform: with a 1 us limit its first time constant moved from -0.09 to -0.79%. The settings table below shows that the tune figures do not move.
   * - ``chgtol=1e-12`` took the search from word 16 to word 15 at tt (x1 at the last bit -16.8 mV instead of +1.7 mV).
     - Above about 1 pC, the charge of a whole switched-capacitor packet, the truncation error of the tuning bank's transfer is no longer checked.
     - Not used. 1e-13 C leaves every figure in place.
   * - Trapezoidal integration rang point to point by 30 to 60 mV on the comparator's latch outputs and the OR gates' outputs, and runs stopped at fast after 167 us.
     - Trapezoidal integration does not damp the stiff switching nodes of the kit cells and the latch.
     - Not used; the benches stay on Gear.
   * - Whole-circuit runs stopped with 'timestep too small' (always 'timestep = 1.25e-18, cause unrecorded', after about 1,000 iterations at the last point) about once in 300 to 1,000 clocks at every corner: at the falling clock edge, 2 to 4 ns after a rising edge while the comparator decides, and in the start-up.
     - Newton's method overshot on a regenerating latch and never recovered. With ``set ngdebug`` every failing run reports NaN in every node from the first failed point on, and the resistors' models warn that their voltages exceed vmax. A step much longer than a latch's own time constant (estimated at 0.1 ns for the StrongARM latch and 20 ps for the unloaded SR latch) lets an iterate run far from the solution and into NaN. The NaN stays however short the retried step, which fits a retry that starts from the failed iterate, so the step shrinks to the limit. The same stop came with the logic as XSPICE gates (synthesised by yosys) in place of d_cosim, and in a deck with no XSPICE device at all, whose logic outputs were replayed by PWL sources. The earlier trials (itl4 up to 100, maxevtiter, delmin, gmin, abstol, vntol, KLU, first-order Gear, reltol 1e-4, trtol 1, bridge delays and edges, digital buffers, real_to_v bridges, a clock-gated comparator output, rshunt, nodedamping) change where a run stops, not whether it does.
     - Four changes. The bench clock's edges have a corner at half the supply, where the logic's input bridge switches. A time grid of unconnected pulses puts a breakpoint every 0.5 ns from 1.5 to 5 ns after each rising edge (``benches/clock.spice``), so the step restarts at 50 ps while the StrongARM latch decides. The comparator's outputs carry their estimated wire load to the DAC and the logic, 20 fF each (``cells/rebtune.spice``), which the schematic had left out and which slows the SR latch about tenfold. A second grid puts a breakpoint every 0.1 us over the supply ramp (``benches/supplies.spice``). The 0.5 ns grid alone left 2 stops in 33 whole-circuit runs, both at fast while q switched (dc_neg, dc_pos), and the wire load passed both. A 1 ns grid with the wire load stopped 3 runs in 10: two tune samples 3.25 ns after an edge, and convert at slow at 1.97 us on the supply ramp, with 0.3 us steps at 0.43 V. Without a grid, the tune bench at tt also decided its first trial wrongly at x2 = +0.75 mV: a step longer than the latch's time constant can flip the sign of the growing mode, so the search ended at word 15 where the 0.5 ns grid, and a 0.25 ns grid, give word 16.
   * - The power-down current at fast rose to 493 nA (wake bench), against the stretch row's 100 nA.
     - In a power-down transient at fast (1.32 V, 70 C) the comparator alone drew 318 nA. Its preamplifier was kept on by a node that each strobe charged and a chain of four long NMOS leaked away. The chain's gates sat at vdd, and their 24 um2 of thin oxide pass about 147 nA of gate current at fast, half of which flows out through that node and held it at 0.17 V. The reference switch then stayed half on, with 56 nA in the reference and twice that in the preamplifier.
     - The comparator has a sleep input, driven by the power-down of the bias cell (``biaspd``), which opens the reference switch. The charged node, its 1 pF capacitor and the leak chain are gone.
   * - The comparator's offset row had no value: 6 of 12 mismatch samples stopped with 'wrong decision at strobe 6' (``signoff run``, tt).
     - The comparator bench checks the sign of every decision, including those at +-1 mV, and a sample whose offset exceeds 1 mV decides those the other way.
     - The offset and hysteresis ramps have a bench of their own, ``comparator_offset``, which the offset row uses with its twelve samples: sigma 0.995 mV (``signoff sim signoff/rebtune.toml comparator_offset --samples 12``).
   * - The model read 0.56% FS above the whole circuit at +0.35 FS at fast (model_dc).
     - At fast the tuning bank's off switches leak about 1.2 nA more into int1's n-side virtual ground than into its p side. While the loop converts, the far plates of one half bank rest at vref and those of the other at vss, so the two halves leak in opposite directions. The input moves by about -1.1 mV, most of the -0.55% FS that dc_zero reads at fast.
     - The model bench reads both virtual grounds' leakage in a held converting operating point (``benches/model_dac.sp``) and the model adds it to each integrator; the two agree within 0.011% FS. The circuit is unchanged: parking both half banks' far plates at one level while converting would remove the offset.
   * - The model bench's OTA swing sweep, with the outputs held, did not converge on ota1's low side and took about 250 s.
     - A closed-loop DC sweep through the holds is stiff near the rail.
     - An open-loop input sweep of +-3 mV on the OTA's load, about 6 s; the swing is where the incremental gain has fallen 40 dB.
   * - The DAC lag read at the driver was swamped by the resistor's own capacitance charging.
     - The driver's node sees the whole distributed capacitance, not the current that reaches the virtual ground.
     - Copies of Rdac1 and Rdac2 on a second DAC, with the current taken at the virtual-ground end.
   * - A model bench run exited with 'no r2_n_q1' in one fault run at fast.
     - ngspice's gmin-stepping note landed inside a printed figure's line.
     - The bench keeps ngspice's standard output and error apart and checks both for errors, with tests.
   * - At +-1.03 FS through the electrode model, x2p or x2n came within 27 mV of ground at slow and 51 mV at fast (``make range``), against 150 mV for ota2's output devices.
     - The second integrator's gain sets x2's swing, and the loop needs only its sign.
     - R2 and Rdac2 are 2.5 times as long (2.5 MOhm and 8.33 MOhm), which lowers int2's gain to 0.4 and keeps the DAC ratio. On copies of the range decks a factor of 1/0.6 gave 135 mV at slow, +1.03 FS, and a factor of 2 gave 187 mV there and 159 mV at fast, -1.03 FS. The factor of 2 was then put in the design, and ``make range`` read 134 mV at fast, +1.03 FS, the one case the copies had not run (CI run of commit 631fd4e). A factor of 2.5 gave 164 to 196 mV over both corners and signs, and it is adopted: int2's nominal time constant is now 2.5T, and the tune fit holds int1 to 2T and int2 to 2.5T (``rebtune/post.py``). After the change the tune bench read tau2 -0.36% and word 16 at tt, as before. The OTA loads in the loop1, ota_char and model benches, the DAC loads in the comparator, dac and model benches, and the kick bench's x1 step follow, the last raised so that x2 still reaches +-0.3 V. ota2's phase margin fell from 70.7 to 65.3 degrees at tt, because the longer resistors load the virtual grounds less, and the DAC outputs' edge match at slow rose from 0.87 to 1.87 ns (limit 2 ns), because Rdac2's own capacitance slows the DAC2 edges.
   * - The power-down current at fast was still 200 nA with the comparator asleep (wake bench), against the stretch row's 100 nA.
     - A power-down transient at fast and 70 C with a probe in each block's supply read 29 nA in int1, 12 nA in int2, 26 nA in the comparator, 15 nA in the DAC and 94 nA in the 24 kit cells between the logic and the analog blocks. In power-down each amplifier's bias line floated a little below vdd on its reference diode (1.23 V on ib1), so the amplifiers mirrored the off sink switch's leakage. The rest is the subthreshold and junction leakage of minimum-length devices: 1 to 4 nA each at fast and 70 C, spread over the comparator's logic, the DAC drivers and the kit cells, with 6.7 nA in each double-strength buffer.
     - A PMOS switch in the bias cell parks ib1 and ib2 at vdd in power-down, and one in the comparator parks its reference line in sleep (18 nA less). The word and pin lines use single-strength buffers and inverters (26 nA less). The wake bench then read 151 nA at fast. The row stays open (``signoff/pending``): what is left has no single source, and the tuner logic's own 215 kit cells, which d_cosim does not simulate, would add to it.
   * - The ota1_offset row had no value in CI after R2 was doubled: two of six mismatch samples at tt stopped the ota_char bench's output sweep with 'Timestep too small' at its first points (``signoff run``).
     - On the lighter 2 MOhm load the held loop needs more Newton iterations at the start of the sweep than the default limit of 50 for a DC sweep point.
     - The bench allows 200 (``itl2``). Both samples then completed, and sample 1 and the tt run read the same figures as before to nine digits.
   * - A clean clone of commit 770c081 ran ``.ci/run`` in 4,888 s on an eight-core machine, against 2,797 s on another. Its faults stage took 1,078 s.
     - The planted fault ``int2_r2_decimal`` reran the whole model bench at every corner, and 748 s of each model run was the whole circuit at one DC level for the model's DC agreement, which the fault does not touch. Every whole-circuit run also spent 80 us, 17 clocks, between the supply ramp and the wake, because the benches waited as long as the datasheet asked the host to, although the power-on reset releases within 3.4 us.
     - The DC agreement has a bench of its own, ``model_dc``, with its own block runs, so the fault reruns the block runs and the model alone. The host waits 8 us after the supply passes 1.08 V (datasheet; ``por_release`` rows at 8 us), and the wake bench's first, forced wake releases pd 8 us after the slow corner's supply passes 1.08 V. The other whole-circuit benches still release it at 80 us: released 17 clocks earlier, one CI run stopped (next row). The cost table below gives CI's wall time before and after.
   * - With pd released 8.6 us after the supply passes 1.08 V, 17 clocks earlier than before, dc_pos at fast stopped in CI with 'timestep too small' at 501.002 us (timestep 1.25e-18, cause unrecorded, 1,010 iterations at the last point), 2 ns after the rising edge of clock 128, while converting (commit 3ae73d8). Run again from a copy of its run folder, the deck stops at the same point, and so it does with ``itl4=40``.
     - The latch's stop described above: the 0.5 ns grid and the wire load make it rare, not impossible, and moving every clock edge against the loop's state draws each run anew. The decks with the 80 us wait (commit 770c081) run to their end at every corner and sample.
     - The conversion, DC, range, tune and forced-wake decks release pd at 80 us again, 75 us after the slow corner's supply passes 1.08 V, as in commit 770c081, and the 17 clocks a run, about 900 clocks or 1,900 s of CPU in CI, are not saved. The wake bench keeps its first release 8 us after 1.08 V, and the datasheet's host wait stays at 8 us.
   * - At fast and 70 C the resting tuning bank puts an input offset of -1.7 mV (-0.85% FS) on the first integrator, and common mode converts to a differential input at -54 dB with balanced leads (``electrode`` bench, extracted int1), against -85 dB at tt. Referred to the input, ripple on VREF reaches 70 dB below itself at 50 Hz and 6 dB above it at fs/2 (``supply`` bench, tt).
     - Between searches the bank rests in ph1: half bank a holds its far plates on VREF and its near plates on sn, half bank b its far plates on VSS and its near plates on sp. VREF thus drives about 1 pF into one virtual ground alone, and at fast the off unit switches of half b leak about 0.4 nA each from sp into their far plate at VSS, while those of half a, with 0.3 V less gate drive, barely leak. With both phases low in the same benches (a copy of the deck) the offset fell to 0.04 mV and the balanced conversion to -94 dB.
     - Fixed with the redraw of int1 for the chopped first stage. While the loop converts both phases are now low (an inverter on sinopen and a three-input NOR on each phase), and a PMOS switch in each half bank, on while int1's tune input is low, parks the near plates on their far plates at VREF, so no unit holds charge and nothing floats. Each virtual ground then sees two off near switches from plates 0.3 V above it, alike on both sides. Holding both phases low without the park had left the near plates floating and loop1's operating point failed. With the park (``signoff sim`` of the block benches on 2026-12-21, extracted int1): balanced conversion at 50 Hz -92.8 dB at tt and -92.0 dB at fast, -78.9 to -62.3 dB over six samples at tt; VREF rejection at 50 Hz 108 dB at tt against 70 dB; int1's chopped offset bench reads 0.0003 uV at fast without mismatch (schematic, 4 kHz), where the resting bank gave 35 uV at tt.
   * - The whole-circuit decks still cost 2.1 to 2.3 s of CPU a clock on the machine of this release, with three to five other runs on it (convert, tt), against 0.81 to 1.14 s for the same deck on another machine.
     - The Newton iterations are the same on both machines (119,453 for the convert deck of commit 770c081); about 85% of the CPU is the evaluation of the 370 PSP transistors, and the rest the solution of the 1,300-node matrix.
     - Not cut further. KLU solved the matrix of 0.55 ms of dc_zero at tt in 51 s against 71 s, with the same 55,353 iterations, time points and bits, and the tune bench kept its words and time constants at all three corners; but in CI the wake bench at fast then stopped with 'timestep too small' at 200.224 us, 5 ns after a clock edge in the cold wake, where the same deck without KLU runs to its end with the figures of the deck before. KLU was taken out again. A step limit of 2 or 4 us instead of 1 us changed nothing, because the step is set by the clock's edges and the comparator's time grid. Keeping that grid through the search alone stopped 3 of 5 DC runs with 'timestep too small' in conversion (tt, fast, and fast at +0.7 FS), so it stays on every clock. xtrtol 15 or 30 and reltol 2e-3 took 11.6%, 13.6% and 11.1% of the iterations off the same 0.55 ms; they loosen the accuracy of every whole-circuit figure and would still leave CI above 60 minutes on this machine, so they were not taken.
   * - The first leakage bench took 9 to 11 minutes a corner: it ran the wake and the search at transistor level on 183 kit cells, about 18,000 Newton iterations at 30 ms each, to store each word.
     - The bench only needs the sleeping state. In power-down pd's asynchronous reset holds every flop but the word register and its flag, and the arming latch is transparent.
     - The bench sets the six flops' slave latches by initial conditions (``.ic`` on the nodes at Q's level and its complement), finds the operating point with them held, and lets the logic settle for 2 ms. It fails if the operating point falls back on a transient one, if the register does not read the word with its flag at the end, or if the current still moves. With the search the bench had read 29.6 and 29.9 nA at tt, 2.22 and 2.19 nA at slow and 919 and 950 nA at fast for words 0 and 31; set this way it reads the same within 0.8%, in about 30 s a corner.
   * - Ripple on vdd reaches the input through S_in's gate: 107 dB below itself at 50 Hz on the extraction against 142 dB on the schematic (``supply`` bench, tt).
     - In the drawn int1 the wire of tuneb, the input switches' gate at vdd, couples 16.7 fF into r1p and 1.2 fF into r1n, and S_in's on-resistance moves with vdd, most at slow, where its gate drive is least.
     - None needed at these figures; the redraw of int1 should route tuneb alike to both sides.
   * - With ota1 chopped at its gates and at the pair's drains alone, chopping took int1's offset only to half: sigma 87 uV against 176 uV unchopped over six samples, referred to the input (``offset_chop``, schematic, tt, 4 kHz), and 35 uV without mismatch.
     - The load stacks carry the first stage's bias under the cascodes, outside both choppers, so their mismatch, about half of ota1's offset, stayed at DC. The 35 uV without mismatch was the resting tuning bank's leakage (G1, above).
     - A third chopper swaps the loads. Between each cascode and its stack it left -38.6 to 27.4 uV, because the cascodes' own mismatch stayed outside: cascodes of sixteen times the area took the worst sample from -38.6 to 1.4 uV. Placed between firstp/firstn and the cascodes' drains, so that cascode and stack are swapped together, it left -10.3 to 25.6 uV. Its switches carry bias alone, and the pair's chopper carries the signal, so the crossed phase keeps the integrator's sign (E1).
   * - The worst of those samples still read 25.6 uV, against the plan's 20 uV.
     - The drivers' offset is not chopped and reaches the input divided by the first stage's gain. Drivers of sixteen times the area took that sample to 6.1 uV, while larger current sources or smaller switches moved it by less than 2 uV, so charge injection is not what is left.
     - The drivers are 5.4/8 um, four times the area: 12.4 uV for that sample, -6.6 to 12.4 uV at tt and -3.8 to 10.4 uV at slow over six samples (schematic, 4 kHz). They cost loop1 7.5 degrees at fast (65.7 to 58.1), and a nulling resistor of 68 kOhm instead of 52 kOhm gave back 60.7 degrees on the schematic (52.0 degrees at 84 kOhm, 38.2 at 104 kOhm and 46.3 at 39 kOhm). On the extraction at 8 kHz the residual reads -18.2 to 10.6 uV at tt and -16.6 to 10.5 uV at slow, the injection mismatch that would give it 1.4 fC at most (``signoff sim`` of the block benches on 2026-12-21).
   * - ota1's flicker corner read 1.32 to 1.54 kHz over the three corners at 0 and 70 C (``noise_chop``, extracted int1), above a third of the planned fs/64 = 4 kHz.
     - The pair's 1000 um2 holds its flicker noise low, but its white floor is low too: 27.6 nV/√Hz at tt.
     - The logic chops at fs/32 = 8 kHz, still a multiple of fs/128, so every odd harmonic of the chopped offset falls on a zero of the sinc2 filter; a third of it is 2.67 kHz. The chopped estimate reads 3.28 to 4.07 uVrms against 5.0 to 6.2 unchopped.
   * - ota_char's operating point failed at tt once the chopper switches sat between ota1's inputs and the pair's gates.
     - The deck asked for an absolute current tolerance of 1 fA, which the switches' off leakage never met in gmin or source stepping.
     - The deck uses the default of 1 pA. ota1's noise reads 2.7987 uVrms at tt against 2.798 before, and the offset sigma of six samples 0.166 mV.
   * - One of the supply bench's six mismatch samples lost its operating point after the changes above, and its transient fallback did not settle.
     - Gmin stepping failed, and source stepping met a singular matrix at R1's midpoint in int1.
     - Nodesets on the bias lines (0.8 V) start the operating point near its answer, and every sample converges. With nodesets on the DAC ends at 0.3 V as well, where they never sit, another sample failed instead.
   * - The drawn int1 held 172 Metal5 spaces of 0.21 um beside lines wider than 0.39 um, under the kit's 0.24 um (M5.e), and signoff's drc passed it.
     - The grounded Metal5 plane over the Csc tracks lay at the plain minimum space (M5.b, 0.21 um) from the far plates' columns and bar. Both are wider than 0.39 um. The kit's KLayout deck tests M5.e, and every other wide-line space rule (M1.e, M1.f, Mn.e, Mn.f), as the separation of a metal from its own wide part, which finds a space beside a narrow line but none between two wide ones.
     - The plane keeps 0.24 um from the far plates (``layout/int1.py``), and ``make wide-space`` (``layout/wide_space.py``) checks those rules on int1 in ``make test``: no space under any of them. A planted copy with the 0.21 um plane fails it (``tests/faults/int1_plane_space.patch``). The extraction's wiring went from 11,002 to 10,934 fF (``signoff run signoff/int1.toml --only drc,lvs,pex``).
   * - With the plane moved, the wake bench at fast stopped in CI with 'timestep too small' at 24.4397 us (timestep 1.25e-18, cause unrecorded, 1,010 iterations at the last point), 2.2 ns after a rising clock edge, three clocks into the forced wake. Run again from a copy of its run folder it stops at the same point, and so it does with ``itl4=100``.
     - The latch's stop described above: the extraction's 68 fF less wiring draws the run anew, and the 0.5 ns grid makes a stop rare, not impossible. Every other whole-circuit deck of that CI run ran to its end.
     - The wake bench's grid puts a breakpoint every 0.25 ns from 1.25 to 5 ns after each rising edge (``benches/wake.sp``); the other decks keep the 0.5 ns grid. The bench then runs to its end at tt, slow and fast with the figures of the run before (cold wake 138.03 us, warm wake 16.39 us, words 16, 7 and 27, 162.8 nA at fast), in 142,700 to 146,100 Newton iterations a corner against 106,500 to 107,800 (``signoff sim signoff/rebtune.toml wake --corner tt,slow,fast``). ``reltol=5e-4`` also took the first 120 us past the stop.


Chopped first stage
-------------------

With chop_en high the choppers switch half a clock after a DAC edge, every 16 clocks. Each
hazard below was read from x1, the virtual grounds and ota1's internal nodes over several chop
periods at slow and fast, in copies of the ``convert_chop`` deck that also save ota1's nodes
(extracted int1, +0.9 FS through the electrode model, 2026-12-21); ``doc/chop_waveforms.png``
shows x1 and the virtual grounds from the CI run of 2247d95 (``make chop-plot`` draws it
afresh).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - hazard
     - what the runs show
   * - The chopper folds the virtual grounds' content at odd harmonics of f_ch into the band.
     - Between the input chopper and the output chopper the virtual grounds' difference is
       multiplied by the square wave twice, so it returns to itself except within the pair's
       own bandwidth and the 50 ps or so at each edge when both phases are off or both on. The
       chopped conversion reads -0.058, -0.113 and -0.038% FS at tt, slow and fast, beside
       the unchopped rows of the same run (``function``).
   * - The chopped first-stage node slews at each chop edge.
     - The pair's drains swap between firstp and firstn, which stand up to 42 mV apart at slow
       and 66 mV at fast while x1 swings. Their difference reverses within about 50 ns (up to
       1.8 V/us at fast), and firstp - firstn dips towards zero for the crossing and returns
       within 0.3 us, long before the next strobe 1.95 us later. Across a chop edge x1's mean
       over 8 strobes steps by 37 mV rms at slow, as it does across any strobe (39 mV rms).
   * - Charge injection at the virtual grounds.
     - sp - sn steps by 0.75 mV at fast and 1.1 mV at slow at a chop edge and settles within
       0.3 us, against 4.5 mV after a DAC edge. Its DC part is in the residual offset of
       ``offset_chop``: at most 18.2 uV over twelve samples at tt and slow, which would need
       1.4 fC of injection mismatch.
   * - x1's ripple at full scale.
     - The whole-circuit runs carry no mismatch, so their x1 holds the systematic offset
       alone: x1 at the strobes averages -112.8 and -100.6 mV over the two chop phases at
       slow and -104.4 and -108.7 mV at fast, differences within the spread of the modulator's
       own pattern over 17 chop edges. With mismatch, the plan's estimate 1.5 Vos T_ch / (4 R1 C1)
       gives 3 mV at 8 kHz for three sigma of ota1's offset (0.5 mV), against x1's swing of
       300 mV at +0.9 FS; in ``offset_chop`` x1's ripple is 0.46 to 1.34 mV with its gain of
       3.5.

Simulation settings
-------------------

Each setting was added to the tune bench at tt alone and compared with the first cut's settings
(Gear, reltol 1e-3, trtol lowered to 1 by ngspice, 100 ns step limit). The runs were made with
the first-cut comparator and the schematic int1, six to nine runs on the machine, and read by
the first cut's fit. The convert figures are from the full sign-off runs.

.. list-table::
   :header-rows: 1

   * - settings
     - tune word
     - x1 at the last bit (mV)
     - tau (%)
     - CPU of the tune run (s)
   * - first cut
     - 16
     - 1.75
     - 0.93
     - 201
   * - xtrtol 7
     - 16
     - 1.68
     - 0.96
     - 131
   * - xtrtol 7, chgtol 1e-13
     - 16
     - 1.63
     - 1.03
     - 73
   * - xtrtol 7, chgtol 1e-12 (not used)
     - 15
     - -16.8
     - -1.84
     - 78

The typical conversion gave -0.08% FS in the first cut's CI run and -0.077% FS with the new
settings, the preamplifier and the extracted int1 (``signoff run signoff/rebtune.toml``).

The time grid and the comparator's output wire load were compared the same way, on the
preamplifier comparator and the extracted int1, each with xtrtol 7 and chgtol 1e-13, two to
eight runs on the machine (``signoff sim signoff/rebtune.toml tune --corner tt`` and copies of
its deck). The first trial of the search sees x1 = -0.86 mV and x2 = +0.75 mV in every row. The
decision on that strobe differs without a grid, and the finer grids agree with each other to
0.01 mV, so the rows without a grid are the wrong ones.

.. list-table::
   :header-rows: 1

   * - settings
     - tune word
     - x1 at the last bit (mV)
     - tau (%)
     - CPU of the tune run (s)
   * - no grid
     - 15
     - -10.09
     - -2.30
     - 57
   * - no grid, 20 fF on q and qb
     - 15
     - -10.09
     - -2.30
     - 62
   * - grid every 0.5 ns from 1.5 to 5 ns
     - 16
     - 9.08
     - -0.39
     - 63
   * - grid every 0.25 ns from 1.5 to 5.25 ns
     - 16
     - 9.08
     - -0.39
     - 88
   * - grid every 1 ns from 1.5 to 4.5 ns, 20 fF on q and qb (used)
     - 16
     - 9.08
     - -0.39
     - 64

The typical conversion gave -0.0765% FS with the 0.5 ns grid and -0.0765% FS with the grid
and the wire load (convert, tt). On the first 0.45 ms of convert at tt, with two runs on the
machine, the 0.5 ns grid cost 140 s and the 1 ns grid 106 s of CPU.

Simulation cost
---------------

Whole-circuit runs in the CI run of 2026-12-20 (``.ci/run`` on eight cores, commit bedafdd),
with eight runs on the machine and one or two more beside them, on the extracted int1 with the
time grids and the comparator's wire load.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - clocks a run
     - CPU a clock (s)
     - CPU in all (s)
   * - convert
     - 3
     - 335
     - 1.5 to 1.6
     - 1,584
   * - dc_neg, dc_zero, dc_pos, with six samples each at tt
     - 27
     - 335
     - about 1.5
     - 13,886
   * - tune, with six samples at tt
     - 9
     - 56
     - about 1.7
     - 845
   * - wake
     - 3
     - 407
     - 1.2
     - 1,445
   * - drift (two searches and two forced wakes at slow and at fast)
     - 8
     - 56
     - about 1.5
     - about 1,000

This is about 18,800 s of CPU, 39 minutes on eight cores; the whole CI run took 2,670 s. The
model's whole-circuit runs come on top (one DC level at each corner, about 1,500 s). Nothing in
these runs produces no figure: each DC run spends 20 clocks before the wake, 36 in the search,
16 settling and 258 in the sinc2 window.

The typical conversion alone on the machine (``signoff sim signoff/rebtune.toml convert --corner
tt``, 335 clocks, ``rusage all``), one run after the other on 2026-12-20:

.. list-table::
   :header-rows: 1

   * - circuit
     - accepted points
     - rejected points
     - Newton iterations
     - load time (s)
     - CPU (s)
     - CPU a clock (s)
   * - commit 788ab7c (R2 = 1 MOhm)
     - 32,926
     - 1,653
     - 119,918
     - 255
     - 311
     - 0.93
   * - commit 631fd4e (R2 = 2 MOhm)
     - 33,055
     - 1,872
     - 119,570
     - 219
     - 271
     - 0.81
   * - commit 183ae8a (R2 = 2.5 MOhm), 1.5 hours later
     - 33,081
     - 1,878
     - 119,447
     - 313
     - 382
     - 1.14

Every run takes the same number of iterations within 0.4%, and only the time spent in device
evaluation for each moves. The deck of commit 788ab7c had cost 1.15 s a clock alone earlier
that day, so this figure follows the machine's own speed by up to a quarter, and the row stays
open in ``signoff/pending``.

CI's wall time in this release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a clean clone with an empty HOME, on eight-core machines of one kind (the
machine of this release). The spec and faults stages are signoff's own times from
``report.json``; the rest is the tests, the logic testbench and int1's sign-off.

.. list-table::
   :header-rows: 1

   * - run
     - wall (s)
     - spec stage (s)
     - faults stage (s)
   * - commit 770c081
     - 4,888
     - 3,707
     - 1,078
   * - CI run of 2026-12-21, commit 44752fd
     - 4,814
     - 4,343
     - 358
   * - the same circuit and benches with these documents, commit 62736e1, the same figures
     - 4,705
     - 4,278
     - 355
   * - CI run of 2026-12-21, commit 2247d95, with the chopped first stage
     - 5,168
     - 4,838
     - 235
   * - the same circuit and benches with these documents, commit 8c4ba20, the same figures
     - 4,478
     - 4,042
     - 372

The faults stage fell by 720 s: ``int2_r2_decimal`` reruns ``model`` alone, 2.6 to 3.2 minutes
a corner. The spec stage rose by 636 s. It now holds the electrode, supply and leakage benches
and a second set of block runs in ``model_dc``, and it ran without KLU and with the 80 us wait,
as before; the rest of the difference was not measured, and is likely the machine, whose
whole-circuit clock moved by up to a quarter from run to run (table above). Each bench's runs in the CI run of 44752fd, the wall
time of each run summed (ngspice's elapsed time, or the command's for command benches, which
run up to three simulators at once):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - whole-circuit clocks a run
     - run time (s)
   * - dc_neg, dc_zero, dc_pos, with six samples each at tt
     - 27
     - 335
     - 21,900
   * - model_dc (whole circuit at +0.35 FS beside its block runs)
     - 3
     - 335
     - 2,627
   * - convert
     - 3
     - 335
     - 2,275
   * - wake
     - 3
     - 407
     - 1,925
   * - tune, with six samples at tt
     - 9
     - 56
     - 1,462
   * - model (the search, the block runs and the model)
     - 3
     - 56
     - 859
   * - drift (two searches and two forced wakes a corner)
     - 2
     - 162
     - 801
   * - comparator_offset, with twelve samples at tt
     - 12
     -
     - 707
   * - supply (new), with six samples at tt
     - 9
     -
     - 336
   * - electrode (new), with six samples at tt
     - 9
     -
     - 115
   * - leakage (new; Yosys and two power-down runs a corner)
     - 3
     -
     - 105
   * - the other block benches, flow and logic
     - 50
     -
     - 1,143

The runs sum to 34,250 s, 71.4 minutes on eight workers, and the spec stage took 72.4 minutes:
the stage is the runs packed onto the cores. The whole-circuit decks run about 13,400 clocks,
93% of the time, at about 2.4 s a clock with eight runs on the machine (convert at tt: 2.19 s
a clock, 119,447 Newton iterations). The three new benches take 556 s of run time, about 70 s
of the stage. For 45 minutes in all, the spec stage would have to stay within about 40 minutes,
which needs about 1.3 s a clock: the cost of the same decks on the other machine (0.81 to 1.14 s
a clock alone). What is left is the whole-circuit clock on this machine (``clock_cost`` in
``signoff/pending``, with the attempts), and the 27 DC runs are the specification's rows with
their mismatch samples. A machine 1.8 times slower than this one would be at the hard limit of
120 minutes, and the CI machine of the run of 3ae73d8 ran as fast as this one (3,972 s, with
one DC run stopped early).

The chopped first stage was costed at this rate before its benches were added. Its devices
(twelve chopper switches, two park switches in the tuning bank, and four kit cells or cell
changes at the top, 26 transistors on about 414) sit in every whole-circuit deck, about 6% of
each clock's device evaluation. Chopping itself costs few steps: the chopped conversion at tt
took 120,055 Newton iterations and 33,195 time points, against 119,447 and 33,081 for the
unchopped deck of commit 183ae8a (hand-run copies of ``convert_chop``, extracted int1,
2026-12-21, 765 to 795 s of CPU a corner with six to eight runs on the machine).

.. list-table::
   :header-rows: 1

   * - new bench
     - runs
     - whole-circuit clocks a run
     - estimated run time (s)
   * - convert_chop (``function_chop`` at every corner)
     - 3
     - 335
     - 2,400
   * - offset_chop (int1 alone, six samples at tt and slow)
     - 12
     -
     - 300
   * - noise_chop (two .noise runs a corner and temperature)
     - 6
     -
     - 100
   * - loop1_extracted (AC, both phases and end words)
     - 3
     -
     - 60
   * - the 6% more devices in the existing whole-circuit decks
     -
     -
     - 1,900

That is about 4,800 s of run time, ten minutes of the spec stage on eight workers, so CI was
expected near 90 minutes on this machine, against the 60 minutes that it must keep. In the CI
run of 2247d95 the runs summed to 38,284 s against 34,250 s: the four new benches took 2,685 s
(convert_chop 2,208 s, offset_chop 391 s, loop1_extracted 51 s, noise_chop 35 s) and the
existing ones 1,350 s more, the DC runs 22,892 s against 21,900 s. The spec stage took 4,838 s
and the whole run 5,168 s, 86 minutes, and the next run of the same circuit 4,478 s, 75
minutes, with nothing else on the machine. Both miss the 60 minutes, as the runs before them
did (E5 in ``doc/design_review.rst``, ``clock_cost`` in ``signoff/pending``).
