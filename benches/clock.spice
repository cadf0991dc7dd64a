* Free-running clock

* clock, 2 ns edges through 50 Ohm
vclock clocksource 0 pulse(0 {vdd} {clock_delay} 2n 2n {period/2-2n} {period} {clock_cycles})
rclock clocksource clk 50
