Loop resistors, DAC levels, leakage and DAC lags of both integrators
* run by rebtune.model_bench, which sets fw0 to fw4 to the word of the search
.include $ROOT/cells/int1.spice
.include $ROOT/cells/int2.spice

* supplies, references and bias from their own cells
vsupply vdd 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 10
creference vref 0 100n
xbias vdd 0 0 ib1 ib2 bias
xvcm vref 0 0 vcm vcm

* word on the banks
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
vhigh high 0 {vdd}

* input filter between bench levels
vinputp inputp 0 {vref/2 + 0.05}
vinputn inputn 0 {vref/2 - 0.05}
vfilterlevel filterlevel 0 {vref/2}
vsenseinp inputp inp 0
vsenseinn inputn inn 0
vsensefilterp ip filterlevel 0
vsensefiltern in filterlevel 0
xinput inp inn ip in 0 input_rc

* Both integrators convert, tuning bank parked, and each output feeds its own input
* through 1e15 H. At the operating point no current is left for the capacitors, so whatever
* reaches a virtual ground besides its resistors' currents is leakage. The transient below
* holds them in reset and the feedback on 1 H, since its DAC step would drive them out of
* their swing and ngspice finds no first time point with the 1e15 H.
vreset reset 0 0
.nodeset v(vcm)=0.3 v(x1p)=0.3 v(x1n)=0.3 v(x2p)=0.3 v(x2n)=0.3
lholdfirstp x1p heldfirstp 1e15
lholdfirstn x1n heldfirstn 1e15
vsensefirstp heldfirstp a1p 0
vsensefirstn heldfirstn a1n 0
xint1 a1p a1n x1p x1n 0 reset 0 0 vdd 0 w0 w1 w2 w3 w4 wb0 wb1 wb2 wb3 wb4 vref vcm ib1 d1p d1n vdd 0 int1
lholdsecondp x2p heldsecondp 1e15
lholdsecondn x2n heldsecondn 1e15
vsensesecondp heldsecondp a2p 0
vsensesecondn heldsecondn a2n 0
xint2 a2p a2n x2p x2n reset w0 w1 w2 w3 w4 wb0 wb1 wb2 wb3 wb4 vcm ib2 d2p d2n vdd 0 int2

* DAC converting, q and qb as the latch drives them, 2 ns edges through 50 Ohm
* The state sources set each operating point; the pulses, zero there, flip the bit once.
vstate qstate 0 0
vpulse qpulse qstate pulse(0 {vdd} 1u 2n 2n 20u 40u)
rq qpulse q 50
vstateb qbstate 0 {vdd}
vpulseb qbpulse qbstate pulse(0 {-vdd} 1u 2n 2n 20u 40u)
rqb qbpulse qb 50
cwireq q 0 20f
cwireqb qb 0 20f
xdac q qb 0 0 0 vref 0 dacp dacn dac2p dac2n vdd dac
vsensedacp dacp d1p 0
vsensedacn dacn d1n 0
vsensedac2p dac2p d2p 0
vsensedac2n dac2n d2n 0

* A second DAC drives copies of Rdac1 and Rdac2 into bench levels, where the currents are
* taken at the virtual-ground end. Each resistor's own capacitance lags its current.
xdaccopy q qb 0 0 0 vref 0 copyp copyn copy2p copy2n vdd dac
vlevel level 0 {vref/2}
xcopyp1 copyp copyp1 0 rppd w=0.5u l=778.5u b=0
xcopyp2 copyp1 copyp2 0 rppd w=0.5u l=778.5u b=0
xcopyp3 copyp2 copyp3 0 rppd w=0.5u l=778.5u b=0
xcopyp4 copyp3 copyp4 0 rppd w=0.5u l=778.5u b=0
xcopyp5 copyp4 endp 0 rppd w=0.5u l=778.5u b=0
xcopyn1 copyn copyn1 0 rppd w=0.5u l=778.5u b=0
xcopyn2 copyn1 copyn2 0 rppd w=0.5u l=778.5u b=0
xcopyn3 copyn2 copyn3 0 rppd w=0.5u l=778.5u b=0
xcopyn4 copyn3 copyn4 0 rppd w=0.5u l=778.5u b=0
xcopyn5 copyn4 endn 0 rppd w=0.5u l=778.5u b=0
xcopy2p copy2p end2p 0 rppd w=0.5u l=16200u b=0
xcopy2n copy2n end2n 0 rppd w=0.5u l=16200u b=0
vsenseendp endp level 0
vsenseendn endn level 0
vsenseend2p end2p level 0
vsenseend2n end2n level 0

