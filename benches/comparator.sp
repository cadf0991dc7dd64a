Comparator decision time at 1 mV and 100 mV, offset and hysteresis
* 256 kHz clock, sleep low
vsupply vdd 0 {vdd}
vclock clocksource 0 pulse(0 {vdd} 2u 2n 2n 1.93125u 3.90625u)
rclock clocksource clk 50

* drive x2 differentially about 0.3 V, a level for each strobe, changed a quarter clock ahead
* strobes 0 to 3 at +100 mV, then -100, +100, -1, +1, -100, +1, -1, +100 mV
* then -5 mV, a ramp to +5 mV over 40 strobes and back over 40
vinp sourcep 0 pwl(0 0.35 16.648u 0.35 16.658u 0.25 20.555u 0.25 20.565u 0.35 24.461u 0.35 24.471u 0.2995
+ 28.367u 0.2995 28.377u 0.3005 32.273u 0.3005 32.283u 0.25 36.180u 0.25 36.190u 0.3005 40.086u 0.3005
+ 40.096u 0.2995 43.992u 0.2995 44.002u 0.35 47.898u 0.35 47.908u 0.2975 55.721u 0.2975 211.971u 0.3025
+ 368.221u 0.2975)
vinn sourcen 0 pwl(0 0.25 16.648u 0.25 16.658u 0.35 20.555u 0.35 20.565u 0.25 24.461u 0.25 24.471u 0.3005
+ 28.367u 0.3005 28.377u 0.2995 32.273u 0.2995 32.283u 0.35 36.180u 0.35 36.190u 0.2995 40.086u 0.2995
+ 40.096u 0.3005 43.992u 0.3005 44.002u 0.25 47.898u 0.25 47.908u 0.3025 55.721u 0.3025 211.971u 0.2975
+ 368.221u 0.3025)
rsourcep sourcep x2p 20k
rsourcen sourcen x2n 20k
csourcep x2p 0 1p
csourcen x2n 0 1p

xcomparator x2p x2n clk 0 q qb vdd 0 comparator

* load q and qb with the DAC, a logic input and their wires
vreference vref 0 {vref}
vground vcm 0 0.3
xdac q qb 0 0 0 vref 0 dacp dacn dac2p dac2n vdd dac
rdacp dacp vcm 2meg
rdacn dacn vcm 2meg
rdac2p dac2p vcm 8.33meg
rdac2n dac2n vcm 8.33meg
xlogicp qlogic q vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xlogicn qlogic q 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
cwireq q 0 20f
cwireqb qb 0 20f

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 1n 372u 0 200n
let half = v(vdd)[0] / 2
let period = 3.90625u
let samples = length(time)
let index = vector(samples)
let failed = 0
let fast = 1
let slow = 0

foreach strobe 4 5 6 7 8 9 10 11
  * find the clock edge near its nominal time, interpolated
  let nominal = 2u + $strobe * period
  let start = nominal - 0.5u
  let crossed = (time gt start) * (v(clk) gt half)
  let k = vecmin(index * crossed + 1e9 * (1 - crossed))
  if k ge samples
    echo "error: no clock edge at strobe $strobe"
    quit 1
  end
  let j = k - 1
  let edge = time[$&j] + (half - v(clk)[$&j]) * (time[$&k] - time[$&j]) / (v(clk)[$&k] - v(clk)[$&j])
  let edge_index = j

  * check the sign: q high after the strobes with x2p above x2n
  let settled = (time gt edge + 0.5u) * (time lt edge + 1.5u)
  let level = mean(v(q) * settled) / mean(settled)
  let expected = ($strobe eq 5) + ($strobe eq 7) + ($strobe eq 9) + ($strobe eq 11)
  if (level gt half) ne expected
    echo "error: wrong decision at strobe $strobe"
    let failed = 1
  end

  * time the output that switches; both hold when the decision repeats
  let decision = 0
  let switched_any = 0
  foreach output q qb
    let before = v($output)[$&edge_index] gt half
    let crossed = (time gt edge) * (time lt edge + 1u) * ((v($output) gt half) ne before)
    let k = vecmin(index * crossed + 1e9 * (1 - crossed))
    if k lt samples
      let j = k - 1
      let switched = time[$&j] + (half - v($output)[$&j]) * (time[$&k] - time[$&j]) / (v($output)[$&k] - v($output)[$&j])
      let switched_any = 1
      if switched - edge gt decision
        let decision = switched - edge
      end
    end
  end
  if switched_any eq 0
    echo "error: q did not switch at strobe $strobe"
    quit 1
  end
  echo "strobe $strobe: decision $&decision s"

  if ($strobe eq 4) + ($strobe eq 5) + ($strobe eq 8) + ($strobe eq 11)
    if decision lt fast
      let fast = decision
    end
  else
    if decision gt slow
      let slow = decision
    end
  end
end

* offset: where q turns on the rising ramp and off on the falling one
let ramp_start = 55.721u
let ramp_turn = 211.971u
let ramp_stop = 368.221u
let rise_at = -1
let fall_at = -1
meas tran rise_at when v(q)=half rise=1 from=ramp_start to=ramp_turn
meas tran fall_at when v(q)=half fall=1 from=ramp_turn to=ramp_stop
if (rise_at lt 0) + (fall_at lt 0)
  echo "error: q did not turn on and off once on the offset ramps"
  quit 1
end
let rise_strobe = 2u + floor((rise_at - 2u) / period) * period
let fall_strobe = 2u + floor((fall_at - 2u) / period) * period
let slope = 10m / (ramp_turn - ramp_start)
let step = slope * period
let rise_level = -5m + slope * (rise_strobe - ramp_start) - step / 2
let fall_level = 5m - slope * (fall_strobe - ramp_turn) + step / 2

if failed gt 0
  quit 1
end
let t1mv_ns = slow * 1e9
let t100mv_ns = fast * 1e9
let spread_ns = t1mv_ns - t100mv_ns
let offset_mv = (rise_level + fall_level) / 2 * 1e3
let hysteresis_mv = (rise_level - fall_level) * 1e3
echo "t1mv_ns = $&t1mv_ns"
echo "t100mv_ns = $&t100mv_ns"
echo "spread_ns = $&spread_ns"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
