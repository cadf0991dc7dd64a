Sleep current of the tuner logic on the kit's cells with a stored word
.include logic.spice
.include state.spice

* logic supply
vsupply vddlogic 0 {vdd}

* power-down state from bench sources through 50 Ohm, standing for the por cell and the host
vpor porsource 0 {vdd}
vpd pdsource 0 {vdd}
vlow lowsource 0 0
rpor porsource por_n 50
rpd pdsource pd 50
rclock lowsource clk 50
rforce lowsource force_en 50
rchop lowsource chop_en 50
rfw4 lowsource fw4 50
rfw3 lowsource fw3 50
rfw2 lowsource fw2 50
rfw1 lowsource fw1 50
rfw0 lowsource fw0 50
rcompare lowsource cmp 50

* logic under test
* state.spice sets the word register's flops, whose slave latches hold with the clock low.
* pd's asynchronous reset holds every other flop, and the arming latch is transparent.
xlogic clk pd por_n force_en chop_en fw4 fw3 fw2 fw1 fw0 cmp bank4 bank3 bank2 bank1 bank0 word_valid ready
+ bs tune rst1 rst2 frz phase sin_open dac_hold sleep cmp_en chop vddlogic 0 tuner

* next-stage loads on the outputs
cbank4 bank4 0 20f
cbank3 bank3 0 20f
cbank2 bank2 0 20f
cbank1 bank1 0 20f
cbank0 bank0 0 20f
cvalid word_valid 0 20f
cready ready 0 20f
cbs bs 0 20f
ctune tune 0 20f
crst1 rst1 0 20f
crst2 rst2 0 20f
cfrz frz 0 20f
cphase phase 0 20f
csin sin_open 0 20f
chold dac_hold 0 20f
csleep sleep 0 20f
cenable cmp_en 0 20f
cchop chop 0 20f

.option method=gear

.control
save i(vsupply) v(ready) v(bank4) v(bank3) v(bank2) v(bank1) v(bank0) v(word_valid)

* sentinels, kept by a failed measurement
let first = 1
let second = 1
let ready_end = -1
let bank4_end = -1
let bank3_end = -1
let bank2_end = -1
let bank1_end = -1
let bank0_end = -1
let valid_end = -1

* settle in power-down from the operating point, then read the current over two halves
tran 1u 2m 0 50u
meas tran first avg i(vsupply) from=1m to=1.5m
meas tran second avg i(vsupply) from=1.5m to=2m
meas tran ready_end find v(ready) at=2m
meas tran bank4_end find v(bank4) at=2m
meas tran bank3_end find v(bank3) at=2m
meas tran bank2_end find v(bank2) at=2m
meas tran bank1_end find v(bank1) at=2m
meas tran bank0_end find v(bank0) at=2m
meas tran valid_end find v(word_valid) at=2m
let first_na = -1e9 * first
let second_na = -1e9 * second
echo "first_na = $&first_na"
echo "second_na = $&second_na"
echo "ready = $&ready_end"
echo "bank4 = $&bank4_end"
echo "bank3 = $&bank3_end"
echo "bank2 = $&bank2_end"
echo "bank1 = $&bank1_end"
echo "bank0 = $&bank0_end"
echo "word_valid = $&valid_end"
rusage all
.endc
.end
