* First integrator with tuner
.subckt int1 inp inn x1p x1n tune rst ph1 ph2 straight crossed w0 w1 w2 w3 w4 wb0 wb1 wb2 wb3 wb4 vref vcm ib dacp dacn vdd vss

* input resistors R1, two 0.4 MOhm units a side
xr1p1 inp r1pm vss rppd w=0.5u l=778.5u b=0 $ 0.4 MOhm unit, 260 Ohm/sq; units shared with Rdac1 for the ratio
xr1p2 r1pm r1p vss rppd w=0.5u l=778.5u b=0
xr1n1 inn r1nm vss rppd w=0.5u l=778.5u b=0 $ 0.4 MOhm unit, 260 Ohm/sq; units shared with Rdac1 for the ratio
xr1n2 r1nm r1n vss rppd w=0.5u l=778.5u b=0

* DAC resistors Rdac1, five units a side
xrdp1 dacp rdp1 vss rppd w=0.5u l=778.5u b=0 $ 2 MOhm = 2 Rin: DAC level 300 mV differential
xrdp2 rdp1 rdp2 vss rppd w=0.5u l=778.5u b=0
xrdp3 rdp2 rdp3 vss rppd w=0.5u l=778.5u b=0
xrdp4 rdp3 rdp4 vss rppd w=0.5u l=778.5u b=0
xrdp5 rdp4 sp vss rppd w=0.5u l=778.5u b=0
xrdn1 dacn rdn1 vss rppd w=0.5u l=778.5u b=0 $ 2 MOhm = 2 Rin: DAC level 300 mV differential
xrdn2 rdn1 rdn2 vss rppd w=0.5u l=778.5u b=0
xrdn3 rdn2 rdn3 vss rppd w=0.5u l=778.5u b=0
xrdn4 rdn3 rdn4 vss rppd w=0.5u l=778.5u b=0
xrdn5 rdn4 sn vss rppd w=0.5u l=778.5u b=0

* input switches, open in tune and power-down
xsinp r1p tuneb sp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Ron 0.5 kOhm: 0.06% of Rin
xsinn r1n tuneb sn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtunep tuneb tune vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum inverter
xtunen tuneb tune vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* amplifier; sp is its inverting input for x1p
xota sn sp x1p x1n vcm ib straight crossed vdd vss ota1

* integrating banks
xbankp sp x1p w0 w1 w2 w3 w4 wb0 wb1 wb2 wb3 wb4 vdd vss c1bank
xbankn sn x1n w0 w1 w2 w3 w4 wb0 wb1 wb2 wb3 wb4 vdd vss c1bank

* tuning bank, parked while tune is low
xcsc sp sn w0 w1 w2 w3 w4 wb0 wb1 wb2 wb3 wb4 ph1 ph2 tune vref vdd vss cscbank

* reset switches
xrstp x1p rst sp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ shorts C1 in 20 ns
xrstn x1n rst sn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends int1
