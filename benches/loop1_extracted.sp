Loop gain of ota1 on the drawn int1's wiring capacitance, both chopper phases, the bank's end words

* feed the supply, the reference and the bench levels
vsupply vdd 0 {vdd}
vsense vdd otavdd 0
vreference vref 0 {vref}
vlevel level 0 {vref/2}
vcommon common 0 {vref/2} ac 0

* bias from the bias cell, ib2 loaded by ota2's reference diode
xbias vdd 0 0 ib1 ib2 bias
vbias ib1 ib 0
xotatwo ib2 ib2 vdd vdd sg13_lv_pmos w=3.4u l=4u ng=8 as=1.156p ad=1.156p ps=7.48u pd=7.48u

* place the amplifier, its choppers held in a phase set by alter below
vstraight straight 0 {vdd}
vcrossed crossed 0 0
xota inp inn outp outn common ib straight crossed otavdd 0 ota1

* break the loop at the inputs by double injection
* A series voltage and a shunt current are injected in turn, with opposite signs
* on the two sides. Neither carries DC, so the operating point does not move.
vprobep inp vgp dc 0 ac 1
vproben inn vgn dc 0 ac 1 180
iprobep 0 vgp dc 0 ac 0
iproben 0 vgn dc 0 ac 0 180

* integrate on the banks, word set by alter below
vword word 0 0
vwordb wordb 0 {vdd}
xbankp vgn outp word word word word word wordb wordb wordb wordb wordb vdd 0 c1bank
xbankn vgp outn word word word word word wordb wordb wordb wordb wordb vdd 0 c1bank

* tuning bank parked, as in conversion
xcsc vgp vgn word word word word word wordb wordb wordb wordb wordb 0 0 0 vref vdd 0 cscbank

* reset switches, open
xresetp outp 0 vgn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xresetn outn 0 vgp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold the differential operating point
* The integrator has no DC path. A bench feedback through 1e12 H inductors holds
* the outputs at zero difference and opens above a fraction of a hertz.
eholdp holdp level outn outp 0.5
eholdn holdn level outp outn 0.5
lholdp holdp vgp 1e12
lholdn holdn vgn 1e12

* input resistors through closed input switches, DAC resistors, next-stage resistors
xinputp level r1p 0 rppd w=0.5u l=1557u b=0
xinputn level r1n 0 rppd w=0.5u l=1557u b=0
xswitchp r1p vdd vgp 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswitchn r1n vdd vgn 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdacp level vgp 0 rppd w=0.5u l=3892u b=0
xdacn level vgn 0 rppd w=0.5u l=3892u b=0
xnextp outp level 0 rppd w=0.5u l=4865u b=0
xnextn outn level 0 rppd w=0.5u l=4865u b=0

* load the nets with the extraction's capacitance
* rebtune.loop_extracted writes loads.spice into the run folder: every capacitor of int1's
* extraction on ota1's nets, lumped per net and per pair of nets. sn and sp load vgp and vgn,
* on the feedback side of the probes, so that every path back to the inputs crosses them.
.include loads.spice

.control
set num_threads=1
let failed = 0
op
let supply_level = v(vdd)
set high = "$&supply_level"

