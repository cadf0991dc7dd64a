Output swing and offset of both OTAs on their integrators' loads
.include $ROOT/cells/int2.spice

* feed the supply and the bench level
vsupply vdd 0 {vdd}
vlevel level 0 {vref/2}

* bias each amplifier from a bias cell of its own, the other output on a reference diode
xfirstbias vdd 0 0 firstib firstspare bias
xfirstspare firstspare firstspare vdd vdd sg13_lv_pmos w=3.4u l=4u ng=8 as=1.156p ad=1.156p ps=7.48u pd=7.48u
xsecondbias vdd 0 0 secondspare secondib bias
xsecondspare secondspare secondspare vdd vdd sg13_lv_pmos w=3.4u l=4u ng=2 as=1.156p ad=1.156p ps=7.48u pd=7.48u

* ota1 loaded by R2 into int2's virtual ground
xfirst firstinp firstinn firstoutp firstoutn level firstib vdd 0 vdd 0 ota1
xnextp firstoutp level 0 rppd w=0.5u l=4865u b=0
xnextn firstoutn level 0 rppd w=0.5u l=4865u b=0

* ota2 loaded by the comparator, clock low
xsecond secondinp secondinn secondoutp secondoutn level secondib vdd 0 ota2
xcomparator secondoutp secondoutn 0 0 q qb vdd 0 comparator

* drive both inputs with one differential level about the bench level
vdifference difference 0 dc 0
efirstp firstinp level difference 0 0.5
efirstn firstinn level difference 0 -0.5
esecondp secondinp level difference 0 0.5
esecondn secondinn level difference 0 -0.5

.option reltol=1e-5 vntol=1e-9

.control
set num_threads=1

* Sweep the input across both amplifiers' whole output range. Open loop, the output passes
* through its swing once, from one side to the other.
dc vdifference -3m 3m 5u
set wr_singlescale
set wr_vecnames
wrdata model_swing.dat v(firstoutp)-v(firstoutn) v(secondoutp)-v(secondoutn)
.endc
.end
