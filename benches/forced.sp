Forced wake with the word on fw, time constants after the release
* run by rebtune.drift, which sets fw0 to fw4 and the temperature; the clock stops at the
* release, 24 clocks after the first edge
.param ramp_time=5u clock_delay=1u clock_cycles=25
.param release_at={clock_delay + (clock_cycles - 1) * 3.90625u}
.include $ROOT/benches/harness.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/clock.spice

* power-down released after the supply has settled, force held high from the start
vpd pdsource 0 pwl(0 0 {ramp_time} {vdd} 80u {vdd} 80.002u 0)
rpd pdsource pd 50
vforce forcesource 0 pwl(0 0 {ramp_time} {vdd})
rforce forcesource force_en 50
rchop 0 chop_en 50
vword0 wordsource0 0 pwl(0 0 {ramp_time} {fw0 * vdd})
vword1 wordsource1 0 pwl(0 0 {ramp_time} {fw1 * vdd})
vword2 wordsource2 0 pwl(0 0 {ramp_time} {fw2 * vdd})
vword3 wordsource3 0 pwl(0 0 {ramp_time} {fw3 * vdd})
vword4 wordsource4 0 pwl(0 0 {ramp_time} {fw4 * vdd})
rfw0 wordsource0 fw0 50
rfw1 wordsource1 fw1 50
rfw2 wordsource2 fw2 50
rfw3 wordsource3 fw3 50
rfw4 wordsource4 fw4 50

* source: 1 kOhm a lead, ramping through the release at 20 mV/us, as in the tune bench
vsignalp sp 0 pwl(0 0.2 {release_at - 10u} 0.2 {release_at + 10u} 0.4)
vsignaln sn 0 pwl(0 0.4 {release_at - 10u} 0.4 {release_at + 10u} 0.2)
rsourcep sp inp 1k
rsourcen sn inn 1k

.option method=gear reltol=1e-3
.tran 100n {release_at + 6u}
.control
save v(clk) v(ready) v(vdd) v(xdut.frzbuf) v(xdut.rst1) v(xdut.rst2) v(xdut.ip) v(xdut.in)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xint1.sp) v(xdut.xint1.sn)
+ v(xdut.xint2.sp) v(xdut.xint2.sn) v(xdut.dacp) v(xdut.dacn) v(xdut.dac2p) v(xdut.dac2n)
+ v(w0) v(w1) v(w2) v(w3) v(w4)
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata tune.dat v(clk) v(ready) v(vdd) v(xdut.frzbuf) v(xdut.rst1) v(xdut.rst2) v(xdut.ip) v(xdut.in)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xint1.sp) v(xdut.xint1.sn)
+ v(xdut.xint2.sp) v(xdut.xint2.sn) v(xdut.dacp) v(xdut.dacn) v(xdut.dac2p) v(xdut.dac2n)
+ v(w0) v(w1) v(w2) v(w3) v(w4)
.endc
.end
