* DC conversion from a 1 kOhm source
.param ramp_time=5u clock_delay=1u clock_cycles=1e9 chop=0
.include $ROOT/benches/harness.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clock.spice
.include $ROOT/benches/released.spice

* source: 1 kOhm in each lead, common mode 0.3 V
vsignalp sp 0 {0.3 + level/2}
vsignaln sn 0 {0.3 - level/2}
rsourcep sp inp 1k
rsourcen sn inn 1k

.control
save v(clk) v(bs) v(ready) v(vdd)
set xtrtol=7
tran 100n 1.31m 0 1u
set wr_singlescale
set wr_vecnames
wrdata dc.dat v(clk) v(bs) v(ready) v(vdd)
rusage all
.endc
