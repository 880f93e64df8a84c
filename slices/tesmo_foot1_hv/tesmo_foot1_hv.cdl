* tesmo_foot1_hv: plain single-device footer, VGND to VSS, with its always-on driver
* (schematic, written apart from the layout). Footer on when SLEEP = 0.
* MF: the footer device of the template's cells.tesmo_foot1_hv.footer (tests/test_footer_device.py), body on VSS.
* MDP, MDN: the driver inverter G = not SLEEP, hv devices, so that the
* always-on driver leaks little.
.SUBCKT tesmo_foot1_hv SLEEP VGND VDD VSS
*.PININFO SLEEP:I VGND:B VDD:B VSS:B
MDP G SLEEP VDD VDD sg13_hv_pmos w=0.50u l=0.45u ng=1 m=1
MDN G SLEEP VSS VSS sg13_hv_nmos w=0.43u l=0.45u ng=1 m=1
MF VGND G VSS VSS sg13_hv_nmos w=31.05u l=0.6u ng=15 m=1
.ENDS
