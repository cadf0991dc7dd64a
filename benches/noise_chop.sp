In-band noise of the first integrator with ota1 chopped at 8 kHz, a .noise estimate
.include $ROOT/cells/int1.spice

* ngspice has no periodic noise analysis, so the chopped noise is estimated from two plain
* .noise runs. rebtune.chop_noise finds the devices between ota1's choppers (the pair, its
* tail and the chopped loads), modulates their density in ota1 alone by the 8 kHz square
* wave, and scales their share of int1's input density by the same ratio.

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

* first integrator as in the noise bench, tuning bank parked, choppers resting straight
xinput inp inn ip in 0 input_rc
vhigh high 0 {vdd}
xint1 ip in x1p x1n 0 0 0 0 vdd 0 0 0 0 0 high high high high high 0 vref vcm ib1 vref 0 vdd 0 int1

* operating point held by inductors through R1, open above a millihertz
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
set wr_singlescale
set wr_vecnames

* run the integrator in band, every device's share kept
* The last argument of noise keeps each device's density, from which the chopped share is summed.
* A decade sweep stops at its last point below the stop frequency, so the sweep runs to 260 Hz
* to reach 250 Hz. The script integrates 0.5-250 Hz itself, because inoise_total refers each
* step to the gain at its upper end and reads about 5% high on the integrator's falling gain.
let total = -1
noise v(x1p,x1n) vdifference dec 20 0.5 260 1
let total = inoise_total * 1e6
setplot noise1
wrdata noise_chop_int1.dat all

* run the amplifier alone up to 1 MHz
* The square wave folds the density at odd multiples of 8 kHz into the band. The weights
* beyond 1 MHz sum to 0.3%, and the script takes them at the top point's density.
setplot noise2
noise v(aoutp,aoutn) vamplifier dec 20 0.5 1e6 1
setplot noise3
wrdata noise_chop_ota1.dat all

* fail on a missing or empty result
if total <= 0
  echo "error: no integrated noise of the first integrator"
  quit 1
end
.endc
.end
