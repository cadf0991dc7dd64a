Comparator decision time against the input level
* strobes 0 to 3 at +100 mV; then every strobe decides the other way from the one before,
* at -100, +30, -100, +10, -100, +3, -100, +1, -100, +0.3, -100, +0.1, then the same with the
* signs swapped, then -100 and +100 mV, each level a quarter clock ahead of its strobe and
* shifted by cmp_offset, which rebtune.model_bench sets to the measured offset
.param cmp_offset=0

* 256 kHz clock, sleep low
vsupply vdd 0 {vdd}
vclock clocksource 0 pulse(0 {vdd} 2u 2n 2n 1.93125u 3.90625u)
rclock clocksource clk 50

* drive x2 differentially about 0.3 V through 20 kOhm and 1 pF a side
vlevel level 0 pwl(0 0.1 16.6484u 0.1 16.6584u -0.1 20.5547u -0.1 20.5647u 0.03
+ 24.4609u 0.03 24.4709u -0.1 28.3672u -0.1 28.3772u 0.01 32.2734u 0.01 32.2834u -0.1
+ 36.1797u -0.1 36.1897u 0.003 40.0859u 0.003 40.0959u -0.1 43.9922u -0.1 44.0022u 0.001
+ 47.8984u 0.001 47.9084u -0.1 51.8047u -0.1 51.8147u 0.0003 55.7109u 0.0003 55.7209u -0.1
+ 59.6172u -0.1 59.6272u 0.0001 63.5234u 0.0001 63.5334u 0.1 67.4297u 0.1 67.4397u -0.03
+ 71.3359u -0.03 71.3459u 0.1 75.2422u 0.1 75.2522u -0.01 79.1484u -0.01 79.1584u 0.1
+ 83.0547u 0.1 83.0647u -0.003 86.9609u -0.003 86.9709u 0.1 90.8672u 0.1 90.8772u -0.001
+ 94.7734u -0.001 94.7834u 0.1 98.6797u 0.1 98.6897u -0.0003 102.586u -0.0003 102.596u 0.1
+ 106.492u 0.1 106.502u -0.0001 110.398u -0.0001 110.408u -0.1 114.305u -0.1 114.315u 0.1)
voffset shifted level {cmp_offset}
vcommon common 0 0.3
esourcep sourcep common shifted 0 0.5
esourcen sourcen common shifted 0 -0.5
rsourcep sourcep x2p 20k
rsourcen sourcen x2n 20k
csourcep x2p 0 1p
csourcen x2n 0 1p

xcomparator x2p x2n clk 0 q qb vdd 0 comparator

* load q and qb with the DAC, a logic input and their wires
vreference vref 0 {vref}
vground vcm 0 0.3
xdac q qb 0 0 0 vref 0 dacp dacn dac2p dac2n vdd dac
rdacp dacp vcm 2meg
rdacn dacn vcm 2meg
rdac2p dac2p vcm 8.33meg
rdac2n dac2n vcm 8.33meg
xlogicp qlogic q vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xlogicn qlogic q 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
cwireq q 0 20f
cwireqb qb 0 20f

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 1n 119.5u 0 200n
set wr_singlescale
set wr_vecnames
wrdata model_comparator.dat v(clk) v(q) v(qb) v(level) v(vdd)
.endc
.end
