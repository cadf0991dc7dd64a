* two fingers of one device, one series device, one capacitor
.subckt int1 a b c vdd
X0 a b c vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=5u l=4u pre_layout=0
X1 c b a vdd sg13_lv_pmos ad=3p pd=8u as=4p ps=10u w=5u l=4u pre_layout=0
X2 a c vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X3 a b cap_cmim l=3.5u w=3.5u
.ends int1
