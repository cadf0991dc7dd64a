Wake sequences: forced, aborted, cold, warm, short power-down and brown-out
.param ramp_time=5u por_wait=8u
.include $ROOT/benches/harness.spice

* supply: fast ramp, then a brown-out and a 1 ms ramp with pd low
vsupply supply 0 pwl(0 0 5u {vdd} 500u {vdd} 505u 0 510u 0 1510u {vdd})
rsupply supply vdd 1
vreference reference 0 pwl(0 0 5u {vref})
rreference reference vref 10
creference vref 0 100n

* clock, stopped during the power-down at 370 us
* each edge in two halves, as in clock.spice
vclocklow clockraw clockhalf pulse(0 {vdd/2} 1u 1n 1n {period/2-1n} {period})
vclockhigh clockhalf 0 pulse(0 {vdd/2} {1u + 1n} 1n 1n {period/2-1n} {period})
vclockgate clockgate 0 pwl(0 1 371u 1 371.002u 0 411u 0 411.002u 1)
bclock clocksource 0 v = v(clockraw) * v(clockgate)
rclock clocksource clk 50

* time grid for the comparator's decision, as in clock.spice but every 0.25 ns: with the 0.5 ns
* grid the forced wake at fast stopped with 'timestep too small' 2.2 ns after a rising edge
vgrid1 grid1 0 pulse(0 1 {1u + 1.5n} 0.5n 0.5n 0.5n {period})
vgrid2 grid2 0 pulse(0 1 {1u + 3.5n} 0.5n 0.5n 0.5n {period})
vgrid3 grid3 0 pulse(0 1 {1u + 1.25n} 0.5n 0.5n 0.5n {period})
vgrid4 grid4 0 pulse(0 1 {1u + 3.25n} 0.5n 0.5n 0.5n {period})
rgrid1 grid1 0 1k
rgrid2 grid2 0 1k
rgrid3 grid3 0 1k
rgrid4 grid4 0 1k

* time grid for the supply ramp, as in supplies.spice
vrampgrid rampgrid 0 pulse(0 1 0 0.1u 0.1u 0.1u 0.4u 15)
rrampgrid rampgrid 0 1k

* power-down pin: a forced wake released por_wait after the slowest corner's supply passes 1.08 V,
* a search aborted at 185 us, a full cold wake, a warm wake, a 0.3 T pulse,
* and after the brown-out one more release that must search
vpd pdsource 0 pwl(0 0 5u {vdd} {5u+por_wait} {vdd} {5u+por_wait+2n} 0
+ 122u 0 122.002u {vdd} 132u {vdd} 132.002u 0
+ 185u 0 185.002u {vdd} 195u {vdd} 195.002u 0
+ 370u 0 370.002u {vdd} 415u {vdd} 415.002u 0
+ 460u 0 460.002u {vdd} 461.172u {vdd} 461.174u 0
+ 1530u 0 1530.002u {vdd} 1550u {vdd} 1550.002u 0)
rpd pdsource pd 50

* force pins: word 10110, force released while pd is high
vforce forcesource 0 pwl(0 0 5u {vdd} 124u {vdd} 124.002u 0)
rforce forcesource force_en 50
rchop 0 chop_en 50
vword wordsource 0 pwl(0 0 5u {vdd})
rfw0 0 fw0 50
rfw1 wordsource fw1 50
rfw2 wordsource fw2 50
rfw3 0 fw3 50
rfw4 wordsource fw4 50

* held input, 1 kOhm a lead
vinput common 0 0.3
rinputp common inp 1k
rinputn common inn 1k

.control
save v(clk) v(pd) v(ready) v(vdd) v(vref) v(w0) v(w1) v(w2) v(w3) v(w4) v(fw0) v(fw1) v(fw2) v(fw3) v(fw4)
+ v(force_en) v(xdut.ib1) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.rst1) v(xdut.rst2)
+ v(xdut.tunebuf) i(vsupply) i(vreference)
set xtrtol=7
tran 100n 1590u 0 1u
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(clk) v(pd) v(ready) v(vdd) v(vref) v(w0) v(w1) v(w2) v(w3) v(w4) v(fw0) v(fw1) v(fw2) v(fw3) v(fw4)
+ v(force_en) v(xdut.ib1) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.rst1) v(xdut.rst2)
+ v(xdut.tunebuf) i(vsupply) i(vreference)
rusage all
.endc
.end
