Characterisation of ota1: gain, bandwidth, swing, current, offset and noise

* feed the supply, the reference and the bench level
vsupply vdd 0 {vdd}
vlevel level 0 {vref/2}
ireference ib 0 1u

* place the amplifier with its resistive and capacitive load
xota inp inn outp outn level ib vdd 0 ota1
xnextp outp level 0 rppd w=0.5u l=1946u b=0
xnextn outn level 0 rppd w=0.5u l=1946u b=0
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
* The swing is read from input steps of a microvolt.
.option vntol=1e-10 abstol=1e-15 reltol=1e-7

.control
set num_threads=1

* run the operating point, the gain, the noise and the swing
op
set operating = $curplot
ac dec 20 1 1e8
set gain = $curplot
noise v(outp,outn) vdrive dec 50 0.5 250
set noise_total = $curplot
dc vtarget -0.9 0.9 5m
set sweep = $curplot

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
* The swing ends where the incremental gain falls 6 dB below its value at zero.
setplot {$sweep}
let output = v(outp) - v(outn)
let margin = db(abs(deriv(output)/deriv(v(inp) - v(inn)))) - ({$gain}.gain_1hz_db - 6)
let edge_low = -1e30
let edge_high = -1e30
meas dc edge_low when margin=0 rise=1
meas dc edge_high when margin=0 fall=last
if edge_low < -1e29
  echo "error: no lower edge of the output swing"
  quit 1
end
if edge_high < -1e29
  echo "error: no upper edge of the output swing"
  quit 1
end
let swing_low = -1e30
let swing_high = -1e30
meas dc swing_low find output at=edge_low
meas dc swing_high find output at=edge_high
if swing_low < -1e29
  echo "error: no output at the lower edge"
  quit 1
end
if swing_high < -1e29
  echo "error: no output at the upper edge"
  quit 1
end

* report the figures
let ota1_a0_db = {$gain}.gain_1hz_db
let ota1_gbw_mhz = 0.1*{$gain}.gain_100khz
let ota1_swing_mv = 1000*swing_high
if -swing_low < swing_high
  let ota1_swing_mv = -1000*swing_low
end
let ota1_supply_ua = -1e6*{$operating}.i(vsupply)
let ota1_offset_mv = 1000*({$operating}.v(inp) - {$operating}.v(inn))
let ota1_out_cm_mv = 1000*({$operating}.v(outp) + {$operating}.v(outn))/2
let ota1_noise_uvrms = 1e6*{$noise_total}.inoise_total
print ota1_a0_db ota1_gbw_mhz ota1_swing_mv ota1_supply_ua ota1_offset_mv ota1_out_cm_mv ota1_noise_uvrms
.endc
.end