foreach crossing 0 1
  * hold the choppers straight, then crossed
  if $crossing = 0
    set phase = straight
    alter vstraight dc = $high
    alter vcrossed dc = 0
  else
    set phase = crossed
    alter vstraight dc = 0
    alter vcrossed dc = $high
  end

  foreach word 0 31
    * set the word: every bit low for 0, high for 31
    if $word = 0
      alter vword dc = 0
      alter vwordb dc = $high
    else
      alter vword dc = $high
      alter vwordb dc = 0
    end

    * run the operating point and three injections
    op
    set operating = $curplot
    let held = ({$operating}.v(crossed) - {$operating}.v(straight))*(2*$crossing - 1)
    if held <= 0
      echo "error: $phase, word $word: the choppers are not held $phase"
      quit 1
    end
    alter vprobep acmag=1
    alter vproben acmag=1
    alter iprobep acmag=0
    alter iproben acmag=0
    alter vcommon acmag=0
    ac dec 40 1 1e9
    set voltage = $curplot
    alter vprobep acmag=0
    alter vproben acmag=0
    alter iprobep acmag=1
    alter iproben acmag=1
    ac dec 40 1 1e9
    set current = $curplot
    alter iprobep acmag=0
    alter iproben acmag=0
    alter vcommon acmag=1
    ac dec 40 1 1e9
    set common = $curplot

    * combine both injections into the loop gain
    let tv = -({$voltage}.v(vgp) - {$voltage}.v(vgn))/({$voltage}.v(inp) - {$voltage}.v(inn))
    let ix = -({$current}.i(vprobep) - {$current}.i(vproben))/2
    let ti = (1 - ix)/ix
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_mag = mag(loop)
    let loop_phase = 180*ph(loop)/pi
    let gain = ({$voltage}.v(outp) - {$voltage}.v(outn))/({$voltage}.v(inp) - {$voltage}.v(inn))
    let gain_mag = mag(gain)
    let gain_db = db(gain)

    * read the common-mode loop at the CMFB pair
    * The loop closes inside the cell, so no bench element can cut it. The vcm pin is
    * the injection, and the loop gain is the sensed level over the pair's error.
    let cm_loop = {$common}.v(xota.sense)/({$common}.v(common) - {$common}.v(xota.sense))
    let cm_mag = mag(cm_loop)
    let cm_phase = 180*ph(cm_loop)/pi

    * measure with sentinels
    * A failed meas keeps its sentinel, and the deck then stops with an error.
    let loop_crossing_hz = -1e30
    let loop_crossing_deg = -1e30
    let cm_crossing_hz = -1e30
    let cm_crossing_deg = -1e30
    let gain_100khz = -1e30
    let gain_1hz_db = -1e30
    meas ac loop_crossing_hz when loop_mag=1 fall=last
    meas ac cm_crossing_hz when cm_mag=1 fall=last
    meas ac gain_100khz find gain_mag at=100k
    meas ac gain_1hz_db find gain_db at=1
    if loop_crossing_hz < 1e3
      echo "error: $phase, word $word: the differential loop gain has no crossover above 1 kHz"
      quit 1
    end
    if cm_crossing_hz < 1e3
      echo "error: $phase, word $word: the common-mode loop gain has no crossover above 1 kHz"
      quit 1
    end
    meas ac loop_crossing_deg find loop_phase at=loop_crossing_hz
    meas ac cm_crossing_deg find cm_phase at=cm_crossing_hz
    if loop_crossing_deg < -1e29
      echo "error: $phase, word $word: no phase at the differential crossover"
      let failed = 1
    end
    if cm_crossing_deg < -1e29
      echo "error: $phase, word $word: no phase at the common-mode crossover"
      let failed = 1
    end
    if gain_100khz < -1e29
      echo "error: $phase, word $word: no gain at 100 kHz"
      let failed = 1
    end
    if gain_1hz_db < -1e29
      echo "error: $phase, word $word: no gain at 1 Hz"
      let failed = 1
    end
    if failed > 0
      quit 1
    end

    * check the bias current from the bias cell
    let bias = -1e6*{$operating}.i(vbias)
    if bias < 0.5
      echo "error: $phase, word $word: the bias cell gives $&bias uA"
      quit 1
    end

    * wrap the margins into -180..180 degrees
    let pm = 180 + loop_crossing_deg
    if pm > 180
      let pm = pm - 360
    end
    let cm_pm = 180 + cm_crossing_deg
    if cm_pm > 180
      let cm_pm = cm_pm - 360
    end
    let ugf = loop_crossing_hz/1e6
    let gbw = 0.1*gain_100khz
    let out_cm = 1000*({$operating}.v(outp) + {$operating}.v(outn))/2
    echo "$phase, word $word: pm $&pm deg, cm pm $&cm_pm deg, crossover $&ugf MHz, gbw $&gbw MHz, a0 $&gain_1hz_db dB, out cm $&out_cm mV"
  end
end
.endc
.end
