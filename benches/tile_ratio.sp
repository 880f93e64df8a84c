* tesmo_tile asleep against its twins: the fabric tile's sleep ratio

.csparam vdd={vdd}

* leakage of a few pA a device: the characteriser's convergence limits and gmin
.option reltol=1e-4 abstol=1e-14 gmin=1e-15

* the twins of the tile's gated slices: VGND on VSS, no footer
.subckt twins A0 A1 A2 A3 D G VDD
xb0 A0 X0 VDD 0 0 tesmo_rbuf_4
xb1 A1 X1 VDD 0 0 tesmo_rbuf_4
xb2 A2 X2 VDD 0 0 tesmo_rbuf_4
xb3 A3 X3 VDD 0 0 tesmo_rbuf_4
xl D G Q QN VDD 0 0 tesmo_cfglat_1
.ends

* each state: a sleeping tile (every SLEEP at VDD) and its twins. Inputs at 1 take the
* side's HI source and inputs at 0 are on VSS, so that the VDD, SLEEP and HI sources, all
* at VDD, deliver the side's whole power. S and SN of both latches start at the state's
* bit: the twin holds it, the sleeping tile loses it as its VGND floats up.

* set the twins' bits with .ic, not .nodeset: ngspice holds an .ic through the whole
* operating point of a transient, but drops every .nodeset once it falls back to gmin
* stepping, as it does on these eight tiles, and the twins then come out with bits of their
* own choosing. The transient frees the nets for 1 ns and the figures are read at its end.
* The tile gets only a .nodeset: released, its latch would drift for milliseconds.

* state 1: A0..A3 = 0 0 0 0, D = 1, G = 0, bit 0
vdd_1 VDD_1 0 {vdd}
vsl_1 SL_1 0 {vdd}
vhi_1 HI_1 0 {vdd}
xtile_1 SL_1 SL_1 SL_1 SL_1 0 X0_1 0 X1_1 HI_1 0 Q_1 QN_1 0 X2_1 0 X3_1
+ SL_1 SL_1 SL_1 SL_1 VGND_1 VDD_1 0 tesmo_tile
vtdd_1 TVDD_1 0 {vdd}
vthi_1 THI_1 0 {vdd}
xtwin_1 0 0 0 0 THI_1 0 TVDD_1 twins
.nodeset v(xtile_1.xl0_s)=0 v(xtile_1.xl0_sn)={vdd}
.ic v(xtwin_1.xl.s)=0 v(xtwin_1.xl.sn)={vdd}

* state 2: A0..A3 = 0 0 0 0, D = 0, G = 0, bit 1
vdd_2 VDD_2 0 {vdd}
vsl_2 SL_2 0 {vdd}
vhi_2 HI_2 0 {vdd}
xtile_2 SL_2 SL_2 SL_2 SL_2 0 X0_2 0 X1_2 0 0 Q_2 QN_2 0 X2_2 0 X3_2
+ SL_2 SL_2 SL_2 SL_2 VGND_2 VDD_2 0 tesmo_tile
vtdd_2 TVDD_2 0 {vdd}
vthi_2 THI_2 0 {vdd}
xtwin_2 0 0 0 0 0 0 TVDD_2 twins
.nodeset v(xtile_2.xl0_s)={vdd} v(xtile_2.xl0_sn)=0
.ic v(xtwin_2.xl.s)={vdd} v(xtwin_2.xl.sn)=0

* state 3: A0..A3 = 1 1 1 1, D = 1, G = 0, bit 0
vdd_3 VDD_3 0 {vdd}
vsl_3 SL_3 0 {vdd}
vhi_3 HI_3 0 {vdd}
xtile_3 SL_3 SL_3 SL_3 SL_3 HI_3 X0_3 HI_3 X1_3 HI_3 0 Q_3 QN_3 HI_3 X2_3 HI_3 X3_3
+ SL_3 SL_3 SL_3 SL_3 VGND_3 VDD_3 0 tesmo_tile
vtdd_3 TVDD_3 0 {vdd}
vthi_3 THI_3 0 {vdd}
xtwin_3 THI_3 THI_3 THI_3 THI_3 THI_3 0 TVDD_3 twins
.nodeset v(xtile_3.xl0_s)=0 v(xtile_3.xl0_sn)={vdd}
.ic v(xtwin_3.xl.s)=0 v(xtwin_3.xl.sn)={vdd}

