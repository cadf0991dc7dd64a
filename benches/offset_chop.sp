Residual offset of the chopped first integrator, input shorted
.include $ROOT/cells/int1.spice
.param chop_period=125u chop_start=400u

* supplies and references
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
xbias vdd 0 0 ib1 ib2 bias
xvcm vref 0 0 vcm vcm

* input shorted at the electrodes' common mode
vshort short 0 0.3
rshortp short ip 1k
rshortn short in 1k

* first integrator at the typical word, tuning bank parked
* The DAC ends take x1 back through Rdac1, so int1 settles as a lossy integrator with a
* noise gain of 1 + Rdac1/R1 = 3.5 and a time constant Rdac1 C1 of about 20 us. x1's mean
* times R1/Rdac1 is then the offset at the modulator's input.
vhigh high 0 {vdd}
xint1 ip in x1p x1n 0 0 0 0 straight crossed 0 0 0 0 high high high high high 0 vref vcm ib1 x1p x1n vdd 0 int1

* chopper phases through the kit cells of the top level, static until chop_start
vchop chopsource 0 pulse(0 {vdd} {chop_start} 1n 1n {chop_period/2 - 1n} {chop_period})
rchop chopsource lchop 50
xinvchop straight lchop vdd 0 sg13g2_inv_1
xbufchop crossed lchop vdd 0 sg13g2_buf_1
cstraight straight 0 20f
ccrossed crossed 0 20f

* x1's difference, for the averages only
bdifference difference 0 v = v(x1p) - v(x1n)
rdifference difference 0 1meg

.nodeset v(vcm)=0.3 v(x1p)=0.3 v(x1n)=0.3 v(ip)=0.3 v(in)=0.3
* The offset sought is tens of microvolts on nodes near 0.3 V, so the tolerances are tight.
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8

.control
* run unchopped to chop_start, then eight chop periods after two to settle
tran 0.5u 1.65m 0 0.5u
meas tran unchopped_mean avg v(difference) from=250u to=400u
meas tran chopped_mean avg v(difference) from=650u to=1.65m
meas tran ripple_max max v(difference) from=650u to=1.65m
meas tran ripple_min min v(difference) from=650u to=1.65m
let unchopped_x1_uv = 1e6 * unchopped_mean
let chopped_x1_uv = 1e6 * chopped_mean
let ripple_x1_mv = 1e3 * (ripple_max - ripple_min)

* refer to the input: R1 is two units, Rdac1 five
let offset_unchopped_uv = unchopped_x1_uv * 2 / 5
let residual_uv = chopped_x1_uv * 2 / 5
* injection mismatch that would give this residual: 2 f_ch dq R1 at 8 kHz with R1 = 0.8 MOhm
let injection_fc = 1e15 * (residual_uv * 1e-6) / (2 * 8e3 * 0.8e6)
echo "offset_unchopped_uv = $&offset_unchopped_uv"
echo "residual_uv = $&residual_uv"
echo "ripple_x1_mv = $&ripple_x1_mv"
echo "injection_fc = $&injection_fc"
rusage all
.endc
.end
