* tesmo tile modes bench: one tile's power in each mode and input state, for the Liberty sum check

* tesmo sumcheck puts the corner's model sections, .temp and .param vdd on the next line
@HEADER@
* the characteriser's options, so that the tiles and the cells' Liberty figures share
* their convergence limits and gmin
.option reltol=1e-4 abstol=1e-14 gmin=1e-15
.include tesmo_rbuf_4.spice
.include tesmo_foot1_hv.spice
.include benches/rated_tile.inc

* k = 8 (the rated footer), active, A = 0
Vdd_k8_active_a0 VDD_k8_active_a0 0 {vdd}
Va_k8_active_a0 A_k8_active_a0 0 0
Vsl_k8_active_a0 SLEEP_k8_active_a0 0 0
xb_k8_active_a0_1 A_k8_active_a0 X_k8_active_a0_1 VDD_k8_active_a0 0 VGND_k8_active_a0 tesmo_rbuf_4
xb_k8_active_a0_2 A_k8_active_a0 X_k8_active_a0_2 VDD_k8_active_a0 0 VGND_k8_active_a0 tesmo_rbuf_4
xb_k8_active_a0_3 A_k8_active_a0 X_k8_active_a0_3 VDD_k8_active_a0 0 VGND_k8_active_a0 tesmo_rbuf_4
xb_k8_active_a0_4 A_k8_active_a0 X_k8_active_a0_4 VDD_k8_active_a0 0 VGND_k8_active_a0 tesmo_rbuf_4
xf_k8_active_a0 SLEEP_k8_active_a0 VGND_k8_active_a0 VDD_k8_active_a0 0 tile_foot1_hv

* k = 8 (the rated footer), active, A = 1
Vdd_k8_active_a1 VDD_k8_active_a1 0 {vdd}
Va_k8_active_a1 A_k8_active_a1 0 {vdd}
Vsl_k8_active_a1 SLEEP_k8_active_a1 0 0
xb_k8_active_a1_1 A_k8_active_a1 X_k8_active_a1_1 VDD_k8_active_a1 0 VGND_k8_active_a1 tesmo_rbuf_4
xb_k8_active_a1_2 A_k8_active_a1 X_k8_active_a1_2 VDD_k8_active_a1 0 VGND_k8_active_a1 tesmo_rbuf_4
xb_k8_active_a1_3 A_k8_active_a1 X_k8_active_a1_3 VDD_k8_active_a1 0 VGND_k8_active_a1 tesmo_rbuf_4
xb_k8_active_a1_4 A_k8_active_a1 X_k8_active_a1_4 VDD_k8_active_a1 0 VGND_k8_active_a1 tesmo_rbuf_4
xf_k8_active_a1 SLEEP_k8_active_a1 VGND_k8_active_a1 VDD_k8_active_a1 0 tile_foot1_hv

* k = 8 (the rated footer), sleep, A = 0
Vdd_k8_sleep_a0 VDD_k8_sleep_a0 0 {vdd}
Va_k8_sleep_a0 A_k8_sleep_a0 0 0
Vsl_k8_sleep_a0 SLEEP_k8_sleep_a0 0 {vdd}
xb_k8_sleep_a0_1 A_k8_sleep_a0 X_k8_sleep_a0_1 VDD_k8_sleep_a0 0 VGND_k8_sleep_a0 tesmo_rbuf_4
xb_k8_sleep_a0_2 A_k8_sleep_a0 X_k8_sleep_a0_2 VDD_k8_sleep_a0 0 VGND_k8_sleep_a0 tesmo_rbuf_4
xb_k8_sleep_a0_3 A_k8_sleep_a0 X_k8_sleep_a0_3 VDD_k8_sleep_a0 0 VGND_k8_sleep_a0 tesmo_rbuf_4
xb_k8_sleep_a0_4 A_k8_sleep_a0 X_k8_sleep_a0_4 VDD_k8_sleep_a0 0 VGND_k8_sleep_a0 tesmo_rbuf_4
xf_k8_sleep_a0 SLEEP_k8_sleep_a0 VGND_k8_sleep_a0 VDD_k8_sleep_a0 0 tile_foot1_hv

