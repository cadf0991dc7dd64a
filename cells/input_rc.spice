* Input RC filter
.subckt input_rc inp inn ip in vss

* source resistors, 0.2 MOhm a side
xrp_p inp ip vss rppd w=0.5u l=389.2u b=0 $ half of a 0.4 MOhm R1 unit, 260 Ohm/sq
xrp_n inn in vss rppd w=0.5u l=389.2u b=0 $ same

* differential RFI cap
xcd ip in cap_cmim w=81.6u l=81.6u $ 10 pF: input pole near 50 kHz with 2 x 0.2 MOhm
.ends input_rc
