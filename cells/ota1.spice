* Two-stage Miller OTA, first integrator
.subckt ota1 inp inn outp outn vcm ib straight crossed vdd vss

* Every mirror and replica keeps one finger width per device type, because the
* narrow-width shift of VT would otherwise break the current ratios.

* mirror the 1 uA reference
xreference ib ib vdd vdd sg13_lv_pmos w=3.4u l=4u ng=2 as=1.156p ad=1.156p ps=7.48u pd=7.48u                     $ gm/ID 10.5 (pmos L 4u, 0.29 uA/um), 1 uA
xreplica_feed load_gate ib vdd vdd sg13_lv_pmos w=1.7u l=4u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u           $ 0.5 uA, reference point
xcmfb_feed cmfb_tail ib vdd vdd sg13_lv_pmos w=3.4u l=4u ng=2 as=1.156p ad=1.156p ps=7.48u pd=7.48u              $ 1 uA, reference point
xsourcep outp ib vdd vdd sg13_lv_pmos w=11.9u l=4u ng=7 as=4.046p ad=4.046p ps=24.48u pd=24.48u                  $ 3.5 uA, reference point
xsourcen outn ib vdd vdd sg13_lv_pmos w=11.9u l=4u ng=7 as=4.046p ad=4.046p ps=24.48u pd=24.48u                  $ 3.5 uA, reference point

* bias the loads from a quarter-size replica
xreplica_top load_gate load_gate replica1 vss sg13_lv_nmos w=6u l=4u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ a quarter of a load, 0.5 uA
xreplica1 replica1 load_gate replica2 vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ a quarter of a load, 0.5 uA
xreplica2 replica2 load_gate replica3 vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ a quarter of a load, 0.5 uA
xreplica3 replica3 load_gate replica4 vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ a quarter of a load, 0.5 uA
xreplica4 replica4 load_gate vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ a quarter of a load, 0.5 uA

* chop the inputs
* straight is high and crossed low when chopping is off. Each gate then sees its own
* input through about 2 kOhm, whose pole with the gate's few pF lies far above the GBW.
* The logic chops at fs/32 = 8 kHz, a multiple of fs/128, so the sinc2 filter's zeros fall
* on every odd harmonic of the chopped offset. fs/64 would sit within three times this
* amplifier's flicker corner, which reaches 1.54 kHz at fast and 70 C.
xchopin_straightp gatep straight inp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ about 2 kOhm at slow, at a 0.3 V input level
xchopin_straightn gaten straight inn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ about 2 kOhm at slow, at a 0.3 V input level
xchopin_crossedp gatep crossed inn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ alike, so each side injects the same charge
xchopin_crossedn gaten crossed inp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ alike, so each side injects the same charge

* take the input on the PMOS pair
* The pair's wells are tied to vdd. The body effect then lifts the tail node,
* which leaves the pair about 0.3 V of drain headroom at a 0.3 V input level.
xinputp drainp gatep tail vdd sg13_lv_pmos w=250u l=4u ng=25 as=85p ad=85p ps=500.7u pd=500.7u                   $ gm/ID 28 (pmos L 4u, 0.008 uA/um), flicker 1000 um2
xinputn drainn gaten tail vdd sg13_lv_pmos w=250u l=4u ng=25 as=85p ad=85p ps=500.7u pd=500.7u                   $ gm/ID 28 (pmos L 4u, 0.008 uA/um), flicker 1000 um2

* chop the pair's signal current
* The switches sit between the pair's drains and firstp/firstn, in the path of the pair's
* current. Below a load cascode they would swap two equal bias currents and leave the
* signal inverted in the crossed phase, and x1 would rail at the first chop edge.
xchopout_straightp firstp straight drainp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ about 2 kOhm at slow: 3 mV off the pair's headroom
xchopout_straightn firstn straight drainn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ about 2 kOhm at slow: 3 mV off the pair's headroom
xchopout_crossedp firstn crossed drainp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ alike, so each side injects the same charge
xchopout_crossedn firstp crossed drainn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ alike, so each side injects the same charge

* load with a wide cascode over a long stack
xloadp_top cascodep load_gate loadp1 vss sg13_lv_nmos w=24u l=4u ng=12 as=8.16p ad=8.16p ps=48.68u pd=48.68u       $ cascode, gm/ID 24 (nmos L 4u, 0.08 uA/um)
xloadp1 loadp1 load_gate loadp2 vss sg13_lv_nmos w=8u l=8u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u            $ gm/ID 9 as one 8u x 32u (nmos L 8u, 1 uA/um), 256 um2
xloadp2 loadp2 load_gate loadp3 vss sg13_lv_nmos w=8u l=8u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u            $ gm/ID 9 as one 8u x 32u (nmos L 8u, 1 uA/um), 256 um2
xloadp3 loadp3 load_gate loadp4 vss sg13_lv_nmos w=8u l=8u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u            $ gm/ID 9 as one 8u x 32u (nmos L 8u, 1 uA/um), 256 um2
xloadp4 loadp4 load_gate vss vss sg13_lv_nmos w=8u l=8u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u               $ gm/ID 9 as one 8u x 32u (nmos L 8u, 1 uA/um), 256 um2
xloadn_top cascoden load_gate loadn1 vss sg13_lv_nmos w=24u l=4u ng=12 as=8.16p ad=8.16p ps=48.68u pd=48.68u       $ cascode, gm/ID 24 (nmos L 4u, 0.08 uA/um)
xloadn1 loadn1 load_gate loadn2 vss sg13_lv_nmos w=8u l=8u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u            $ gm/ID 9 as one 8u x 32u (nmos L 8u, 1 uA/um), 256 um2
xloadn2 loadn2 load_gate loadn3 vss sg13_lv_nmos w=8u l=8u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u            $ gm/ID 9 as one 8u x 32u (nmos L 8u, 1 uA/um), 256 um2
xloadn3 loadn3 load_gate loadn4 vss sg13_lv_nmos w=8u l=8u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u            $ gm/ID 9 as one 8u x 32u (nmos L 8u, 1 uA/um), 256 um2
xloadn4 loadn4 load_gate vss vss sg13_lv_nmos w=8u l=8u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u               $ gm/ID 9 as one 8u x 32u (nmos L 8u, 1 uA/um), 256 um2

