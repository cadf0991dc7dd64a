* Switched-capacitor tuning bank
.subckt cscbank vgp vgn w0 w1 w2 w3 w4 wb0 wb1 wb2 wb3 wb4 ph1 ph2 tune vref vdd vss

* Two half banks, a and b, swap their near plates between vgp and vgn while their far plates
* swap between vref and vss. At each phase change the half bank arriving at vgp takes
* Csc(w) vref out of it and the other one gives Csc(w) vref to vgn.
* Balance with the first integrator's tune-mode DAC current, Csc(w) vref = (vref/2) T / Rdac1,
* gives Csc(w) = T / (2 Rdac1), so Rdac1 C1(w) = 5 T and Rin C1(w) = 2.5 T with Csc(w) = C1(w) / 10.
* The fixed part is 35.5 units, half a unit short of C1's 36 / 10, so the search, which
* ends on the largest word below balance, rounds to the nearest word. Of those 35.5 units,
* 25 fF are the near plates' own wiring in the drawn int1 (layout/balance.py on its
* extraction), so the schematic draws 34 units and a 3.36 fF trim unit.
* An unused unit is shorted, so it carries no charge whatever its plates do.
* While the loop converts both phases are low and tune is low: each near plate is parked on its
* far plate at vref, so no unit holds charge and the near switches see the virtual grounds
* from a plate 0.3 V above them, off alike on both sides. A bank resting in ph1 would hang
* vref on one virtual ground and vss on the other, and its off unit switches leaked into one
* side only.

* half bank a: far plates at vref unless ph2 is high
xupa fa ph2 vref vref sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.6 V of drive: 1.3 pF in under 50 ns
xdowna fa ph2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xneara1 na ph1 vgn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ near switches alike: injection is common mode
xneara2 na ph2 vgp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xparka na tune fa vref sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the plate at rest only
xfixeda na fa cap_cmim w=3.498u l=3.498u m=34 $ 18.9 fF unit with edge: C1 unit / 10
xtrima na fa cap_cmim w=1.445u l=1.445u $ 3.36 fF: 35.5 units less 25 fF of near-plate wiring
xca0 na0 fa cap_cmim w=3.498u l=3.498u m=1
xona0 na0 w0 na vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Ron 1 kOhm at 0.3 V
xshorta0 na0 wb0 fa vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeps an unused unit at zero charge
xca1 na1 fa cap_cmim w=3.498u l=3.498u m=2
xona1 na1 w1 na vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshorta1 na1 wb1 fa vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xca2 na2 fa cap_cmim w=3.498u l=3.498u m=4
xona2 na2 w2 na vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshorta2 na2 wb2 fa vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xca3 na3 fa cap_cmim w=3.498u l=3.498u m=8
xona3 na3 w3 na vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshorta3 na3 wb3 fa vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xca4 na4 fa cap_cmim w=3.498u l=3.498u m=16
xona4 na4 w4 na vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshorta4 na4 wb4 fa vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* half bank b: far plates at vref unless ph1 is high
xupb fb ph1 vref vref sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.6 V of drive: 1.3 pF in under 50 ns
xdownb fb ph1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnearb1 nb ph1 vgp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ near switches alike: injection is common mode
xnearb2 nb ph2 vgn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xparkb nb tune fb vref sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the plate at rest only
xfixedb nb fb cap_cmim w=3.498u l=3.498u m=34 $ 18.9 fF unit with edge: C1 unit / 10
xtrimb nb fb cap_cmim w=1.445u l=1.445u $ 3.36 fF: 35.5 units less 25 fF of near-plate wiring
xcb0 nb0 fb cap_cmim w=3.498u l=3.498u m=1
xonb0 nb0 w0 nb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Ron 1 kOhm at 0.3 V
xshortb0 nb0 wb0 fb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeps an unused unit at zero charge
xcb1 nb1 fb cap_cmim w=3.498u l=3.498u m=2
xonb1 nb1 w1 nb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshortb1 nb1 wb1 fb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb2 nb2 fb cap_cmim w=3.498u l=3.498u m=4
xonb2 nb2 w2 nb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshortb2 nb2 wb2 fb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb3 nb3 fb cap_cmim w=3.498u l=3.498u m=8
xonb3 nb3 w3 nb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshortb3 nb3 wb3 fb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb4 nb4 fb cap_cmim w=3.498u l=3.498u m=16
xonb4 nb4 w4 nb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshortb4 nb4 wb4 fb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends cscbank