* k = 8 (the rated footer), sleep, A = 1
Vdd_k8_sleep_a1 VDD_k8_sleep_a1 0 {vdd}
Va_k8_sleep_a1 A_k8_sleep_a1 0 {vdd}
Vsl_k8_sleep_a1 SLEEP_k8_sleep_a1 0 {vdd}
xb_k8_sleep_a1_1 A_k8_sleep_a1 X_k8_sleep_a1_1 VDD_k8_sleep_a1 0 VGND_k8_sleep_a1 tesmo_rbuf_4
xb_k8_sleep_a1_2 A_k8_sleep_a1 X_k8_sleep_a1_2 VDD_k8_sleep_a1 0 VGND_k8_sleep_a1 tesmo_rbuf_4
xb_k8_sleep_a1_3 A_k8_sleep_a1 X_k8_sleep_a1_3 VDD_k8_sleep_a1 0 VGND_k8_sleep_a1 tesmo_rbuf_4
xb_k8_sleep_a1_4 A_k8_sleep_a1 X_k8_sleep_a1_4 VDD_k8_sleep_a1 0 VGND_k8_sleep_a1 tesmo_rbuf_4
xf_k8_sleep_a1 SLEEP_k8_sleep_a1 VGND_k8_sleep_a1 VDD_k8_sleep_a1 0 tile_foot1_hv

* k = 4, active, A = 0
Vdd_k4_active_a0 VDD_k4_active_a0 0 {vdd}
Va_k4_active_a0 A_k4_active_a0 0 0
Vsl_k4_active_a0 SLEEP_k4_active_a0 0 0
xb_k4_active_a0_1 A_k4_active_a0 X_k4_active_a0_1 VDD_k4_active_a0 0 VGND_k4_active_a0 tesmo_rbuf_4
xb_k4_active_a0_2 A_k4_active_a0 X_k4_active_a0_2 VDD_k4_active_a0 0 VGND_k4_active_a0 tesmo_rbuf_4
xb_k4_active_a0_3 A_k4_active_a0 X_k4_active_a0_3 VDD_k4_active_a0 0 VGND_k4_active_a0 tesmo_rbuf_4
xb_k4_active_a0_4 A_k4_active_a0 X_k4_active_a0_4 VDD_k4_active_a0 0 VGND_k4_active_a0 tesmo_rbuf_4
xf_k4_active_a0_1 SLEEP_k4_active_a0 VGND_k4_active_a0 VDD_k4_active_a0 0 tesmo_foot1_hv
xf_k4_active_a0_2 SLEEP_k4_active_a0 VGND_k4_active_a0 VDD_k4_active_a0 0 tesmo_foot1_hv
xf_k4_active_a0_3 SLEEP_k4_active_a0 VGND_k4_active_a0 VDD_k4_active_a0 0 tesmo_foot1_hv
xf_k4_active_a0_4 SLEEP_k4_active_a0 VGND_k4_active_a0 VDD_k4_active_a0 0 tesmo_foot1_hv

