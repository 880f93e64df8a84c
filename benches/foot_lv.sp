* tesmo_foot1_lv footer bench: on-drop in active mode and off current in sleep
*
* Signoff runs this deck at each corner on the extracted tesmo_foot1_lv (sg13_lv_nmos, L = 0.13 um, 30 x 2.31 um)
* and tesmo_rbuf_4; it supplies the models, the temperature and {vdd}.
* (a) active, SLEEP = 0: the rated tile's current forced into VGND; VGND's voltage.
*     irated = 0.57 mA: peak footer current of the rated tile (four tesmo_rbuf_4, each
*     driving four sg13g2_buf_4 inputs, all switching at once) on tesmo_foot1_hv's W, slow
*     corner (python3 -m tesmo.footsize, docs/footers.md); the same current for both
*     footers and at every corner. (The tile's twins peak at 1.1 mA at slow, more than
*     tesmo_foot1_hv carries there: forced in, VGND would run past VDD.)
* (b) sleep, SLEEP = VDD: VGND held at VDD; the current through the footer, VGND to VSS.
*     Normalised by the rated tile's twins: four tesmo_rbuf_4 with VGND tied to VSS,
*     VDD current averaged over A = 0 and A = 1.
* (c) the rated tile, active: four tesmo_rbuf_4 on this footer's VGND, each driving four
*     sg13g2_buf_4 A inputs; the four A inputs fall together (X falls, the worst event of
*     the sizing run) and rise again, ramp 96.6 ps 20-80% (the kit's second slew index).
* Figures:
*   on_drop_mv   v(VGND) in (a), mV
*   on_drop_pct  v(VGND) in (a), % of VDD
*   ioff_pa      current into VGND in (b), pA
*   ivdd_pa      the footer cell's VDD current in (b) (its driver), pA
*   twin_pa      one tesmo_rbuf_4 twin's VDD current, mean of A = 0 and A = 1, pA
*   ioff_share   ioff over the four twins' current: ioff_pa / (4 twin_pa)
*   bounce_v     peak v(VGND) in (c), V
*   bounce_mv    peak v(VGND) in (c), mV
*   bounce_pct   peak v(VGND) in (c), % of VDD

.param irated=0.57m slew=96.6p
.param tr={slew/0.6}
.csparam vdd={vdd}

* (a) active
Vsla SLEEPA 0 0
Ia 0 VGNDA {irated}
Vdda VDDA 0 {vdd}
xa SLEEPA VGNDA VDDA 0 tesmo_foot1_lv

* (b) sleep
Vsls SLEEPS 0 {vdd}
Vvgs VGNDS 0 {vdd}
Vdds VDDS 0 {vdd}
xs SLEEPS VGNDS VDDS 0 tesmo_foot1_lv

* the twins: tesmo_rbuf_4 (A X VDD VSS VGND) with VGND on VSS, A = 0 and A = 1
Vt0 VDDT0 0 {vdd}
xt0 0 XT0 VDDT0 0 0 tesmo_rbuf_4
Vt1 VDDT1 0 {vdd}
Va1 AT1 0 {vdd}
xt1 AT1 XT1 VDDT1 0 0 tesmo_rbuf_4

* (c) the rated tile
Vslc SLEEPC 0 0
Vddc VDDC 0 {vdd}
Vac AC 0 PWL(0 {vdd} 1n {vdd} {1n+tr} 0 4n 0 {4n+tr} {vdd})
xc SLEEPC VGNDC VDDC 0 tesmo_foot1_lv
xc1 AC XC1 VDDC 0 VGNDC tesmo_rbuf_4
xc2 AC XC2 VDDC 0 VGNDC tesmo_rbuf_4
xc3 AC XC3 VDDC 0 VGNDC tesmo_rbuf_4
xc4 AC XC4 VDDC 0 VGNDC tesmo_rbuf_4
xl10 o10 XC1 VDDC 0 sg13g2_buf_4
xl11 o11 XC1 VDDC 0 sg13g2_buf_4
xl12 o12 XC1 VDDC 0 sg13g2_buf_4
xl13 o13 XC1 VDDC 0 sg13g2_buf_4
xl20 o20 XC2 VDDC 0 sg13g2_buf_4
xl21 o21 XC2 VDDC 0 sg13g2_buf_4
xl22 o22 XC2 VDDC 0 sg13g2_buf_4
xl23 o23 XC2 VDDC 0 sg13g2_buf_4
xl30 o30 XC3 VDDC 0 sg13g2_buf_4
xl31 o31 XC3 VDDC 0 sg13g2_buf_4
xl32 o32 XC3 VDDC 0 sg13g2_buf_4
xl33 o33 XC3 VDDC 0 sg13g2_buf_4
xl40 o40 XC4 VDDC 0 sg13g2_buf_4
xl41 o41 XC4 VDDC 0 sg13g2_buf_4
xl42 o42 XC4 VDDC 0 sg13g2_buf_4
xl43 o43 XC4 VDDC 0 sg13g2_buf_4

.control
op
let on_drop_mv = v(VGNDA) * 1e3
let on_drop_pct = 100 * v(VGNDA) / vdd
let ioff_pa = -i(Vvgs) * 1e12
let ivdd_pa = -i(Vdds) * 1e12
let twin_pa = -(i(Vt0) + i(Vt1)) / 2 * 1e12
let ioff_share = ioff_pa / (4 * twin_pa)
print on_drop_mv on_drop_pct ioff_pa ivdd_pa twin_pa ioff_share
tran 1p 7n
meas tran bounce_v max v(VGNDC) from=1n to=7n
let bounce_mv = bounce_v * 1e3
let bounce_pct = 100 * bounce_v / vdd
print bounce_mv bounce_pct
.endc

.end
