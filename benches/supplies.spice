* Supply ramp and reference

* supplies through their source impedance
vsupply supply 0 pwl(0 0 {ramp_time} {vdd})
rsupply supply vdd 1
vreference reference 0 pwl(0 0 {ramp_time} {vref})
rreference reference vref 10
creference vref 0 100n

* time grid for the supply ramp
* The blocks start up over the ramp with the clock already running. A breakpoint every 0.1 us
* to 6 us keeps the step from spanning the start-up of the bias, the logic and the power-on
* reset, where a long step stopped a run with 'timestep too small' (doc/failures.rst).
vrampgrid rampgrid 0 pulse(0 1 0 0.1u 0.1u 0.1u 0.4u 15)
rrampgrid rampgrid 0 1k