.option method=gear reltol=1e-4

.control
set num_threads=1

* read every level and resistor at both bit states
op
let supply = v(vdd)
set supply_level = "$&supply"
foreach state 0 1
  if $state = 1
    alter vstate dc = $supply_level
    alter vstateb dc = 0
  end
  op
  let vcm_v = v(vcm)
  let rp_p = (v(inp) - v(ip)) / i(vsenseinp)
  let rp_n = (v(inn) - v(in)) / i(vsenseinn)
  let r1_p = (v(a1p) - v(xint1.sp)) / i(vsensefirstp)
  let r1_n = (v(a1n) - v(xint1.sn)) / i(vsensefirstn)
  let rdac1_p = (v(dacp) - v(xint1.sp)) / i(vsensedacp)
  let rdac1_n = (v(dacn) - v(xint1.sn)) / i(vsensedacn)
  let r2_p = (v(a2p) - v(xint2.sp)) / i(vsensesecondp)
  let r2_n = (v(a2n) - v(xint2.sn)) / i(vsensesecondn)
  let rdac2_p = (v(dac2n) - v(xint2.sp)) / i(vsensedac2n)
  let rdac2_n = (v(dac2p) - v(xint2.sn)) / i(vsensedac2p)
  let leak1 = -(i(vsensefirstp) + i(vsensedacp)) + (i(vsensefirstn) + i(vsensedacn))
  let leak2 = -(i(vsensesecondp) + i(vsensedac2n)) + (i(vsensesecondn) + i(vsensedac2p))
  let dacp_v = v(dacp)
  let dacn_v = v(dacn)
  let dac2p_v = v(dac2p)
  let dac2n_v = v(dac2n)
  let ground1 = v(xint1.sp) - v(xint1.sn)
  let ground2 = v(xint2.sp) - v(xint2.sn)
  echo "q$state: virtual grounds differ by $&ground1 V and $&ground2 V"
  echo "vcm_q$state = $&vcm_v"
  echo "rp_p_q$state = $&rp_p"
  echo "rp_n_q$state = $&rp_n"
  echo "r1_p_q$state = $&r1_p"
  echo "r1_n_q$state = $&r1_n"
  echo "rdac1_p_q$state = $&rdac1_p"
  echo "rdac1_n_q$state = $&rdac1_n"
  echo "r2_p_q$state = $&r2_p"
  echo "r2_n_q$state = $&r2_n"
  echo "rdac2_p_q$state = $&rdac2_p"
  echo "rdac2_n_q$state = $&rdac2_n"
  echo "leak1_q$state = $&leak1"
  echo "leak2_q$state = $&leak2"
  echo "dacp_q$state = $&dacp_v"
  echo "dacn_q$state = $&dacn_v"
  echo "dac2p_q$state = $&dac2p_v"
  echo "dac2n_q$state = $&dac2n_v"
end

* flip the bit once from q low and record the copies' currents
alter vstate dc = 0
alter vstateb dc = $supply_level
alter vreset dc = $supply_level
alter lholdfirstp = 1
alter lholdfirstn = 1
alter lholdsecondp = 1
alter lholdsecondn = 1
tran 1n 9u 0 10n
let dac1_current = i(vsenseendp) - i(vsenseendn)
let dac2_current = i(vsenseend2n) - i(vsenseend2p)
set wr_singlescale
set wr_vecnames
wrdata model_dac.dat v(q) dac1_current dac2_current
.endc
.end
