* First integrator capacitor bank
.subckt c1bank vg out w0 w1 w2 w3 w4 wb0 wb1 wb2 wb3 wb4 vdd vss

* fixed part, 36 units
xfixed out vg cap_cmim w=11.175u l=11.175u m=36 $ 189.1 fF unit with edge: 0.6 x 9.77 pF / 31

* binary units with their switches
* An unused unit is shorted, not tied to VCM, so the output's swing does not couple into the
* high-impedance VCM divider.
xc0 out g0 cap_cmim w=11.175u l=11.175u m=1
xon0 g0 w0 vg vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Ron < 1 kOhm at 0.3 V
xoff0 g0 wb0 out vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ shorts an unused unit
xc1 out g1 cap_cmim w=11.175u l=11.175u m=2
xon1 g1 w1 vg vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Ron < 1 kOhm at 0.3 V
xoff1 g1 wb1 out vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2 out g2 cap_cmim w=11.175u l=11.175u m=4
xon2 g2 w2 vg vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Ron < 1 kOhm at 0.3 V
xoff2 g2 wb2 out vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc3 out g3 cap_cmim w=11.175u l=11.175u m=8
xon3 g3 w3 vg vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Ron < 1 kOhm at 0.3 V
xoff3 g3 wb3 out vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc4 out g4 cap_cmim w=11.175u l=11.175u m=16
xon4 g4 w4 vg vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Ron < 1 kOhm at 0.3 V
xoff4 g4 wb4 out vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends c1bank
