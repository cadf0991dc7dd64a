Loop gain of ota2 in the second integrator, differential and common mode

* feed the supply, the reference and the bench levels
vsupply vdd 0 {vdd}
vlevel level 0 {vref/2}
vcommon common 0 {vref/2} ac 0
ireference ib 0 1u

* place the amplifier
xota inp inn outp outn common ib vdd 0 ota2

* break the loop at the inputs by double injection
* A series voltage and a shunt current are injected in turn, with opposite signs
* on the two sides. Neither carries DC, so the operating point does not move.
vprobep inp vgp dc 0 ac 1
vproben inn vgn dc 0 ac 1 180
iprobep 0 vgp dc 0 ac 0
iproben 0 vgn dc 0 ac 0 180

* integrate on 3.91 pF a side
xintegratep vgn outp cap_cmim w=51u l=51u
xintegraten vgp outn cap_cmim w=51u l=51u

* hold the differential operating point
* The integrator has no DC path. A bench feedback through 1e12 H inductors holds
* the outputs at zero difference and opens above a fraction of a hertz.
eholdp holdp level outn outp 0.5
eholdn holdn level outp outn 0.5
lholdp holdp vgp 1e12
lholdn holdn vgn 1e12

* add the input and DAC resistors, the bank switch parasitics and the comparator
xinputp level vgp 0 rppd w=0.5u l=1946u b=0
xinputn level vgn 0 rppd w=0.5u l=1946u b=0
xdacp level vgp 0 rppd w=0.5u l=6481u b=0
xdacn level vgn 0 rppd w=0.5u l=6481u b=0
xswitchp vgp 0 cap_cmim w=18.2u l=18.2u
xswitchn vgn 0 cap_cmim w=18.2u l=18.2u
xcomparep outp 0 cap_cmim w=5.8u l=5.8u
xcomparen outn 0 cap_cmim w=5.8u l=5.8u

.control
set num_threads=1

* run the operating point and three injections
op
set operating = $curplot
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
let failed = 0
if loop_crossing_hz < 1e3
  echo "error: the differential loop gain has no crossover above 1 kHz"
  let failed = 1
else
  meas ac loop_crossing_deg find loop_phase at=loop_crossing_hz
end
if cm_crossing_hz < 1e3
  echo "error: the common-mode loop gain has no crossover above 1 kHz"
  let failed = 1
else
  meas ac cm_crossing_deg find cm_phase at=cm_crossing_hz
end
if loop_crossing_deg < -1e29
  echo "error: no phase at the differential crossover"
  let failed = 1
end
if cm_crossing_deg < -1e29
  echo "error: no phase at the common-mode crossover"
  let failed = 1
end
if gain_100khz < -1e29
  echo "error: no gain at 100 kHz"
  let failed = 1
end
if gain_1hz_db < -1e29
  echo "error: no gain at 1 Hz"
  let failed = 1
end
if failed > 0
  quit 1
end

* report the figures
* The margins are wrapped into -180..180 degrees. GBW is the gain at 100 kHz
* times 0.1 MHz, on the single-pole slope, and ugf_mhz is the loop crossover.
let pm_deg = 180 + loop_crossing_deg
if pm_deg > 180
  let pm_deg = pm_deg - 360
end
let cm_pm_deg = 180 + cm_crossing_deg
if cm_pm_deg > 180
  let cm_pm_deg = cm_pm_deg - 360
end
let ugf_mhz = loop_crossing_hz/1e6
let cm_ugf_mhz = cm_crossing_hz/1e6
let gbw_mhz = 0.1*gain_100khz
let a0_db = gain_1hz_db
let out_cm_mv = 1000*({$operating}.v(outp) + {$operating}.v(outn))/2
let supply_ua = -1e6*{$operating}.i(vsupply)
print pm_deg cm_pm_deg ugf_mhz cm_ugf_mhz gbw_mhz a0_db out_cm_mv supply_ua
.endc
.end