* k = 4, active, A = 1
Vdd_k4_active_a1 VDD_k4_active_a1 0 {vdd}
Va_k4_active_a1 A_k4_active_a1 0 {vdd}
Vsl_k4_active_a1 SLEEP_k4_active_a1 0 0
xb_k4_active_a1_1 A_k4_active_a1 X_k4_active_a1_1 VDD_k4_active_a1 0 VGND_k4_active_a1 tesmo_rbuf_4
xb_k4_active_a1_2 A_k4_active_a1 X_k4_active_a1_2 VDD_k4_active_a1 0 VGND_k4_active_a1 tesmo_rbuf_4
xb_k4_active_a1_3 A_k4_active_a1 X_k4_active_a1_3 VDD_k4_active_a1 0 VGND_k4_active_a1 tesmo_rbuf_4
xb_k4_active_a1_4 A_k4_active_a1 X_k4_active_a1_4 VDD_k4_active_a1 0 VGND_k4_active_a1 tesmo_rbuf_4
xf_k4_active_a1_1 SLEEP_k4_active_a1 VGND_k4_active_a1 VDD_k4_active_a1 0 tesmo_foot1_hv
xf_k4_active_a1_2 SLEEP_k4_active_a1 VGND_k4_active_a1 VDD_k4_active_a1 0 tesmo_foot1_hv
xf_k4_active_a1_3 SLEEP_k4_active_a1 VGND_k4_active_a1 VDD_k4_active_a1 0 tesmo_foot1_hv
xf_k4_active_a1_4 SLEEP_k4_active_a1 VGND_k4_active_a1 VDD_k4_active_a1 0 tesmo_foot1_hv

* k = 4, sleep, A = 0
Vdd_k4_sleep_a0 VDD_k4_sleep_a0 0 {vdd}
Va_k4_sleep_a0 A_k4_sleep_a0 0 0
Vsl_k4_sleep_a0 SLEEP_k4_sleep_a0 0 {vdd}
xb_k4_sleep_a0_1 A_k4_sleep_a0 X_k4_sleep_a0_1 VDD_k4_sleep_a0 0 VGND_k4_sleep_a0 tesmo_rbuf_4
xb_k4_sleep_a0_2 A_k4_sleep_a0 X_k4_sleep_a0_2 VDD_k4_sleep_a0 0 VGND_k4_sleep_a0 tesmo_rbuf_4
xb_k4_sleep_a0_3 A_k4_sleep_a0 X_k4_sleep_a0_3 VDD_k4_sleep_a0 0 VGND_k4_sleep_a0 tesmo_rbuf_4
xb_k4_sleep_a0_4 A_k4_sleep_a0 X_k4_sleep_a0_4 VDD_k4_sleep_a0 0 VGND_k4_sleep_a0 tesmo_rbuf_4
xf_k4_sleep_a0_1 SLEEP_k4_sleep_a0 VGND_k4_sleep_a0 VDD_k4_sleep_a0 0 tesmo_foot1_hv
xf_k4_sleep_a0_2 SLEEP_k4_sleep_a0 VGND_k4_sleep_a0 VDD_k4_sleep_a0 0 tesmo_foot1_hv
xf_k4_sleep_a0_3 SLEEP_k4_sleep_a0 VGND_k4_sleep_a0 VDD_k4_sleep_a0 0 tesmo_foot1_hv
xf_k4_sleep_a0_4 SLEEP_k4_sleep_a0 VGND_k4_sleep_a0 VDD_k4_sleep_a0 0 tesmo_foot1_hv

* k = 4, sleep, A = 1
Vdd_k4_sleep_a1 VDD_k4_sleep_a1 0 {vdd}
Va_k4_sleep_a1 A_k4_sleep_a1 0 {vdd}
Vsl_k4_sleep_a1 SLEEP_k4_sleep_a1 0 {vdd}
xb_k4_sleep_a1_1 A_k4_sleep_a1 X_k4_sleep_a1_1 VDD_k4_sleep_a1 0 VGND_k4_sleep_a1 tesmo_rbuf_4
xb_k4_sleep_a1_2 A_k4_sleep_a1 X_k4_sleep_a1_2 VDD_k4_sleep_a1 0 VGND_k4_sleep_a1 tesmo_rbuf_4
xb_k4_sleep_a1_3 A_k4_sleep_a1 X_k4_sleep_a1_3 VDD_k4_sleep_a1 0 VGND_k4_sleep_a1 tesmo_rbuf_4
xb_k4_sleep_a1_4 A_k4_sleep_a1 X_k4_sleep_a1_4 VDD_k4_sleep_a1 0 VGND_k4_sleep_a1 tesmo_rbuf_4
xf_k4_sleep_a1_1 SLEEP_k4_sleep_a1 VGND_k4_sleep_a1 VDD_k4_sleep_a1 0 tesmo_foot1_hv
xf_k4_sleep_a1_2 SLEEP_k4_sleep_a1 VGND_k4_sleep_a1 VDD_k4_sleep_a1 0 tesmo_foot1_hv
xf_k4_sleep_a1_3 SLEEP_k4_sleep_a1 VGND_k4_sleep_a1 VDD_k4_sleep_a1 0 tesmo_foot1_hv
xf_k4_sleep_a1_4 SLEEP_k4_sleep_a1 VGND_k4_sleep_a1 VDD_k4_sleep_a1 0 tesmo_foot1_hv

