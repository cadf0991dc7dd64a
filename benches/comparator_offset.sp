Comparator offset and hysteresis on a slow ramp
* 256 kHz clock, sleep low
vsupply vdd 0 {vdd}
vclock clocksource 0 pulse(0 {vdd} 2u 2n 2n 1.93125u 3.90625u)
rclock clocksource clk 50

* drive x2 differentially about 0.3 V: -5 mV for four strobes, then from a quarter clock ahead
* of a strobe a ramp to +5 mV over 40 strobes and back over 40
vinp sourcep 0 pwl(0 0.2975 16.648u 0.2975 172.898u 0.3025 329.148u 0.2975)
vinn sourcen 0 pwl(0 0.3025 16.648u 0.3025 172.898u 0.2975 329.148u 0.3025)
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
tran 1n 333u 0 200n
let half = v(vdd)[0] / 2
let period = 3.90625u

* find where q turns on the rising ramp and off on the falling one
let ramp_start = 16.648u
let ramp_turn = 172.898u
let ramp_stop = 329.148u
let rise_at = -1
let fall_at = -1
meas tran rise_at when v(q)=half rise=1 from=ramp_start to=ramp_turn
meas tran fall_at when v(q)=half fall=1 from=ramp_turn to=ramp_stop
if (rise_at lt 0) + (fall_at lt 0)
  echo "error: q did not turn on and off once on the offset ramps"
  quit 1
end

* refer each switch to the level at its strobe, half a strobe step back
let rise_strobe = 2u + floor((rise_at - 2u) / period) * period
let fall_strobe = 2u + floor((fall_at - 2u) / period) * period
let slope = 10m / (ramp_turn - ramp_start)
let step = slope * period
let rise_level = -5m + slope * (rise_strobe - ramp_start) - step / 2
let fall_level = 5m - slope * (fall_strobe - ramp_turn) + step / 2
let offset_mv = (rise_level + fall_level) / 2 * 1e3
let hysteresis_mv = (rise_level - fall_level) * 1e3
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
