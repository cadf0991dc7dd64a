* Constant-gm bias
.subckt bias vdd vss pd ib1 ib2

* invert power-down
xinvertp active pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xinvertn active pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic

* mirror the two branches
xmirror nmos_gate pmos_gate vdd vdd sg13_lv_pmos w=2.5u l=4u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; gm/ID 13, L 4u
xdiode pmos_gate pmos_gate vdd vdd sg13_lv_pmos w=2.5u l=4u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; gm/ID 13, L 4u

* compare a unit with eight units over Rb
xunitcascode nmos_gate cascode unit vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, gm/ID 24
xunit unit nmos_gate vss vss sg13_lv_nmos w=2.5u l=4u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; gm/ID 20, L 4u
xwidecascode wide_top cascode wide vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, gm/ID 25
xwide wide nmos_gate degenerated vss sg13_lv_nmos w=20u l=4u ng=8 as=6.8p ad=6.8p ps=45.44u pd=45.44u ; K 8, gm/ID 29
xrb degenerated vss vss rppd w=0.5u l=300u b=0 ; 153 kOhm for 0.5 uA

* bias the cascodes two gate drops up
xcascodesource cascode pmos_gate vdd vdd sg13_lv_pmos w=1.25u l=4u as=0.425p ad=0.425p ps=3.18u pd=3.18u ; half current
xcascodeupper cascode cascode stack vss sg13_lv_nmos w=2.5u l=4u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; gm/ID 23, L 4u
xcascodelower stack stack vss vss sg13_lv_nmos w=2.5u l=4u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; gm/ID 23, L 4u

* sink 1 uA at each output
xsink1cascode sink1_top cascode sink1 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode, gm/ID 25
xsink1 sink1 nmos_gate vss vss sg13_lv_nmos w=5u l=4u ng=2 as=1.7p ad=1.7p ps=11.36u pd=11.36u ; two units
xsink2cascode sink2_top cascode sink2 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode, gm/ID 25
xsink2 sink2 nmos_gate vss vss sg13_lv_nmos w=5u l=4u ng=2 as=1.7p ad=1.7p ps=11.36u pd=11.36u ; two units

* kick the core out of its zero-current state
xkick pmos_gate kick kick_source vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; low threshold, small gate
xkickenable kick_source active vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
xkicksense kick_sense nmos_gate vss vss sg13_lv_nmos w=2.5u l=4u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; one unit
xpullenable pull1 pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch
xpull1 pull2 pull2 pull1 pull1 sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 14 nA at tt
xpull2 kick kick pull2 pull2 sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 14 nA at tt

* Precharge the kick gate in power-down, so that a release starts the core at once
* instead of waiting for the weak pull-up.
xprecharge kick active vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch

* Hold everything off in power-down. The switches in series with the wide branch, the kick
* sense and the outputs stop the leakage of the long NMOS devices, about 30 nA at fast,
* which the amplifiers would otherwise mirror.
xoffp pmos_gate active vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch
xoffn nmos_gate pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch
xoffcascode cascode pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch
xwideswitch pmos_gate active wide_top vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
xsink1switch ib1 active sink1_top vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
xsink2switch ib2 active sink2_top vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
xkicksenseswitch kick active kick_sense vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch

* Park the amplifiers' bias lines at vdd in power-down. Left floating, each line settles a
* little below vdd on its reference diode and the amplifiers mirror the off switch's leakage,
* about 18 nA at fast and 70 C.
xparkone ib1 active vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch
xparktwo ib2 active vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch
.ends
