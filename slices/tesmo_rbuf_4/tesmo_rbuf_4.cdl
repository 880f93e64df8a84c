* tesmo_rbuf_4: gated routing buffer, A to X (schematic, written apart from the layout).
* NMOS sources on VGND, NMOS bodies on VSS; PMOS sources and bodies on VDD.
* X is valid only while the tile is active (VGND at 0); a gated output reaches logic
* in another mode only through an isolation slice.
.SUBCKT tesmo_rbuf_4 A X VDD VSS VGND
*.PININFO A:I X:O VDD:B VSS:B VGND:B
MN0 n1 A VGND VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 X n1 VGND VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP1 X n1 VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
.ENDS
