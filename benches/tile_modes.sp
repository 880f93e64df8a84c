* tesmo tile modes bench: one tile's power in each mode and input state, for the Liberty sum check
*
* Template: tesmo/char/sumcheck.py puts the corner's model sections, .temp and .param vdd
* (tesmo.spice.CORNERS) in place of @HEADER@, copies the extracted tesmo_rbuf_4 and
* tesmo_foot1_hv (build/extracted/, from signoff extract) into the run folder and runs
* the deck with tesmo.spice, one deck per corner.
*
* Eight separate tiles in one operating point. A tile is four tesmo_rbuf_4 (A X VDD VSS
* VGND) on one VGND, with one A source and X open, and k tesmo_foot1_hv slices (SLEEP VGND
* VDD VSS) on that VGND and one SLEEP; every tile has its own VDD, A and SLEEP sources,
* VSS is node 0. The tiles are
*   k = 8 (the rated tile's footer) and k = 4,
*   active (SLEEP = 0) and sleep (SLEEP = vdd),
*   A = 0 and A = vdd.
* The options are the characteriser's (tesmo/char/measure.py), so that the tile and the
* cells' Liberty figures are taken with the same convergence limits and gmin.
* Figures, for each tile k<k>_<mode>_a<s>:
*   tile_k<k>_<mode>_a<s>_pw     power delivered by the tile's VDD, A and SLEEP sources,
*                                the sum of V x I, pW
*   tile_k<k>_sleep_a<s>_vgnd_v  v(VGND) of a sleeping tile, V

@HEADER@
.option reltol=1e-4 abstol=1e-14 gmin=1e-15
.include tesmo_rbuf_4.spice
.include tesmo_foot1_hv.spice

* k = 8, active, A = 0
Vdd_k8_active_a0 VDD_k8_active_a0 0 {vdd}
Va_k8_active_a0 A_k8_active_a0 0 0
Vsl_k8_active_a0 SLEEP_k8_active_a0 0 0
xb_k8_active_a0_1 A_k8_active_a0 X_k8_active_a0_1 VDD_k8_active_a0 0 VGND_k8_active_a0 tesmo_rbuf_4
xb_k8_active_a0_2 A_k8_active_a0 X_k8_active_a0_2 VDD_k8_active_a0 0 VGND_k8_active_a0 tesmo_rbuf_4
xb_k8_active_a0_3 A_k8_active_a0 X_k8_active_a0_3 VDD_k8_active_a0 0 VGND_k8_active_a0 tesmo_rbuf_4
xb_k8_active_a0_4 A_k8_active_a0 X_k8_active_a0_4 VDD_k8_active_a0 0 VGND_k8_active_a0 tesmo_rbuf_4
xf_k8_active_a0_1 SLEEP_k8_active_a0 VGND_k8_active_a0 VDD_k8_active_a0 0 tesmo_foot1_hv
xf_k8_active_a0_2 SLEEP_k8_active_a0 VGND_k8_active_a0 VDD_k8_active_a0 0 tesmo_foot1_hv
xf_k8_active_a0_3 SLEEP_k8_active_a0 VGND_k8_active_a0 VDD_k8_active_a0 0 tesmo_foot1_hv
xf_k8_active_a0_4 SLEEP_k8_active_a0 VGND_k8_active_a0 VDD_k8_active_a0 0 tesmo_foot1_hv
xf_k8_active_a0_5 SLEEP_k8_active_a0 VGND_k8_active_a0 VDD_k8_active_a0 0 tesmo_foot1_hv
xf_k8_active_a0_6 SLEEP_k8_active_a0 VGND_k8_active_a0 VDD_k8_active_a0 0 tesmo_foot1_hv
xf_k8_active_a0_7 SLEEP_k8_active_a0 VGND_k8_active_a0 VDD_k8_active_a0 0 tesmo_foot1_hv
xf_k8_active_a0_8 SLEEP_k8_active_a0 VGND_k8_active_a0 VDD_k8_active_a0 0 tesmo_foot1_hv

* k = 8, active, A = 1
Vdd_k8_active_a1 VDD_k8_active_a1 0 {vdd}
Va_k8_active_a1 A_k8_active_a1 0 {vdd}
Vsl_k8_active_a1 SLEEP_k8_active_a1 0 0
xb_k8_active_a1_1 A_k8_active_a1 X_k8_active_a1_1 VDD_k8_active_a1 0 VGND_k8_active_a1 tesmo_rbuf_4
xb_k8_active_a1_2 A_k8_active_a1 X_k8_active_a1_2 VDD_k8_active_a1 0 VGND_k8_active_a1 tesmo_rbuf_4
xb_k8_active_a1_3 A_k8_active_a1 X_k8_active_a1_3 VDD_k8_active_a1 0 VGND_k8_active_a1 tesmo_rbuf_4
xb_k8_active_a1_4 A_k8_active_a1 X_k8_active_a1_4 VDD_k8_active_a1 0 VGND_k8_active_a1 tesmo_rbuf_4
xf_k8_active_a1_1 SLEEP_k8_active_a1 VGND_k8_active_a1 VDD_k8_active_a1 0 tesmo_foot1_hv
xf_k8_active_a1_2 SLEEP_k8_active_a1 VGND_k8_active_a1 VDD_k8_active_a1 0 tesmo_foot1_hv
xf_k8_active_a1_3 SLEEP_k8_active_a1 VGND_k8_active_a1 VDD_k8_active_a1 0 tesmo_foot1_hv
xf_k8_active_a1_4 SLEEP_k8_active_a1 VGND_k8_active_a1 VDD_k8_active_a1 0 tesmo_foot1_hv
xf_k8_active_a1_5 SLEEP_k8_active_a1 VGND_k8_active_a1 VDD_k8_active_a1 0 tesmo_foot1_hv
xf_k8_active_a1_6 SLEEP_k8_active_a1 VGND_k8_active_a1 VDD_k8_active_a1 0 tesmo_foot1_hv
xf_k8_active_a1_7 SLEEP_k8_active_a1 VGND_k8_active_a1 VDD_k8_active_a1 0 tesmo_foot1_hv
xf_k8_active_a1_8 SLEEP_k8_active_a1 VGND_k8_active_a1 VDD_k8_active_a1 0 tesmo_foot1_hv

* k = 8, sleep, A = 0
Vdd_k8_sleep_a0 VDD_k8_sleep_a0 0 {vdd}
Va_k8_sleep_a0 A_k8_sleep_a0 0 0
Vsl_k8_sleep_a0 SLEEP_k8_sleep_a0 0 {vdd}
xb_k8_sleep_a0_1 A_k8_sleep_a0 X_k8_sleep_a0_1 VDD_k8_sleep_a0 0 VGND_k8_sleep_a0 tesmo_rbuf_4
xb_k8_sleep_a0_2 A_k8_sleep_a0 X_k8_sleep_a0_2 VDD_k8_sleep_a0 0 VGND_k8_sleep_a0 tesmo_rbuf_4
xb_k8_sleep_a0_3 A_k8_sleep_a0 X_k8_sleep_a0_3 VDD_k8_sleep_a0 0 VGND_k8_sleep_a0 tesmo_rbuf_4
xb_k8_sleep_a0_4 A_k8_sleep_a0 X_k8_sleep_a0_4 VDD_k8_sleep_a0 0 VGND_k8_sleep_a0 tesmo_rbuf_4
xf_k8_sleep_a0_1 SLEEP_k8_sleep_a0 VGND_k8_sleep_a0 VDD_k8_sleep_a0 0 tesmo_foot1_hv
xf_k8_sleep_a0_2 SLEEP_k8_sleep_a0 VGND_k8_sleep_a0 VDD_k8_sleep_a0 0 tesmo_foot1_hv
xf_k8_sleep_a0_3 SLEEP_k8_sleep_a0 VGND_k8_sleep_a0 VDD_k8_sleep_a0 0 tesmo_foot1_hv
xf_k8_sleep_a0_4 SLEEP_k8_sleep_a0 VGND_k8_sleep_a0 VDD_k8_sleep_a0 0 tesmo_foot1_hv
xf_k8_sleep_a0_5 SLEEP_k8_sleep_a0 VGND_k8_sleep_a0 VDD_k8_sleep_a0 0 tesmo_foot1_hv
xf_k8_sleep_a0_6 SLEEP_k8_sleep_a0 VGND_k8_sleep_a0 VDD_k8_sleep_a0 0 tesmo_foot1_hv
xf_k8_sleep_a0_7 SLEEP_k8_sleep_a0 VGND_k8_sleep_a0 VDD_k8_sleep_a0 0 tesmo_foot1_hv
xf_k8_sleep_a0_8 SLEEP_k8_sleep_a0 VGND_k8_sleep_a0 VDD_k8_sleep_a0 0 tesmo_foot1_hv

* k = 8, sleep, A = 1
Vdd_k8_sleep_a1 VDD_k8_sleep_a1 0 {vdd}
Va_k8_sleep_a1 A_k8_sleep_a1 0 {vdd}
Vsl_k8_sleep_a1 SLEEP_k8_sleep_a1 0 {vdd}
xb_k8_sleep_a1_1 A_k8_sleep_a1 X_k8_sleep_a1_1 VDD_k8_sleep_a1 0 VGND_k8_sleep_a1 tesmo_rbuf_4
xb_k8_sleep_a1_2 A_k8_sleep_a1 X_k8_sleep_a1_2 VDD_k8_sleep_a1 0 VGND_k8_sleep_a1 tesmo_rbuf_4
xb_k8_sleep_a1_3 A_k8_sleep_a1 X_k8_sleep_a1_3 VDD_k8_sleep_a1 0 VGND_k8_sleep_a1 tesmo_rbuf_4
xb_k8_sleep_a1_4 A_k8_sleep_a1 X_k8_sleep_a1_4 VDD_k8_sleep_a1 0 VGND_k8_sleep_a1 tesmo_rbuf_4
xf_k8_sleep_a1_1 SLEEP_k8_sleep_a1 VGND_k8_sleep_a1 VDD_k8_sleep_a1 0 tesmo_foot1_hv
xf_k8_sleep_a1_2 SLEEP_k8_sleep_a1 VGND_k8_sleep_a1 VDD_k8_sleep_a1 0 tesmo_foot1_hv
xf_k8_sleep_a1_3 SLEEP_k8_sleep_a1 VGND_k8_sleep_a1 VDD_k8_sleep_a1 0 tesmo_foot1_hv
xf_k8_sleep_a1_4 SLEEP_k8_sleep_a1 VGND_k8_sleep_a1 VDD_k8_sleep_a1 0 tesmo_foot1_hv
xf_k8_sleep_a1_5 SLEEP_k8_sleep_a1 VGND_k8_sleep_a1 VDD_k8_sleep_a1 0 tesmo_foot1_hv
xf_k8_sleep_a1_6 SLEEP_k8_sleep_a1 VGND_k8_sleep_a1 VDD_k8_sleep_a1 0 tesmo_foot1_hv
xf_k8_sleep_a1_7 SLEEP_k8_sleep_a1 VGND_k8_sleep_a1 VDD_k8_sleep_a1 0 tesmo_foot1_hv
xf_k8_sleep_a1_8 SLEEP_k8_sleep_a1 VGND_k8_sleep_a1 VDD_k8_sleep_a1 0 tesmo_foot1_hv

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
