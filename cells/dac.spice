* Feedback DAC drivers
.subckt dac q qb tune frz pd vref vss dacp dacn dac2p dac2n vdd

* decode the mode
xtunep tune_b tune vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xtunen tune_b tune vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic
xnormalp1 normal_stack pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xnormalp2 normal tune normal_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xnormaln1 normal pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic
xnormaln2 normal tune vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic
xreferencep1 reference_stack1 pd vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; logic
xreferencep2 reference_stack2 tune_b reference_stack1 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; logic
xreferencep3 reference frz reference_stack2 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; logic
xreferencen1 reference pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic
xreferencen2 reference tune_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic
xreferencen3 reference frz vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic

* Every driver has the same AND-OR-invert stack, with the unused input tied low,
* so that the four outputs switch with the same delay.

* gate and drive dacp
xgatepp1 up_p reference vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; speed
xgatepp2 drive_p qb up_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; speed
xgatepp3 drive_p normal up_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; speed
xgatepn1 drive_p qb down_p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; speed
xgatepn2 down_p normal vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; speed
xgatepn3 drive_p reference vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; speed
xdacpp dacp drive_p vref vref sg13_lv_pmos w=30u l=0.13u ng=10 as=10.2p ad=10.2p ps=66.8u pd=66.8u ; Ron 630 Ohm at slow
xdacpn dacp drive_p vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; Ron 560 Ohm at slow

* gate and drive dacn
xgatenp1 up_n vss vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; speed
xgatenp2 drive_n q up_n vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; speed
xgatenp3 drive_n normal up_n vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; speed
xgatenn1 drive_n q down_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; speed
xgatenn2 down_n normal vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; speed
xgatenn3 drive_n vss vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; speed
xdacnp dacn drive_n vref vref sg13_lv_pmos w=30u l=0.13u ng=10 as=10.2p ad=10.2p ps=66.8u pd=66.8u ; Ron 630 Ohm at slow
xdacnn dacn drive_n vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; Ron 560 Ohm at slow

* gate and drive dac2p
xgate2pp1 up_2p vss vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; speed
xgate2pp2 drive_2p qb up_2p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; speed
xgate2pp3 drive_2p normal up_2p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; speed
xgate2pn1 drive_2p qb down_2p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; speed
xgate2pn2 down_2p normal vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; speed
xgate2pn3 drive_2p vss vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; speed
xdac2pp dac2p drive_2p vref vref sg13_lv_pmos w=30u l=0.13u ng=10 as=10.2p ad=10.2p ps=66.8u pd=66.8u ; Ron 630 Ohm at slow
xdac2pn dac2p drive_2p vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; Ron 560 Ohm at slow

* gate and drive dac2n
xgate2np1 up_2n vss vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; speed
xgate2np2 drive_2n q up_2n vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; speed
xgate2np3 drive_2n normal up_2n vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; speed
xgate2nn1 drive_2n q down_2n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; speed
xgate2nn2 down_2n normal vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; speed
xgate2nn3 drive_2n vss vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; speed
xdac2np dac2n drive_2n vref vref sg13_lv_pmos w=30u l=0.13u ng=10 as=10.2p ad=10.2p ps=66.8u pd=66.8u ; Ron 630 Ohm at slow
xdac2nn dac2n drive_2n vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; Ron 560 Ohm at slow
.ends
