* Free-running clock

* clock, 2 ns edges through 50 Ohm
* Each edge is the sum of two 1 ns halves, so that the edge has a corner at half the supply,
* where the logic's input bridge switches. The waveform is the plain 2 ns ramp; the corner
* makes ngspice restart its step small at the threshold crossing.
vclocklow clocksource clockhalf pulse(0 {vdd/2} {clock_delay} 1n 1n {period/2-1n} {period} {clock_cycles})
vclockhigh clockhalf 0 pulse(0 {vdd/2} {clock_delay + 1n} 1n 1n {period/2-1n} {period} {clock_cycles})
rclock clocksource clk 50

* time grid for the comparator's decision
* The latch regenerates 1.5 to 5 ns after each rising edge, with a time constant of about
* 0.1 ns. A far longer step can flip the sign of the growing mode, or send Newton's method off
* to a NaN that no retry leaves (doc/failures.rst). The corners of these unconnected pulses are
* breakpoints every 0.5 ns through that window, where ngspice restarts its step at 50 ps.
vgrid1 grid1 0 pulse(0 1 {clock_delay + 1.5n} 0.5n 0.5n 0.5n {period} {clock_cycles})
vgrid2 grid2 0 pulse(0 1 {clock_delay + 3.5n} 0.5n 0.5n 0.5n {period} {clock_cycles})
rgrid1 grid1 0 1k
rgrid2 grid2 0 1k
