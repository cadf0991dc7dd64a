* Supply ramp and reference

* supplies through their source impedance
vsupply supply 0 pwl(0 0 {ramp_time} {vdd})
rsupply supply vdd 1
vreference reference 0 pwl(0 0 {ramp_time} {vref})
rreference reference vref 10
creference vref 0 100n
