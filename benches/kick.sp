Comparator kickback into the second integrator
.include $ROOT/cells/int2.spice

* supplies, bias and common mode from their own cells
vsupply vdd 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 10
creference vref 0 100n
vpd pdsource 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pdsource pd 50
xbias vdd 0 pd ib1 ib2 bias
xvcm vref 0 pd vcm vcm
xfirst_reference ib1 ib1 vdd vdd sg13_lv_pmos w=3.4u l=4u ng=8 as=1.156p ad=1.156p ps=7.48u pd=7.48u

* word 16 on the banks, from the pins through 50 Ohm
vhigh high 0 {vdd}
rw4 high w4 50
rwb0 high wb0 50
rwb1 high wb1 50
rwb2 high wb2 50
rwb3 high wb3 50
rw0 0 w0 50
rw1 0 w1 50
rw2 0 w2 50
rw3 0 w3 50
rwb4 0 wb4 50

* second integrator held in reset until the bias has settled
vreset resetsource 0 pwl(0 {vdd} 12u {vdd} 12.002u 0)
rreset resetsource rst 50

* x1 about 0.3 V through the first integrator's output impedance: x2 ramps to -0.3 V,
* holds for five strobes, ramps back to zero, holds, ramps to +0.3 V and holds
vx1p x1sourcep 0 pwl(0 0.3 14u 0.3 14.01u 0.4 29u 0.4 29.01u 0.3 49u 0.3 49.01u 0.2 64u 0.2 64.01u 0.3
+ 84u 0.3 84.01u 0.2 99u 0.2 99.01u 0.3)
vx1n x1sourcen 0 pwl(0 0.3 14u 0.3 14.01u 0.2 29u 0.2 29.01u 0.3 49u 0.3 49.01u 0.4 64u 0.4 64.01u 0.3
+ 84u 0.3 84.01u 0.4 99u 0.4 99.01u 0.3)
rx1p x1sourcep x1p 2k
rx1n x1sourcen x1n 2k
cx1p x1p 0 60f
cx1n x1n 0 60f

xint2 x1p x1n x2p x2n rst w0 w1 w2 w3 w4 wb0 wb1 wb2 wb3 wb4 vcm ib2 dac2p dac2n vdd 0 int2

* comparator on a 256 kHz clock, 2 ns edges through 50 Ohm
vclock clocksource 0 pulse(0 {vdd} 2u 2n 2n 1.93125u 3.90625u)
rclock clocksource clk 50
xcomparator x2p x2n clk 0 q qb vdd 0 comparator

* DAC in tune mode, as in a search: DAC2 parked at vss, DAC1 into its resistors
vtune tunesource 0 {vdd}
rtune tunesource tune 50
rfreeze tunesource frz 50
rhold 0 hold 50
xdac q qb tune frz hold vref 0 dacp dacn dac2p dac2n vdd dac
vground groundsource 0 0.3
rdacp dacp groundsource 2meg
rdacn dacn groundsource 2meg
xlogicp qlogic q vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xlogicn qlogic q 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
cwireq q 0 20f
cwireqb qb 0 20f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(clk) v(rst) v(q) v(x1p) v(x1n) v(x2p) v(x2n)
tran 1n 121u 0 20n
set wr_singlescale
set wr_vecnames
wrdata kick.dat v(vdd) v(clk) v(rst) v(q) v(x1p) v(x1n) v(x2p) v(x2n)
.endc
.end
