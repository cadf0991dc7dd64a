Bias start-up time from a supply ramp and from a power-down release
* ramp the supply, then pulse power-down
vsupply vdd 0 pwl(0 0 1u 0 11u {vdd})
vpower pdsource 0 pwl(0 0 40u 0 40.002u {vdd} 50u {vdd} 50.002u 0)
rpower pdsource pd 50

* Integrate with gear: the trapezoidal rule leaves a false 50 nA step in the sense
* sources after the release at slow.
.option method=gear reltol=1e-4

xbias vdd 0 pd ib1 ib2 bias

* load ib1 as ota1 does: diode and a 14 uA mirror
vsense1 vdd load1 0
xdiode1 ib1 ib1 load1 load1 sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmirror1 0 ib1 vdd vdd sg13_lv_pmos w=28u l=2u ng=14 as=9.52p ad=9.52p ps=65.2u pd=65.2u

* load ib2 as ota2 does: diode and a 6 uA mirror
vsense2 vdd load2 0
xdiode2 ib2 ib2 load2 load2 sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmirror2 0 ib2 vdd vdd sg13_lv_pmos w=12u l=2u ng=6 as=4.08p ad=4.08p ps=27.9u pd=27.9u

.control
set num_threads=1
tran 5n 80u 0 10n

* take settled values at the end of each phase
let ramp_end = 11u
let release = 50.001u
let supply_phase = (time gt 1u) * (time lt 40u)
let supply_tail = (time gt 36u) * (time lt 40u)
let power_down = (time gt 46u) * (time lt 50u)
let wake_phase = time gt release
let wake_tail = time gt 76u
let worst = 0
let failed = 0

foreach output 1 2
  let current = i(vsense$output)
  let settled = mean(current * supply_tail) / mean(supply_tail)
  let woken = mean(current * wake_tail) / mean(wake_tail)
  let off = vecmax(abs(current) * power_down)

  * fail on a bias that never starts or never powers down
  if settled lt 0.2u
    echo "error: ib$output did not start from the supply ramp"
    let failed = 1
  end
  if woken lt 0.2u
    echo "error: ib$output did not start after power-down"
    let failed = 1
  end
  if off gt 0.01 * settled
    echo "error: ib$output still flows in power-down"
    let failed = 1
  end

  * find the last instant outside the 5% band
  let outside = abs(current - settled) gt 0.05 * settled
  let last_supply = vecmax(time * outside * supply_phase)
  let outside = abs(current - woken) gt 0.05 * woken
  let last_wake = vecmax(time * outside * wake_phase)
  if last_supply gt 36u
    echo "error: ib$output not settled after the supply ramp"
    let failed = 1
  end
  if last_wake lt release
    echo "error: ib$output never left its band at the power-down release"
    let failed = 1
  end
  if last_wake gt 76u
    echo "error: ib$output not settled after the power-down release"
    let failed = 1
  end
  * A bias that is settled before the ramp ends counts as zero for the ramp.
  let from_ramp = last_supply - ramp_end
  let from_release = last_wake - release
  echo "ib$output: $&settled A, settled $&from_ramp s after the ramp and $&from_release s after the release"
  if from_ramp gt worst
    let worst = from_ramp
  end
  if from_release gt worst
    let worst = from_release
  end
end

if failed gt 0
  quit 1
end
let start_us = worst * 1e6
echo "start_us = $&start_us"
.endc
.end
