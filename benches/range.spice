* Full-scale conversion through the electrode model
.param ramp_time=5u clock_delay=1u clock_cycles=1e9 chop=0
.include $ROOT/benches/harness.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clock.spice
.include $ROOT/benches/released.spice

* electrodes: full scale with 8 mV of half-cell mismatch adding to it, common mode 0.3 V
vsignalp ep 0 {0.3 + direction * (0.1 + 0.005)}
vsignaln en 0 {0.3 - direction * (0.1 + 0.003)}
rseriesp ep ap 1k
rseriesn en an 1k
rtissuep ap inp 51k
rtissuen an inn 51k
ctissuep ap inp 47n
ctissuen an inn 47n

.control
save v(clk) v(bs) v(inp) v(inn) v(ready) v(vdd) v(vref) i(vsupply) i(vreference)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
set xtrtol=7
tran 100n 1.31m 0 1u
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(clk) v(bs) v(inp) v(inn) v(ready) v(vdd) v(vref) i(vsupply) i(vreference)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
rusage all
.endc
