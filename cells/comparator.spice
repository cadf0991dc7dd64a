* StrongARM comparator with preamplifier and SR latch
.subckt comparator x2p x2n clk sleep q qb vdd vss

* invert the clock for the resets
xclockp clock_b clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; speed
xclockn clock_b clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; speed

* invert sleep for the reference switch
xsleepp running sleep vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; switch drive
xsleepn running sleep vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; switch drive

* bias the preamplifier from a resistor
* The load resistors match the reference resistor, so the output level follows the
* supply less one gate drop and not the resistor corner.
xreference bias bias vdd vdd sg13_lv_pmos w=6.8u l=4u ng=16 as=2.312p ad=2.312p ps=14.96u pd=14.96u ; gm/ID 10, 2 uA
xreference_resistor bias enabled vss rppd w=0.5u l=681u b=0 ; 350 kOhm: 2 uA at tt
xenable enabled running vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
xpark bias running vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; parks the mirror off in sleep

* amplify about eight times into resistors
* The preamplifier holds x2 away from the latch: its own pair sees only the attenuated
* swing of its outputs.
xpretail pretail bias vdd vdd sg13_lv_pmos w=13.6u l=4u ng=32 as=4.624p ad=4.624p ps=29.92u pd=29.92u ; 4 uA, twice the reference
xpreinputp pre_n x2p pretail vdd sg13_lv_pmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=41.36u pd=41.36u ; offset, 40 um2
xpreinputn pre_p x2n pretail vdd sg13_lv_pmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=41.36u pd=41.36u ; offset, 40 um2
xpreloadp pre_p vss vss rppd w=0.5u l=292u b=0 ; 150 kOhm: 0.3 V at tt
xpreloadn pre_n vss vss rppd w=0.5u l=292u b=0 ; 150 kOhm

* Hold the outputs against the latch's kick. Without them a fully tipped preamplifier
* passes about 5 mV of differential kick back to x2.
xholdp pre_p vss cap_cmim w=12.9u l=12.9u ; 250 fF, 60 ns with the loads
xholdn pre_n vss cap_cmim w=12.9u l=12.9u ; 250 fF

* Turn the tail on two gate delays after the resets let go, so that the mismatch
* of the reset switches takes no part in the decision.
xdelay1p clock_delay clock_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; delay
xdelay1n clock_delay clock_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; delay
xdelay2p tail_gate clock_delay vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; delay
xdelay2n tail_gate clock_delay vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; delay

* integrate on the input pair
xtail tail tail_gate vdd vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; limits the input overdrive
xinputp drain_p pre_p tail vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; small kick, offset divided by the preamplifier gain
xinputn drain_n pre_n tail vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; small kick, offset divided by the preamplifier gain

* Half-size dummies, each gated by the opposite input, cancel the differential kickback
* of the input pair's gate-drain charge while the latch regenerates.
xdummyp drain_p pre_n drain_p vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the input
xdummyn drain_n pre_p drain_n vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the input

* regenerate; latch_n rises when x2p > x2n
xlatchpp latch_p latch_n drain_p vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; offset, 2 um2
xlatchnp latch_n latch_p drain_n vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; offset, 2 um2
xlatchpn latch_p latch_n vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; offset, 2 um2
xlatchnn latch_n latch_p vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; offset, 2 um2

* reset to vss while clk is low
xresetdp drain_p clock_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
xresetdn drain_n clock_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
xresetlp latch_p clock_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
xresetln latch_n clock_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch

* Buffer the latch nodes with a high threshold: the SR latch then ignores the common
* rise of both nodes, and its state-dependent load no longer biases the next decision.
xbufferpp reset_b latch_p vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; high threshold
xbufferpn reset_b latch_p vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; high threshold
xbuffernp set_b latch_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; high threshold
xbuffernn set_b latch_n vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; high threshold

* hold the decision
xqp1 q set_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xqp2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xqn1 q set_b q_stack vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xqn2 q_stack qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xqbp1 qb reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xqbp2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xqbn1 qb reset_b qb_stack vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xqbn2 qb_stack q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
.ends
