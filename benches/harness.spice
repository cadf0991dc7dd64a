* Whole-circuit harness

* logic and the levels above the leaf cells
.model rebtune_tuner d_cosim simulation="ivlng" sim_args=["$ROOT/build/tuner.vvp"]
.include $ROOT/cells/int1.spice
.include $ROOT/cells/int2.spice
.include $ROOT/cells/rebtune.spice
.param period=3.90625u

* device under test
xdut inp inn clk pd force_en chop_en fw0 fw1 fw2 fw3 fw4 vref vdd 0 bs ready w0 w1 w2 w3 w4 rebtune

* next-stage loads on the output pins
cbs bs 0 20f
cready ready 0 20f
cw0 w0 0 20f
cw1 w1 0 20f
cw2 w2 0 20f
cw3 w3 0 20f
cw4 w4 0 20f

* integration settings of every whole-circuit run
* chgtol is raised from 1e-14 to 1e-13 C, about the charge of one small gate, so that the
* kit cells' switching nodes stop shrinking the step. Each deck also sets xtrtol=7, because
* ngspice lowers trtol to 1 for the whole circuit once an XSPICE device is present.
.option method=gear reltol=1e-3 chgtol=1e-13
