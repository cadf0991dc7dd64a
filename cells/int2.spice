* Second integrator
.subckt int2 x1p x1n x2p x2n rst w0 w1 w2 w3 w4 wb0 wb1 wb2 wb3 wb4 vcm ib dac2p dac2n vdd vss

* input resistors R2
xr2p x1p sp vss rppd w=0.5u l=4865u b=0 $ 2.5 MOhm: k2 = T / (R2 C2) = 0.4 keeps x2 150 mV off ground at full scale
xr2n x1n sn vss rppd w=0.5u l=4865u b=0

* DAC resistors Rdac2, crossed so that the direct path adds to the double integral
xrdp dac2p sn vss rppd w=0.5u l=16200u b=0 $ 8.33 MOhm: kd2 = 1.5 k1 k2
xrdn dac2n sp vss rppd w=0.5u l=16200u b=0

* amplifier; sp is its inverting input for x2p
xota sn sp x2p x2n vcm ib vdd vss ota2

* integrating banks
xbankp sp x2p w0 w1 w2 w3 w4 wb0 wb1 wb2 wb3 wb4 vdd vss c2bank
xbankn sn x2n w0 w1 w2 w3 w4 wb0 wb1 wb2 wb3 wb4 vdd vss c2bank

* reset switches
xrstp x2p rst sp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ shorts C2 in 10 ns
xrstn x2n rst sn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads: virtual grounds across the banks, outputs to the comparator
xwsp sp vss cparasitic c=30f
xwsn sn vss cparasitic c=30f
xwxp x2p vss cparasitic c=40f
xwxn x2n vss cparasitic c=40f
.ends int2