* chop the loads
* The loads carry the first stage's bias, so their mismatch is about half of ota1's offset
* and their flicker noise is not the pair's. These switches swap whole loads, cascode and
* stack, between firstp and firstn, which moves both to f_ch. They carry bias alone: the
* pair's chopper above keeps the signal, as a chopper under the cascodes alone would not.
xchopload_straightp firstp straight cascodep vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as the pair's switches, so firstp sees both alike
xchopload_straightn firstn straight cascoden vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as the pair's switches, so firstp sees both alike
xchopload_crossedp firstn crossed cascodep vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ alike, so each side injects the same charge
xchopload_crossedn firstp crossed cascoden vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ alike, so each side injects the same charge

* feed the tail from the CMFB
* The CMFB sets the whole tail current. The tail then settles at twice the load
* current, and a replica ratio error barely moves the output common mode.
xtail tail tail_gate vdd vdd sg13_lv_pmos w=6u l=2u ng=8 as=2.04p ad=2.04p ps=12.68u pd=12.68u                   $ gm/ID 10 (pmos L 2u, 0.67 uA/um), 4 uA

* drive the outputs
* The drivers' offset is not chopped and reaches the input divided by the first stage's gain.
* Four times the area of the first cut halves it, and longer drivers cost phase margin.
xdrivep outp firstp vss vss sg13_lv_nmos w=5.4u l=8u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u                $ gm/ID 10.9 (nmos L 8u, 0.58 uA/um), 3.5 uA, 43 um2
xdriven outn firstn vss vss sg13_lv_nmos w=5.4u l=8u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u                $ gm/ID 10.9 (nmos L 8u, 0.58 uA/um), 3.5 uA, 43 um2

* compensate
* The nulling resistor is about 2.6 times 1/gm of the driver. Its zero then cancels
* the output pole that the integrating capacitor and the virtual ground form, and it
* wins back the margin that the choppers' and the longer drivers' capacitance took.
xmillerp zerop outp cap_cmim w=51.6u l=51.6u                                                                     $ 4 pF, GBW 2 MHz
xmillern zeron outn cap_cmim w=51.6u l=51.6u                                                                     $ 4 pF, GBW 2 MHz
xnullp zerop firstp vss rppd w=1u l=260u b=0                                                                     $ 68 kOhm: 61 degrees at fast on loop1, 52 kOhm gave 58
xnulln zeron firstn vss rppd w=1u l=260u b=0                                                                     $ 68 kOhm: 61 degrees at fast on loop1, 52 kOhm gave 58

* sense the output common mode
* The bypass capacitors are larger than the sensing resistors' own capacitance
* to the substrate. Without them the common-mode loop loses about 20 degrees.
xsensep outp sense vss rppd w=0.5u l=3892u b=0                                                                   $ 2 MOhm, light on the outputs
xsensen outn sense vss rppd w=0.5u l=3892u b=0                                                                   $ 2 MOhm, light on the outputs
xbypassp sense outp cap_cmim w=18.2u l=18.2u                                                                     $ 0.5 pF
xbypassn sense outn cap_cmim w=18.2u l=18.2u                                                                     $ 0.5 pF

* compare with vcm and steer the tail
xcmfb_sense cmfb_dump sense cmfb_tail cmfb_tail sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ gm/ID 18 (pmos L 4u, 0.06 uA/um)
xcmfb_reference cmfb_mirror vcm cmfb_tail cmfb_tail sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ gm/ID 18 (pmos L 4u, 0.06 uA/um)
xdump_top cmfb_dump cmfb_dump dump_source vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ cascode, gm/ID 25 (nmos L 2u, 0.13 uA/um)
xdump dump_source cmfb_dump vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ gm/ID 11 (nmos L 8u, 0.5 uA/um), 0.5 uA
xdiode_top cmfb_mirror cmfb_mirror diode_source vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode, gm/ID 25 (nmos L 2u, 0.13 uA/um)
xdiode diode_source cmfb_mirror vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ gm/ID 11 (nmos L 8u, 0.5 uA/um), 0.5 uA
xmirror_top tail_gate cmfb_mirror mirror_source vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode, gm/ID 25 (nmos L 2u, 0.13 uA/um)
xmirror mirror_source cmfb_mirror vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ gm/ID 11 (nmos L 8u, 0.5 uA/um), 0.5 uA
xtail_diode tail_gate tail_gate vdd vdd sg13_lv_pmos w=0.75u l=2u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ 0.5 uA, an eighth of the tail

.ends ota1
