Input-referred noise of the first integrator with its input filter
.include $ROOT/cells/int1.spice

* supplies and references
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
xbias vdd 0 0 ib1 ib2 bias
xvcm vref 0 0 vcm vcm

* differential input at 0.3 V common mode
vcommon common 0 0.3
vdifference difference 0 dc 0 ac 1
einp inp common difference 0 0.5
einn inn common difference 0 -0.5

* first integrator converting at the typical word, DAC resistors on their drivers' levels
xinput inp inn ip in 0 input_rc
vhigh high 0 {vdd}
xint1 ip in x1p x1n 0 0 0 0 vdd 0 0 0 0 0 high high high high high 0 vref vcm ib1 vref 0 vdd 0 int1

* operating point held by inductors through R1, open above a millihertz
* Start the levels at 0.3 V: without a guess the operating point diverges at ss, 0 C with
* bcs passives.
.nodeset v(vcm)=0.3 v(x1p)=0.3 v(x1n)=0.3 v(ip)=0.3 v(in)=0.3
lholdp x1p ip 1e15
lholdn x1n in 1e15

* amplifier alone, outputs held at zero difference through inductors
vamplifier drive vcm dc 0 ac 1
eampp drivep vcm drive vcm 0.5
eampn driven vcm drive vcm -0.5
ccouplep drivep ainp 1
ccouplen driven ainn 1
bholdp holdp vcm v = 0.5*(v(aoutn) - v(aoutp))
bholdn holdn vcm v = 0.5*(v(aoutp) - v(aoutn))
lampp holdp ainp 1e12
lampn holdn ainn 1e12
xota ainp ainn aoutp aoutn vcm ib2 vdd 0 vdd 0 ota1

.control
* integrate both noises, failing on a missing or empty result
let total = -1
let amplifier = -1
noise v(x1p,x1n) vdifference dec 20 0.5 250
let total = inoise_total * 1e6
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat inoise_spectrum
setplot noise2
noise v(aoutp,aoutn) vamplifier dec 20 0.5 250
let amplifier = inoise_total * 1e6
if total <= 0
  echo "error: no integrated noise of the first integrator"
  quit 1
end
if amplifier <= 0
  echo "error: no integrated noise of ota1"
  quit 1
end
echo "in_uvrms = $&total"
echo "ota1_uvrms = $&amplifier"
.endc
.end
