Overload of 1.5 FS for 1 ms, then zero, from a 1 kOhm source
.param ramp_time=5u clock_delay=1u clock_cycles=1e9 chop=0
.param overload_start=300u overload_end=1.3m
.include $ROOT/benches/harness.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clock.spice
.include $ROOT/benches/released.spice

* source: 1 kOhm in each lead, common mode 0.3 V, the DAC level for 1 ms
vsignalp sp 0 pwl(0 0.3 {overload_start} 0.3 {overload_start + 2n} 0.45 {overload_end} 0.45 {overload_end + 2n} 0.3)
vsignaln sn 0 pwl(0 0.3 {overload_start} 0.3 {overload_start + 2n} 0.15 {overload_end} 0.15 {overload_end + 2n} 0.3)
rsourcep sp inp 1k
rsourcen sn inn 1k

.control
save v(clk) v(bs) v(ready) v(vdd) v(sp) v(sn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
set xtrtol=7
tran 100n 4.05m 0 1u
set wr_singlescale
set wr_vecnames
wrdata overload.dat v(clk) v(bs) v(ready) v(vdd) v(sp) v(sn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
rusage all
.endc
.end
