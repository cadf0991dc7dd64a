Characterisation of ota1: gain, bandwidth, swing, current, offset and noise

* feed the supply and the bench level
vsupply vdd 0 {vdd}
vsense vdd otavdd 0
vlevel level 0 {vref/2}

* bias from the bias cell, ib2 loaded by ota2's reference diode
xbias vdd 0 0 ib1 ib2 bias
vbias ib1 ib 0
xotatwo ib2 ib2 vdd vdd sg13_lv_pmos w=3.4u l=4u ng=8 as=1.156p ad=1.156p ps=7.48u pd=7.48u

* place the amplifier with its resistive and capacitive load
xota inp inn outp outn level ib otavdd 0 otavdd 0 ota1
xnextp outp level 0 rppd w=0.5u l=4865u b=0
xnextn outn level 0 rppd w=0.5u l=4865u b=0
xloadp outp 0 cap_cmim w=44.7u l=44.7u
xloadn outn 0 cap_cmim w=44.7u l=44.7u

* drive the inputs differentially through coupling capacitors
vdrive drive level dc 0 ac 1
edrivep drivep level drive level 0.5
edriven driven level drive level -0.5
ccouplep drivep inp 1
ccouplen driven inn 1

* hold the outputs at the swept target
* The hold acts through 1e12 H inductors, so it sets the operating point only.
vtarget target 0 dc 0
bholdp holdp level v = 0.5*(v(outn) - v(outp) + v(target))
bholdn holdn level v = 0.5*(v(outp) - v(outn) - v(target))
lholdp holdp inp 1e12
lholdn holdn inn 1e12

* tighten the tolerances
* The swing is read from input steps of a microvolt. A reltol of 1e-7 lost the sweep
* at ff, 0 C, where the bias cell's start-up node failed to converge. On the 2 MOhm load,
* two mismatch samples lost the sweep's first points within the default 50 iterations.
* abstol stays at its default of 1 pA: at 1 fA the operating point failed once the chopper
* switches sat between the inputs and the pair's gates.
.option vntol=1e-10 reltol=1e-6 itl2=200

.control
set num_threads=1

* run the operating point, the gain, the noise and the swing
op
set operating = $curplot
ac dec 20 1 1e8
set gain = $curplot
noise v(outp,outn) vdrive dec 50 0.5 250
set noise_total = $curplot

* Sweep each half from zero outward, because a sweep that starts deep in saturation
* can fail to find its first point with some mismatch samples.
dc vtarget 0 0.45 2.5m
set sweep_high = $curplot
dc vtarget 0 -0.45 -2.5m
set sweep_low = $curplot

* measure with sentinels
* A failed meas keeps its sentinel, and the deck then stops with an error.
setplot {$gain}
let gain_mag = mag((v(outp) - v(outn))/v(drive))
let gain_db = db(gain_mag)
let gain_1hz_db = -1e30
let gain_100khz = -1e30
meas ac gain_1hz_db find gain_db at=1
meas ac gain_100khz find gain_mag at=100k
let failed = 0
if gain_1hz_db < -1e29
  echo "error: no gain at 1 Hz"
  let failed = 1
end
if gain_100khz < -1e29
  echo "error: no gain at 100 kHz"
  let failed = 1
end
if failed > 0
  quit 1
end

* find the swing edges
* The swing ends at the first step where the incremental gain falls 6 dB below its value at
* 1 Hz.
set side = high
foreach sweep $sweep_high $sweep_low
  setplot $sweep
  let output = v(outp) - v(outn)
  let margin = db(abs(deriv(output)/deriv(v(inp) - v(inn)))) - ({$gain}.gain_1hz_db - 6)
  let steps = length(output)
  let index = vector(steps)
  let outside = margin lt 0
  let k = vecmin(index * outside + 1e9 * (1 - outside))
  if k ge steps
    echo "error: no {$side} edge of the output swing"
    quit 1
  end
  if k lt 2
    echo "error: the {$side} sweep starts outside the swing"
    quit 1
  end
  let edge_output = output[k]
  set swing_{$side} = "$&edge_output"
  set side = low
end

* report the figures
let ota1_a0_db = {$gain}.gain_1hz_db
let ota1_gbw_mhz = 0.1*{$gain}.gain_100khz
let ota1_swing_mv = 1000*$swing_high
if -$swing_low < $swing_high
  let ota1_swing_mv = -1000*$swing_low
end
let ota1_supply_ua = 1e6*{$operating}.i(vsense)
let ota1_bias_ua = -1e6*{$operating}.i(vbias)
let ota1_offset_mv = 1000*({$operating}.v(inp) - {$operating}.v(inn))
let ota1_out_cm_mv = 1000*({$operating}.v(outp) + {$operating}.v(outn))/2
let ota1_noise_uvrms = 1e6*{$noise_total}.inoise_total
if ota1_bias_ua < 0.5
  echo "error: the bias cell gives $&ota1_bias_ua uA"
  quit 1
end
print ota1_a0_db ota1_gbw_mhz ota1_swing_mv ota1_supply_ua ota1_bias_ua ota1_offset_mv ota1_out_cm_mv ota1_noise_uvrms
.endc
.end
