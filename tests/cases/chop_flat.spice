* int1 extracted flat, cut down
.subckt int1 inp inn x1p x1n straight crossed vdd vss
X0 xota_drainn xota_gaten xota_tail vdd sg13_lv_pmos w=250u l=4u
X1 xota_gatep straight sn vss sg13_lv_nmos w=2u l=0.13u
X2 xota_gaten straight sp vss sg13_lv_nmos w=2u l=0.13u
X3 xota_gatep crossed sp vss sg13_lv_nmos w=2u l=0.13u
X4 xota_gaten crossed sn vss sg13_lv_nmos w=2u l=0.13u
X5 xota_drainp xota_gatep xota_tail vdd sg13_lv_pmos w=250u l=4u
X6 xota_tail xota_tail_gate vdd vdd sg13_lv_pmos w=6u l=2u
X7 xota_firstp straight xota_drainp vss sg13_lv_nmos w=2u l=0.13u
X8 xota_firstn straight xota_drainn vss sg13_lv_nmos w=2u l=0.13u
X9 xota_firstn crossed xota_drainp vss sg13_lv_nmos w=2u l=0.13u
X10 xota_firstp crossed xota_drainn vss sg13_lv_nmos w=2u l=0.13u
X11 xota_firstp xota_load_gate vss vss sg13_lv_nmos w=8u l=8u
X12 xota_firstn xota_load_gate vss vss sg13_lv_nmos w=8u l=8u
X13 x1p xota_firstp vss vss sg13_lv_nmos w=5.4u l=8u
X14 x1n xota_firstn vss vss sg13_lv_nmos w=5.4u l=8u
X15 inp sp vss rppd w=0.5u l=778.5u b=0
X16 inn sn vss rppd w=0.5u l=778.5u b=0
C0 sp vss 10f
.ends int1