* state 4: A0..A3 = 1 1 1 1, D = 0, G = 0, bit 1
vdd_4 VDD_4 0 {vdd}
vsl_4 SL_4 0 {vdd}
vhi_4 HI_4 0 {vdd}
xtile_4 SL_4 SL_4 SL_4 SL_4 HI_4 X0_4 HI_4 X1_4 0 0 Q_4 QN_4 HI_4 X2_4 HI_4 X3_4
+ SL_4 SL_4 SL_4 SL_4 VGND_4 VDD_4 0 tesmo_tile
vtdd_4 TVDD_4 0 {vdd}
vthi_4 THI_4 0 {vdd}
xtwin_4 THI_4 THI_4 THI_4 THI_4 0 0 TVDD_4 twins
.nodeset v(xtile_4.xl0_s)={vdd} v(xtile_4.xl0_sn)=0
.ic v(xtwin_4.xl.s)={vdd} v(xtwin_4.xl.sn)=0

* state 5: A0..A3 = 1 0 1 0, D = 1, G = 0, bit 0
vdd_5 VDD_5 0 {vdd}
vsl_5 SL_5 0 {vdd}
vhi_5 HI_5 0 {vdd}
xtile_5 SL_5 SL_5 SL_5 SL_5 HI_5 X0_5 0 X1_5 HI_5 0 Q_5 QN_5 HI_5 X2_5 0 X3_5
+ SL_5 SL_5 SL_5 SL_5 VGND_5 VDD_5 0 tesmo_tile
vtdd_5 TVDD_5 0 {vdd}
vthi_5 THI_5 0 {vdd}
xtwin_5 THI_5 0 THI_5 0 THI_5 0 TVDD_5 twins
.nodeset v(xtile_5.xl0_s)=0 v(xtile_5.xl0_sn)={vdd}
.ic v(xtwin_5.xl.s)=0 v(xtwin_5.xl.sn)={vdd}

* state 6: A0..A3 = 0 1 0 1, D = 0, G = 0, bit 1
vdd_6 VDD_6 0 {vdd}
vsl_6 SL_6 0 {vdd}
vhi_6 HI_6 0 {vdd}
xtile_6 SL_6 SL_6 SL_6 SL_6 0 X0_6 HI_6 X1_6 0 0 Q_6 QN_6 0 X2_6 HI_6 X3_6
+ SL_6 SL_6 SL_6 SL_6 VGND_6 VDD_6 0 tesmo_tile
vtdd_6 TVDD_6 0 {vdd}
vthi_6 THI_6 0 {vdd}
xtwin_6 0 THI_6 0 THI_6 0 0 TVDD_6 twins
.nodeset v(xtile_6.xl0_s)={vdd} v(xtile_6.xl0_sn)=0
.ic v(xtwin_6.xl.s)={vdd} v(xtwin_6.xl.sn)=0

* state 7: A0..A3 = 1 0 1 0, D = 1, G = 1, bit 1
vdd_7 VDD_7 0 {vdd}
vsl_7 SL_7 0 {vdd}
vhi_7 HI_7 0 {vdd}
xtile_7 SL_7 SL_7 SL_7 SL_7 HI_7 X0_7 0 X1_7 HI_7 HI_7 Q_7 QN_7 HI_7 X2_7 0 X3_7
+ SL_7 SL_7 SL_7 SL_7 VGND_7 VDD_7 0 tesmo_tile
vtdd_7 TVDD_7 0 {vdd}
vthi_7 THI_7 0 {vdd}
xtwin_7 THI_7 0 THI_7 0 THI_7 THI_7 TVDD_7 twins
.nodeset v(xtile_7.xl0_s)={vdd} v(xtile_7.xl0_sn)=0
.ic v(xtwin_7.xl.s)={vdd} v(xtwin_7.xl.sn)=0

