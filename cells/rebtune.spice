* Rebtune modulator top
.subckt rebtune inp inn clk pd force_en chop_en fw0 fw1 fw2 fw3 fw4 vref vdd vss bs ready w0 w1 w2 w3 w4

* input filter
xinput inp inn ip in vss input_rc

* loop filter
xint1 ip in x1p x1n sinopen rst1 ph1 ph2 straight crossed w0 w1 w2 w3 w4 wb0 wb1 wb2 wb3 wb4 vref vcm ib1 dacp dacn vdd vss int1
xint2 x1p x1n x2p x2n rst2 w0 w1 w2 w3 w4 wb0 wb1 wb2 wb3 wb4 vcm ib2 dac2p dac2n vdd vss int2

* quantizer and feedback
xcomparator x2p x2n cmpclk biaspd q qb vdd vss comparator
xdac q qb tunebuf frzbuf dachold vref vss dacp dacn dac2p dac2n vdd dac

* references and reset
xbias vdd vss biaspd ib1 ib2 bias
xvcm vref vss biaspd vcm vcm
xpor vdd vss por_n por

* tuner logic, co-simulated; the first node of each vector is its most significant bit
ain [clk pd por_n force_en chop_en fw4 fw3 fw2 fw1 fw0 q] [dclk dpd dpor dforce dchopen dfw4 dfw3 dfw2 dfw1 dfw0 dq] rebtune_adc
alogic [dclk dpd dpor dforce dchopen dfw4 dfw3 dfw2 dfw1 dfw0 dq] [dbank4 dbank3 dbank2 dbank1 dbank0 dvalid dready dbs dtune drst1 drst2 dfrz dphase dsinopen ddachold dsleep dcmpen dchop] rebtune_tuner
aout [dbank4 dbank3 dbank2 dbank1 dbank0 dready dbs dtune drst1 drst2 dfrz dphase dsinopen ddachold dsleep dcmpen dchop] [lbank4 lbank3 lbank2 lbank1 lbank0 lready lbs ltune lrst1 lrst2 lfrz lphase lsinopen ldachold lsleep lcmpen lchop] rebtune_dac

* word to the banks and pins
* Single-strength cells: the word is static while the loop converts, and each leaks about
* half as much at fast and 70 C as its double-strength version.
xbufw0 w0 lbank0 vdd vss sg13g2_buf_1
xbufw1 w1 lbank1 vdd vss sg13g2_buf_1
xbufw2 w2 lbank2 vdd vss sg13g2_buf_1
xbufw3 w3 lbank3 vdd vss sg13g2_buf_1
xbufw4 w4 lbank4 vdd vss sg13g2_buf_1
xinvw0 wb0 lbank0 vdd vss sg13g2_inv_1
xinvw1 wb1 lbank1 vdd vss sg13g2_inv_1
xinvw2 wb2 lbank2 vdd vss sg13g2_inv_1
xinvw3 wb3 lbank3 vdd vss sg13g2_inv_1
xinvw4 wb4 lbank4 vdd vss sg13g2_inv_1

* output pins
xbufready ready lready vdd vss sg13g2_buf_1
xbufbs bs lbs vdd vss sg13g2_buf_1

* power-down controls: raw pd or the logic's state
xorsin sinopen pd lsinopen vdd vss sg13g2_or2_1
xorrst1 rst1 pd lrst1 vdd vss sg13g2_or2_1
xorrst2 rst2 pd lrst2 vdd vss sg13g2_or2_1
xordac dachold pd ldachold vdd vss sg13g2_or2_1
xorbias biaspd pd lsleep vdd vss sg13g2_or2_1
xbuftune tunebuf ltune vdd vss sg13g2_buf_1
xbuffrz frzbuf lfrz vdd vss sg13g2_buf_1

* comparator clock, gated
xinvpd pdlow pd vdd vss sg13g2_inv_1
xandclk cmpclk clk lcmpen pdlow vdd vss sg13g2_and3_2

* non-overlapping phases; phase low rests in ph1, and both are low while the loop converts
xinvphase phaseb lphase vdd vss sg13g2_inv_1
xinvpark park sinopen vdd vss sg13g2_inv_1
xnorph1 ph1 lphase ph2 park vdd vss sg13g2_nor3_1
xnorph2 ph2 phaseb ph1 park vdd vss sg13g2_nor3_1

* chopper phases; straight rests high, so chopping off leaves ota1 wired straight through
xinvchop straight lchop vdd vss sg13g2_inv_1
xbufchop crossed lchop vdd vss sg13g2_buf_1

* estimated wire loads: clock, phase and comparator output nets across the core
xwclk cmpclk vss cparasitic c=30f
xwph1 ph1 vss cparasitic c=50f
xwph2 ph2 vss cparasitic c=50f
xwq q vss cparasitic c=20f
xwqb qb vss cparasitic c=20f
xwstraight straight vss cparasitic c=20f
xwcrossed crossed vss cparasitic c=20f
.ends rebtune

* bridges between the logic and the kit cells
* One threshold: between two, the bridge passes an unknown and Verilog sees two rising edges.
.model rebtune_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model rebtune_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
