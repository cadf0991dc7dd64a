Input-referred noise density of the first integrator with its input filter
* run by rebtune.model_bench, which sets fw0 to fw4 to the word of the search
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

* word on the banks
vword0 w0 0 {fw0 * vdd}
vword1 w1 0 {fw1 * vdd}
vword2 w2 0 {fw2 * vdd}
vword3 w3 0 {fw3 * vdd}
vword4 w4 0 {fw4 * vdd}
vwordb0 wb0 0 {(1 - fw0) * vdd}
vwordb1 wb1 0 {(1 - fw1) * vdd}
vwordb2 wb2 0 {(1 - fw2) * vdd}
vwordb3 wb3 0 {(1 - fw3) * vdd}
vwordb4 wb4 0 {(1 - fw4) * vdd}

* first integrator converting, DAC resistors on their drivers' levels, tuning bank parked
xinput inp inn ip in 0 input_rc
vhigh high 0 {vdd}
xint1 ip in x1p x1n 0 0 0 0 vdd 0 w0 w1 w2 w3 w4 wb0 wb1 wb2 wb3 wb4 vref vcm ib1 vref 0 vdd 0 int1

* operating point held by inductors through R1, open above a millihertz
* Start the levels at 0.3 V, as the noise bench does, for the slow corner's operating point.
.nodeset v(vcm)=0.3 v(x1p)=0.3 v(x1n)=0.3 v(ip)=0.3 v(in)=0.3
lholdp x1p ip 1e15
lholdn x1n in 1e15

.control
set num_threads=1
noise v(x1p,x1n) vdifference dec 20 0.5 10k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata model_noise.dat inoise_spectrum
.endc
.end