* state 8: A0..A3 = 0 1 0 1, D = 0, G = 1, bit 0
vdd_8 VDD_8 0 {vdd}
vsl_8 SL_8 0 {vdd}
vhi_8 HI_8 0 {vdd}
xtile_8 SL_8 SL_8 SL_8 SL_8 0 X0_8 HI_8 X1_8 0 HI_8 Q_8 QN_8 0 X2_8 HI_8 X3_8
+ SL_8 SL_8 SL_8 SL_8 VGND_8 VDD_8 0 tesmo_tile
vtdd_8 TVDD_8 0 {vdd}
vthi_8 THI_8 0 {vdd}
xtwin_8 0 THI_8 0 THI_8 0 THI_8 TVDD_8 twins
.nodeset v(xtile_8.xl0_s)=0 v(xtile_8.xl0_sn)={vdd}
.ic v(xtwin_8.xl.s)=0 v(xtwin_8.xl.sn)={vdd}

.control
tran 10p 1n
let last = length(time) - 1

* the states' bits: bits[k] for state k
compose bits values 0 0 1 0 1 0 1 1 0
let states = 0
let rejected = 0
let ratio_sum = 0
let ratio_worst = 0
let worst_state = 0

* a storage node between 10% and 90% of VDD, a twin that holds the other bit, or a side
* whose power is not positive rejects its state, and no ratio is printed then
foreach k 1 2 3 4 5 6 7 8
  let tile_pa_$k = -(i(vdd_{$k})[last] + i(vsl_{$k})[last] + i(vhi_{$k})[last]) * 1e12
  let tile_pin_pa_$k = -(i(vsl_{$k})[last] + i(vhi_{$k})[last]) * 1e12
  let twin_pa_$k = -(i(vtdd_{$k})[last] + i(vthi_{$k})[last]) * 1e12
  let twin_pin_pa_$k = -i(vthi_{$k})[last] * 1e12
  let ratio_$k = tile_pa_$k / twin_pa_$k
  let vgnd_v_$k = v(VGND_$k)[last]
  let tile_s_v_$k = v(xtile_{$k}.xl0_s)[last]
  let tile_sn_v_$k = v(xtile_{$k}.xl0_sn)[last]
  let twin_s_v_$k = v(xtwin_{$k}.xl.s)[last]
  let twin_sn_v_$k = v(xtwin_{$k}.xl.sn)[last]
  print tile_pa_$k tile_pin_pa_$k twin_pa_$k twin_pin_pa_$k ratio_$k
  print vgnd_v_$k tile_s_v_$k tile_sn_v_$k twin_s_v_$k twin_sn_v_$k
  let unresolved = 0
  foreach node tile_s_v_$k tile_sn_v_$k twin_s_v_$k twin_sn_v_$k
    let unresolved = unresolved + ($node gt 0.1 * vdd) * ($node lt 0.9 * vdd)
  end
  let flipped = ((twin_s_v_$k ge 0.9 * vdd) ne bits[$k]) + ((twin_sn_v_$k ge 0.9 * vdd) eq bits[$k])
  let nonpositive = (tile_pa_$k le 0) + (twin_pa_$k le 0)
  let rejected = rejected + ((unresolved + flipped + nonpositive) gt 0)
  let states = states + 1
  let ratio_sum = ratio_sum + ratio_$k
  if ratio_$k gt ratio_worst
    let ratio_worst = ratio_$k
    let worst_state = $k
  end
end
print states rejected
if rejected eq 0
  let ratio_mean = ratio_sum / states
  print ratio_mean ratio_worst worst_state
end
.endc
.end
