* test input of tests/test_char.py: a two-stage buffer on VGND, its ports in an order unlike signoff's
.subckt tesmo_rbuf_4 VDD VSS VGND A X
xp1 n A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
xn1 n A VGND VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
xp2 X n VDD VDD sg13_lv_pmos w=3.36u l=0.13u ng=2
xn2 X n VGND VSS sg13_lv_nmos w=2.2u l=0.13u ng=2
.ends tesmo_rbuf_4