.control
op
let tile_k8_active_a0_pw = -(v(VDD_k8_active_a0) * i(Vdd_k8_active_a0) + v(A_k8_active_a0) * i(Va_k8_active_a0) + v(SLEEP_k8_active_a0) * i(Vsl_k8_active_a0)) * 1e12
let tile_k8_active_a1_pw = -(v(VDD_k8_active_a1) * i(Vdd_k8_active_a1) + v(A_k8_active_a1) * i(Va_k8_active_a1) + v(SLEEP_k8_active_a1) * i(Vsl_k8_active_a1)) * 1e12
let tile_k8_sleep_a0_pw = -(v(VDD_k8_sleep_a0) * i(Vdd_k8_sleep_a0) + v(A_k8_sleep_a0) * i(Va_k8_sleep_a0) + v(SLEEP_k8_sleep_a0) * i(Vsl_k8_sleep_a0)) * 1e12
let tile_k8_sleep_a1_pw = -(v(VDD_k8_sleep_a1) * i(Vdd_k8_sleep_a1) + v(A_k8_sleep_a1) * i(Va_k8_sleep_a1) + v(SLEEP_k8_sleep_a1) * i(Vsl_k8_sleep_a1)) * 1e12
let tile_k4_active_a0_pw = -(v(VDD_k4_active_a0) * i(Vdd_k4_active_a0) + v(A_k4_active_a0) * i(Va_k4_active_a0) + v(SLEEP_k4_active_a0) * i(Vsl_k4_active_a0)) * 1e12
let tile_k4_active_a1_pw = -(v(VDD_k4_active_a1) * i(Vdd_k4_active_a1) + v(A_k4_active_a1) * i(Va_k4_active_a1) + v(SLEEP_k4_active_a1) * i(Vsl_k4_active_a1)) * 1e12
let tile_k4_sleep_a0_pw = -(v(VDD_k4_sleep_a0) * i(Vdd_k4_sleep_a0) + v(A_k4_sleep_a0) * i(Va_k4_sleep_a0) + v(SLEEP_k4_sleep_a0) * i(Vsl_k4_sleep_a0)) * 1e12
let tile_k4_sleep_a1_pw = -(v(VDD_k4_sleep_a1) * i(Vdd_k4_sleep_a1) + v(A_k4_sleep_a1) * i(Va_k4_sleep_a1) + v(SLEEP_k4_sleep_a1) * i(Vsl_k4_sleep_a1)) * 1e12
let tile_k8_sleep_a0_vgnd_v = v(VGND_k8_sleep_a0)
let tile_k8_sleep_a1_vgnd_v = v(VGND_k8_sleep_a1)
let tile_k4_sleep_a0_vgnd_v = v(VGND_k4_sleep_a0)
let tile_k4_sleep_a1_vgnd_v = v(VGND_k4_sleep_a1)
print tile_k8_active_a0_pw tile_k8_active_a1_pw tile_k8_sleep_a0_pw tile_k8_sleep_a1_pw
print tile_k4_active_a0_pw tile_k4_active_a1_pw tile_k4_sleep_a0_pw tile_k4_sleep_a1_pw
print tile_k8_sleep_a0_vgnd_v tile_k8_sleep_a1_vgnd_v tile_k4_sleep_a0_vgnd_v tile_k4_sleep_a1_vgnd_v
.endc

.end
