* Free-running clock

* clock, 2 ns edges through 50 Ohm
* Each edge is the sum of two 1 ns halves, so that the edge has a corner at half the supply,
* where the logic's input bridge switches. The waveform is the plain 2 ns ramp; the corner
* makes ngspice restart its step small at the threshold crossing.
vclocklow clocksource clockhalf pulse(0 {vdd/2} {clock_delay} 1n 1n {period/2-1n} {period} {clock_cycles})
vclockhigh clockhalf 0 pulse(0 {vdd/2} {clock_delay + 1n} 1n 1n {period/2-1n} {period} {clock_cycles})
rclock clocksource clk 50
