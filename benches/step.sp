Step response of the first integrator's loop at a DAC edge
.include $ROOT/cells/int1.spice
.include $ROOT/cells/int2.spice

* supplies and references
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
xbias vdd 0 0 ib1 ib2 bias
xvcm vref 0 0 vcm vcm

* electrodes at the common mode through 1 kOhm, then the input filter
vcommon common 0 0.3
rsourcep common inp 1k
rsourcen common inn 1k
xinput inp inn ip in 0 input_rc

* bench logic with 2 ns edges through 50 Ohm: the first integrator leaves reset at 1 us and
* the bit flips at 3 us; the second integrator stays in reset as the load
vreset1 reset1 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vbit bit 0 pwl(0 0 3u 0 3.002u {vdd})
vbitb bitb 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
vhigh highsource 0 {vdd}
rreset1 reset1 rst1 50
rbit bit q 50
rbitb bitb qb 50
rhigh highsource high 50

* first integrator integrating at word 16, tuning bank parked
xdac q qb 0 0 0 vref 0 dacp dacn dac2p dac2n vdd dac
xint1 ip in x1p x1n 0 rst1 0 0 vdd 0 0 0 0 0 high high high high high 0 vref vcm ib1 dacp dacn vdd 0 int1
xint2 x1p x1n x2p x2n high 0 0 0 0 high high high high high 0 vcm ib2 dac2p dac2n vdd 0 int2

.control
* run past the edge and take the output's slope, which follows the closed loop: before
* the edge it is -I/C1 and after it +I/C1, with I the DAC current
let before = 1e30
let after = 1e30
let high_slope = 1e30
let low_slope = 1e30
let level = 1e30
tran 1n 6u 0 5n
let slope = deriv(v(x1p) - v(x1n)) / 1000
let common_out = (v(x1p) + v(x1n)) / 2
meas tran before avg slope from=2.5u to=2.95u
meas tran after avg slope from=5u to=6u
meas tran high_slope max slope from=3u to=6u
meas tran low_slope min slope from=3u to=6u
meas tran level avg common_out from=2.5u to=2.95u
if before > 1e29 or after > 1e29 or high_slope > 1e29 or low_slope > 1e29 or level > 1e29
  echo "error: a measurement of the step failed"
  quit 1
end

* check that the loop holds its outputs at the common mode before judging it
if level < 0.2 or level > 0.4
  echo "error: the output common mode is $&level V, the loop is not working"
  quit 1
end
let swing = after - before
if abs(swing) < 1
  echo "error: the DAC edge changed the output's slope by less than 1 mV/us"
  quit 1
end
if swing > 0
  let overshoot = 100 * (high_slope - after) / swing
else
  let overshoot = 100 * (low_slope - after) / swing
end
echo "slope_before_mv_us = $&before"
echo "slope_after_mv_us = $&after"
echo "overshoot_pct = $&overshoot"
.endc
.end
