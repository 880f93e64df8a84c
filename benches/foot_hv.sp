* tesmo_foot1_hv footer bench: the rated tile's footer of 8 slices, active and asleep
*
* Signoff runs this deck at each corner on the extracted tesmo_foot1_hv (its footer device is
* the template's cells.tesmo_foot1_hv.footer) and tesmo_rbuf_4; it supplies the models, the
* temperature and {vdd}.
* The tile's footer is k = 8 slices of tesmo_foot1_hv in parallel on one VGND and one SLEEP
* (template cells.tesmo_foot1_hv.tile_footer_slices), the least slice count whose bounce
* holds 5% of VDD at slow for the rated tile (Plain footers, Footer size).
* (a) active, SLEEP = 0: the rated current forced into VGND of the 8 slices; VGND's voltage.
*     irated = 0.97 mA: peak footer current of the rated tile (four tesmo_rbuf_4, each
*     driving four sg13g2_buf_4 inputs, all switching at once) on 8 tesmo_foot1_hv slices
*     at slow (python3 -m tesmo.study.footsize --flavour hv; Plain footers, Footer size); the same current
*     for both footers and at every corner.
* (b) sleep, SLEEP = VDD: VGND of the 8 slices held at VDD; the current through them, VGND
*     to VSS. Normalised by the rated tile's twins: four tesmo_rbuf_4 with VGND tied to
*     VSS, VDD current averaged over A = 0 and A = 1: the ratio's footer side.
* (c) the rated tile, active: four tesmo_rbuf_4 on the 8 slices' VGND, each driving four
*     sg13g2_buf_4 A inputs; the four A inputs fall together (X falls, the worst event of
*     the sizing run) and rise again, ramp 96.6 ps 20-80% (the kit's second slew index).
* (d) the rated tile asleep, SLEEP = VDD: the four tesmo_rbuf_4 on the 8 slices' VGND,
*     A = 0 and A = 1 (A from its own source; no loads: the loads are not the tile's, and
*     the twins carry none); the tile's VDD current (gated slices and the 8 slices'
*     drivers, one supply) over the four twins' VDD current in the same state.
* Figures:
*   on_drop_mv       v(VGND) in (a), mV
*   on_drop_pct      v(VGND) in (a), % of VDD
*   ioff_pa          current into VGND in (b), the 8 slices, pA
*   ivdd_pa          the 8 slices' VDD current in (b) (their drivers), pA
*   twin_pa          one tesmo_rbuf_4 twin's VDD current, mean of A = 0 and A = 1, pA
*   ioff_share       ioff over the four twins' current: ioff_pa / (4 twin_pa)
*   tile0_pa         the sleeping tile's VDD current in (d), A = 0, pA
*   tile1_pa         the same, A = 1, pA
*   tile_ratio0      tile0_pa over the four twins' VDD current with A = 0
*   tile_ratio1      tile1_pa over the four twins' VDD current with A = 1
*   tile_ratio       the tile's sleep ratio: mean of tile_ratio0 and tile_ratio1
*   tile_ratio_worst the higher of the two
*   bounce_v         peak v(VGND) in (c), V
*   bounce_mv        peak v(VGND) in (c), mV
*   bounce_pct       peak v(VGND) in (c), % of VDD
*   penalty_fall_pct, penalty_rise_pct, penalty_pct
*                    delay A to X of a tesmo_rbuf_4 in (c) over its twin in (e), in % more
*                    (fall, rise, and the mean of the two): the gated penalty

.param irated=0.97m slew=96.6p
.param tr={slew/0.6}
.csparam vdd={vdd}

* (a) active
Vsla SLEEPA 0 0
Ia 0 VGNDA {irated}
Vdda VDDA 0 {vdd}
xfa1 SLEEPA VGNDA VDDA 0 tesmo_foot1_hv
xfa2 SLEEPA VGNDA VDDA 0 tesmo_foot1_hv
xfa3 SLEEPA VGNDA VDDA 0 tesmo_foot1_hv
xfa4 SLEEPA VGNDA VDDA 0 tesmo_foot1_hv
xfa5 SLEEPA VGNDA VDDA 0 tesmo_foot1_hv
xfa6 SLEEPA VGNDA VDDA 0 tesmo_foot1_hv
xfa7 SLEEPA VGNDA VDDA 0 tesmo_foot1_hv
xfa8 SLEEPA VGNDA VDDA 0 tesmo_foot1_hv

* (b) sleep
Vsls SLEEPS 0 {vdd}
Vvgs VGNDS 0 {vdd}
Vdds VDDS 0 {vdd}
xfs1 SLEEPS VGNDS VDDS 0 tesmo_foot1_hv
xfs2 SLEEPS VGNDS VDDS 0 tesmo_foot1_hv
xfs3 SLEEPS VGNDS VDDS 0 tesmo_foot1_hv
xfs4 SLEEPS VGNDS VDDS 0 tesmo_foot1_hv
xfs5 SLEEPS VGNDS VDDS 0 tesmo_foot1_hv
xfs6 SLEEPS VGNDS VDDS 0 tesmo_foot1_hv
xfs7 SLEEPS VGNDS VDDS 0 tesmo_foot1_hv
xfs8 SLEEPS VGNDS VDDS 0 tesmo_foot1_hv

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
xfc1 SLEEPC VGNDC VDDC 0 tesmo_foot1_hv
xfc2 SLEEPC VGNDC VDDC 0 tesmo_foot1_hv
xfc3 SLEEPC VGNDC VDDC 0 tesmo_foot1_hv
xfc4 SLEEPC VGNDC VDDC 0 tesmo_foot1_hv
xfc5 SLEEPC VGNDC VDDC 0 tesmo_foot1_hv
xfc6 SLEEPC VGNDC VDDC 0 tesmo_foot1_hv
xfc7 SLEEPC VGNDC VDDC 0 tesmo_foot1_hv
xfc8 SLEEPC VGNDC VDDC 0 tesmo_foot1_hv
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

* (d) the rated tile asleep, A = 0 and A = 1, with its 8 slices on the tile's supply
Vsld SLEEPD 0 {vdd}
Vdd0 VDDD0 0 {vdd}
xfd0_1 SLEEPD VGNDD0 VDDD0 0 tesmo_foot1_hv
xfd0_2 SLEEPD VGNDD0 VDDD0 0 tesmo_foot1_hv
xfd0_3 SLEEPD VGNDD0 VDDD0 0 tesmo_foot1_hv
xfd0_4 SLEEPD VGNDD0 VDDD0 0 tesmo_foot1_hv
xfd0_5 SLEEPD VGNDD0 VDDD0 0 tesmo_foot1_hv
xfd0_6 SLEEPD VGNDD0 VDDD0 0 tesmo_foot1_hv
xfd0_7 SLEEPD VGNDD0 VDDD0 0 tesmo_foot1_hv
xfd0_8 SLEEPD VGNDD0 VDDD0 0 tesmo_foot1_hv
xd0b1 0 XD01 VDDD0 0 VGNDD0 tesmo_rbuf_4
xd0b2 0 XD02 VDDD0 0 VGNDD0 tesmo_rbuf_4
xd0b3 0 XD03 VDDD0 0 VGNDD0 tesmo_rbuf_4
xd0b4 0 XD04 VDDD0 0 VGNDD0 tesmo_rbuf_4
Vdd1 VDDD1 0 {vdd}
Vad1 AD1 0 {vdd}
xfd1_1 SLEEPD VGNDD1 VDDD1 0 tesmo_foot1_hv
xfd1_2 SLEEPD VGNDD1 VDDD1 0 tesmo_foot1_hv
xfd1_3 SLEEPD VGNDD1 VDDD1 0 tesmo_foot1_hv
xfd1_4 SLEEPD VGNDD1 VDDD1 0 tesmo_foot1_hv
xfd1_5 SLEEPD VGNDD1 VDDD1 0 tesmo_foot1_hv
xfd1_6 SLEEPD VGNDD1 VDDD1 0 tesmo_foot1_hv
xfd1_7 SLEEPD VGNDD1 VDDD1 0 tesmo_foot1_hv
xfd1_8 SLEEPD VGNDD1 VDDD1 0 tesmo_foot1_hv
xd1b1 AD1 XD11 VDDD1 0 VGNDD1 tesmo_rbuf_4
xd1b2 AD1 XD12 VDDD1 0 VGNDD1 tesmo_rbuf_4
xd1b3 AD1 XD13 VDDD1 0 VGNDD1 tesmo_rbuf_4
xd1b4 AD1 XD14 VDDD1 0 VGNDD1 tesmo_rbuf_4


* (e) the twin tile for the gated penalty: the same four tesmo_rbuf_4 and loads as (c),
*     VGND on VSS and no footer; A is the same source as (c)
Vdde VDDE 0 {vdd}
xe1 AC XE1 VDDE 0 0 tesmo_rbuf_4
xe2 AC XE2 VDDE 0 0 tesmo_rbuf_4
xe3 AC XE3 VDDE 0 0 tesmo_rbuf_4
xe4 AC XE4 VDDE 0 0 tesmo_rbuf_4
xm10 m10 XE1 VDDE 0 sg13g2_buf_4
xm11 m11 XE1 VDDE 0 sg13g2_buf_4
xm12 m12 XE1 VDDE 0 sg13g2_buf_4
xm13 m13 XE1 VDDE 0 sg13g2_buf_4
xm20 m20 XE2 VDDE 0 sg13g2_buf_4
xm21 m21 XE2 VDDE 0 sg13g2_buf_4
xm22 m22 XE2 VDDE 0 sg13g2_buf_4
xm23 m23 XE2 VDDE 0 sg13g2_buf_4
xm30 m30 XE3 VDDE 0 sg13g2_buf_4
xm31 m31 XE3 VDDE 0 sg13g2_buf_4
xm32 m32 XE3 VDDE 0 sg13g2_buf_4
xm33 m33 XE3 VDDE 0 sg13g2_buf_4
xm40 m40 XE4 VDDE 0 sg13g2_buf_4
xm41 m41 XE4 VDDE 0 sg13g2_buf_4
xm42 m42 XE4 VDDE 0 sg13g2_buf_4
xm43 m43 XE4 VDDE 0 sg13g2_buf_4

* the gated penalty of tesmo_rbuf_4 in the rated tile's worst event, A to X at 50%

.control
op
let on_drop_mv = v(VGNDA) * 1e3
let on_drop_pct = 100 * v(VGNDA) / vdd
let ioff_pa = -i(Vvgs) * 1e12
let ivdd_pa = -i(Vdds) * 1e12
let twin_pa = -(i(Vt0) + i(Vt1)) / 2 * 1e12
let ioff_share = ioff_pa / (4 * twin_pa)
let tile0_pa = -i(Vdd0) * 1e12
let tile1_pa = -i(Vdd1) * 1e12
let tile_ratio0 = i(Vdd0) / (4 * i(Vt0))
let tile_ratio1 = i(Vdd1) / (4 * i(Vt1))
let tile_ratio = (tile_ratio0 + tile_ratio1) / 2
let tile_ratio_worst = tile_ratio0
if tile_ratio1 > tile_ratio0
  let tile_ratio_worst = tile_ratio1
end
print on_drop_mv on_drop_pct ioff_pa ivdd_pa twin_pa ioff_share
print tile0_pa tile1_pa tile_ratio0 tile_ratio1 tile_ratio tile_ratio_worst
* print step 5 ps: the peak bounce and the delays agree with a 1 ps step to 0.1% (foot_hv, slow), at a fifth of the time
tran 5p 7n
meas tran bounce_v max v(VGNDC) from=1n to=7n
let bounce_mv = bounce_v * 1e3
let bounce_pct = 100 * bounce_v / vdd
print bounce_mv bounce_pct
let half = vdd / 2
set vhalf = "$&half"
meas tran tg_fall trig v(AC) val=$vhalf fall=1 targ v(XC1) val=$vhalf fall=1
meas tran tg_rise trig v(AC) val=$vhalf rise=1 targ v(XC1) val=$vhalf rise=1
meas tran tt_fall trig v(AC) val=$vhalf fall=1 targ v(XE1) val=$vhalf fall=1
meas tran tt_rise trig v(AC) val=$vhalf rise=1 targ v(XE1) val=$vhalf rise=1
let penalty_fall_pct = 100 * (tg_fall / tt_fall - 1)
let penalty_rise_pct = 100 * (tg_rise / tt_rise - 1)
let penalty_pct = 100 * ((tg_fall + tg_rise) / (tt_fall + tt_rise) - 1)
print penalty_fall_pct penalty_rise_pct penalty_pct
.endc

.end
