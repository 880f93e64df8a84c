* test input of tests/test_char.py: a footer with its driver, for one real leakage run
.subckt tesmo_foot1_hv SLEEP VGND VDD VSS
xdp g SLEEP VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
xdn g SLEEP VSS VSS sg13_hv_nmos w=0.43u l=0.45u ng=1
xf VGND g VSS VSS sg13_hv_nmos w=31.05u l=0.6u ng=15
.ends tesmo_foot1_hv
