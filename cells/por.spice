* Power-on reset
.subckt por vdd vss por_n

* The trip is one PMOS gate drop at the resistor's current plus the detector's NMOS gate
* drop at a mirrored 2.5 times that current, so it follows the logic's thresholds over the
* corners (0.53 V at ff, 70 C to 0.90 V at ss, 0 C with bcs resistors, 1 ms ramp). The sensing is
* switched off once the reset is released, so the release latches and the 0.2 uA that the sensor
* draws during the reset stops. A supply dip is detected only if it collapses the supply (see
* the dump below).

* sense a PMOS gate drop below vdd while the reset is asserted
xenable top por_n vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; switch, low leakage
xdiode sense sense top vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate drop, 4 um2 for matching
xcurrent sense vss vss rppd w=0.5u l=3892u b=0 ; 2 MOhm, 0.1 to 0.3 uA at the trip

* flag a low supply until the detector sinks the mirrored current
xmirror supply_low sense top vdd sg13_lv_pmos w=2.5u l=4u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 times the diode, sets the trip
xdetect supply_low sense vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate drop, 4 um2 for matching
xhold supply_low por_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; latch, least subthreshold leakage

* Keep the charge switch weak and bleed the timer through the dump switch below, so that
* the timer stays empty while the supply is below 0.2 V and no device has gain. This holds for
* a ramp to 1.08 V within 1 ms; a 10 ms ramp at ff, 70 C fills the timer through the switch's
* leakage, and the reset never asserts.

* time the release
xcharge timer_switch supply_low vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak below 0.2 V
xrtimer timer_switch timer vss rppd w=0.5u l=3928u b=0 ; 2 MOhm
xctimer timer vss cap_cmim w=36.5u l=36.5u ; 2 pF
xdischarge timer supply_low vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch, low leakage

* Empty the timer when the supply collapses. A diode keeps a small capacitor a threshold
* below vdd; once vdd falls under it, the pass switch lifts the dump gate from that charge
* and the timer empties, so the next ramp starts in reset even after a short brown-out.
xkeepdiode vdd vdd keep vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode, blocks when vdd falls
xkeep keep vss cap_cmim w=8.2u l=8.2u ; 0.1 pF, holds the dump gate for tens of us
xpass dump_gate vdd keep keep sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; on once vdd is below keep, long for low leakage
xpulldown dump_gate vdd vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the dump off while vdd is up
xdump timer dump_gate vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; empties 2 pF in under 0.1 us, and bleeds it when off

* buffer the timer
xbuffer1p timer_b timer vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; low leakage
xbuffer1n timer_b timer vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic
xbuffer2p por_n timer_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xbuffer2n por_n timer_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
.ends
