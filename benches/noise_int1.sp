Input-referred noise of the drawn first integrator with its source resistors
.include $ROOT/cells/int1.spice

* supplies and references from the bench: the bias sink and the common-mode level
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vlevel vcm 0 {vref/2}
ireference ib 0 1u

* differential input at 0.3 V common mode through the input filter's 0.2 MOhm a side
vcommon common 0 0.3
vdifference difference 0 dc 0 ac 1
einp inp common difference 0 0.5
einn inn common difference 0 -0.5
xsourcep inp ip 0 rppd w=0.5u l=389.2u b=0
xsourcen inn in 0 rppd w=0.5u l=389.2u b=0

* first integrator converting at word 16, DAC resistors on their drivers' levels
vhigh high 0 {vdd}
xint1 ip in x1p x1n 0 0 0 0 vdd 0 0 0 0 0 high high high high high 0 vref vcm ib vref 0 vdd 0 int1

* operating point held by inductors through R1, open above a millihertz
lholdp x1p ip 1e15
lholdn x1n in 1e15

.control
* integrate the noise, failing on a missing or empty result
let total = -1
noise v(x1p,x1n) vdifference dec 20 0.5 250
let total = inoise_total * 1e6
if total <= 0
  echo "error: no integrated noise of the first integrator"
  quit 1
end
echo "in_uvrms = $&total"
.endc
.end
