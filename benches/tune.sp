Tuned time constants of both integrators after a cold wake
.param ramp_time=5u clock_delay=1u clock_cycles=56 chop=0
.param release_at={clock_delay + (clock_cycles - 1) * 3.90625u}
.include $ROOT/benches/harness.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clock.spice
.include $ROOT/benches/released.spice

* source: 1 kOhm a lead, ramping through the release at 20 mV/us
* A ramp turns the DAC and input resistors' own delay into an offset, which the fit absorbs.
vsignalp sp 0 pwl(0 0.2 {release_at - 10u} 0.2 {release_at + 10u} 0.4)
vsignaln sn 0 pwl(0 0.4 {release_at - 10u} 0.4 {release_at + 10u} 0.2)
rsourcep sp inp 1k
rsourcen sn inn 1k

.tran 100n {release_at + 6u}
.control
set xtrtol=7
save v(clk) v(ready) v(vdd) v(xdut.frzbuf) v(xdut.rst1) v(xdut.rst2) v(xdut.ip) v(xdut.in)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xint1.sp) v(xdut.xint1.sn)
+ v(xdut.xint2.sp) v(xdut.xint2.sn) v(xdut.dacp) v(xdut.dacn) v(xdut.dac2p) v(xdut.dac2n)
+ v(w0) v(w1) v(w2) v(w3) v(w4)
run
set wr_singlescale
set wr_vecnames
wrdata tune.dat v(clk) v(ready) v(vdd) v(xdut.frzbuf) v(xdut.rst1) v(xdut.rst2) v(xdut.ip) v(xdut.in)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xint1.sp) v(xdut.xint1.sn)
+ v(xdut.xint2.sp) v(xdut.xint2.sn) v(xdut.dacp) v(xdut.dacn) v(xdut.dac2p) v(xdut.dac2n)
+ v(w0) v(w1) v(w2) v(w3) v(w4)
rusage all
.endc
.end
