Power-on reset release after a fast and a slow supply ramp and a brown-out, trip point and static current
* ramp one supply in 5 us and another in 1 ms, and drop a third to zero for 5 us
vfast fastsupply 0 pwl(0 0 1u 0 6u {vdd})
vslow slowsupply 0 pwl(0 0 1u 0 1001u {vdd})
vbrown brownsupply 0 pwl(0 0 1u 0 6u {vdd} 300u {vdd} 301u 0 306u 0 311u {vdd})

* sense the supply current of the fast-ramp reset
vsense fastsupply fastvdd 0
xfast fastvdd 0 fastpor por
xslow slowsupply 0 slowpor por
xbrown brownsupply 0 brownpor por

* load each output with a logic input
xfastloadp fastload fastpor fastsupply fastsupply sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xfastloadn fastload fastpor 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xslowloadp slowload slowpor slowsupply slowsupply sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xslowloadn slowload slowpor 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xbrownloadp brownload brownpor brownsupply brownsupply sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xbrownloadn brownload brownpor 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 10n 1100u 0 200n
let supply = v(fastsupply)[length(time) - 1]
let samples = length(time)
let index = vector(samples)

* find the supply crossings from the ramp definitions
let fast_108 = 1u + 5u * 1.08 / supply

* find each release above 0.4 V, since every edge starts at zero
let fast_start = 1u + 5u * 0.4 / supply
let slow_start = 1u + 1000u * 0.4 / supply
let brown_start = 306u + 5u * 0.4 / supply
foreach ramp fast slow brown
  let edge = v({$ramp}por) - 0.5 * v({$ramp}supply)
  let above = (time gt {$ramp}_start) * (edge gt 0)
  let k = vecmin(index * above + 1e9 * (1 - above))
  if k ge samples
    echo "error: no release after the {$ramp} ramp"
    quit 1
  end
  let j = k - 1
  if edge[$&j] ge 0
    echo "error: the {$ramp} ramp: reset not asserted at 0.4 V"
    quit 1
  end
  let {$ramp}_release = time[$&j] - edge[$&j] * (time[$&k] - time[$&j]) / (edge[$&k] - edge[$&j])

  * check that the reset stays released
  let after = time gt {$ramp}_release + 1u
  if vecmin(edge * after + 1 - after) lt 0
    echo "error: the {$ramp} ramp: reset fell again"
    quit 1
  end
end

* average the supply current once the timer has charged
let late = time gt 1050u
let static = mean(i(vsense) * late) / mean(late)

* take the trip point as the supply at the slow-ramp release
let trip_v = supply * (slow_release - 1u) / 1000u

* time the hold from the moment a fast ramp passes the trip point, the shorter of the two
let fast_trip = 1u + 5u * trip_v / supply
let brown_trip = 306u + 5u * trip_v / supply
let hold_us = (fast_release - fast_trip) * 1e6
let brown_hold_us = (brown_release - brown_trip) * 1e6
if brown_hold_us lt hold_us
  let hold_us = brown_hold_us
end

let release_us = (fast_release - fast_108) * 1e6
let static_na = static * 1e9
echo "release_us = $&release_us"
echo "trip_v = $&trip_v"
echo "hold_us = $&hold_us"
echo "static_na = $&static_na"
.endc
.end
