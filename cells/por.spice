* Power-on reset
.subckt por vdd vss por_n

* The sense node sits three PMOS drops below vdd, each drop set by leakage currents
* of both device types, which cancels most of the process spread of the threshold
* (0.8 to 1.0 V over the corners). The sensing is switched off once the reset is
* released, so the release latches and a brown-out is not detected again.

* sense three PMOS drops below vdd while the reset is asserted
xenable top por_n vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; switch, low leakage
xdrop1 drop1 drop1 top top sg13_lv_pmos w=1.5u l=3u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; threshold
xdrop2 drop2 drop2 drop1 drop1 sg13_lv_pmos w=1.5u l=3u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; threshold
xdrop3 sense sense drop2 drop2 sg13_lv_pmos w=1.5u l=3u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; threshold
xleakn sense vss vss vss sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u ; leakage reference
xleakp vss sense sense sense sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; leakage reference

* flag a low supply
xlowenable low_enable por_n vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, low leakage
xlowp supply_low sense low_enable vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sets the threshold
xlown supply_low sense vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sets the threshold
xhold supply_low por_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; latch, least subthreshold leakage

* Keep the charge switch weak and bleed the timer, so that the timer stays empty
* while the supply is below 0.2 V and no device has gain.

* time the release
xcharge timer_switch supply_low vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak below 0.2 V
xrtimer timer_switch timer vss rppd w=0.5u l=3928u b=0 ; 2 MOhm
xctimer timer vss cap_cmim w=36.5u l=36.5u ; 2 pF
xdischarge timer supply_low vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch, low leakage
xbleed timer vss vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; leakage bleed

* buffer the timer
xbuffer1p timer_b timer vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; low leakage
xbuffer1n timer_b timer vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic
xbuffer2p por_n timer_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xbuffer2n por_n timer_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
.ends
