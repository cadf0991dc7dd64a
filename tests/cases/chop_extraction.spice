* int1 extracted with its wiring, cut down
.subckt int1 inp inn x1p x1n straight crossed vdd vss
X0 xota_drainp xota_gatep xota_tail vdd sg13_lv_pmos w=250u l=4u
C0 sp vss 10f
C1 sp w0 5f
C2 sp sn 2f
C3 xota_firstp xota_firstn 3f
C4 x1p xbankp_g0 4e-15
C5 w0 vss 1p
C6 xota_firstp xota_firstp 1f
C7 sn vss 1.5e-15
C8 x1n vss 6f
C9 x1n x1p 0.5fF
C10 xota_gatep vss 2f
C11 xota_gaten vss 2f
C12 xota_drainp vss 1f
C13 xota_drainn vss 1f
C14 xota_zerop vdd 7f
C15 xota_zeron xota_zerop 0.25f
C16 xota_sense x1p 1.25f
C17 xota_tail vss 3f
C18 xota_firstp vss 2f
.ends int1
