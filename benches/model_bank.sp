Capacitance of both integrating banks at words 0, 31 and the searched word, and of the input filter
* run by rebtune.model_bench, which sets fw0 to fw4 to the word of the search

vsupply vdd 0 {vdd}
vlevel level 0 {vref/2}

* word pins: all low, all high, and the searched word
vlow low 0 0
vhigh high 0 {vdd}
vword0 w0 0 {fw0 * vdd}
vword1 w1 0 {fw1 * vdd}
vword2 w2 0 {fw2 * vdd}
vword3 w3 0 {fw3 * vdd}
vword4 w4 0 {fw4 * vdd}
vwordb0 wb0 0 {(1 - fw0) * vdd}
vwordb1 wb1 0 {(1 - fw1) * vdd}
vwordb2 wb2 0 {(1 - fw2) * vdd}
vwordb3 wb3 0 {(1 - fw3) * vdd}
vwordb4 wb4 0 {(1 - fw4) * vdd}

* drive every bank's virtual-ground plate at the bench level with 1 V of AC, and take each
* output plate's current through its own sense source
vdrive drive level dc 0 ac 1
xfirstlow drive firstlow low low low low low high high high high high vdd 0 c1bank
xfirsthigh drive firsthigh high high high high high low low low low low vdd 0 c1bank
xfirstword drive firstword w0 w1 w2 w3 w4 wb0 wb1 wb2 wb3 wb4 vdd 0 c1bank
xsecondlow drive secondlow low low low low low high high high high high vdd 0 c2bank
xsecondhigh drive secondhigh high high high high high low low low low low vdd 0 c2bank
xsecondword drive secondword w0 w1 w2 w3 w4 wb0 wb1 wb2 wb3 wb4 vdd 0 c2bank
vsensefirstlow firstlow level 0
vsensefirsthigh firsthigh level 0
vsensefirstword firstword level 0
vsensesecondlow secondlow level 0
vsensesecondhigh secondhigh level 0
vsensesecondword secondword level 0

* input filter with its p side tied across Rp, so that only Cd carries current to the n side
xfilter drive level drive filtern 0 input_rc
vsensefilter filtern level 0

.control
set num_threads=1
ac lin 1 10k 10k
let omega = 2 * pi * 10k
let c1_w0_f = abs(imag(i(vsensefirstlow))) / omega
let c1_w31_f = abs(imag(i(vsensefirsthigh))) / omega
let c1_word_f = abs(imag(i(vsensefirstword))) / omega
let c2_w0_f = abs(imag(i(vsensesecondlow))) / omega
let c2_w31_f = abs(imag(i(vsensesecondhigh))) / omega
let c2_word_f = abs(imag(i(vsensesecondword))) / omega
let cd_f = abs(imag(i(vsensefilter))) / omega
echo "c1_w0_f = $&c1_w0_f"
echo "c1_w31_f = $&c1_w31_f"
echo "c1_word_f = $&c1_word_f"
echo "c2_w0_f = $&c2_w0_f"
echo "c2_w31_f = $&c2_w31_f"
echo "c2_word_f = $&c2_word_f"
echo "cd_f = $&cd_f"
.endc
.end
