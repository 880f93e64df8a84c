* tesmo_foot1_hv footer bench: the rated tile's footer, active and asleep

* signoff supplies the models, .temp, {vdd} and the extracted cells
.include benches/rated_tile.inc
* slew 20-80%, the kit's second slew index; tr the whole ramp
.param slew=96.6p
.param tr={slew/0.6}
.csparam vdd={vdd}

* (a) active: the rated current forced into VGND
Vsla SLEEPA 0 0
Ia 0 VGNDA {irated}
Vdda VDDA 0 {vdd}
xfa SLEEPA VGNDA VDDA 0 tile_foot1_hv

* (b) sleep: VGND held at VDD
Vsls SLEEPS 0 {vdd}
Vvgs VGNDS 0 {vdd}
Vdds VDDS 0 {vdd}
xfs SLEEPS VGNDS VDDS 0 tile_foot1_hv

* the twins: tesmo_rbuf_4 (A X VDD VSS VGND) with VGND on VSS, A = 0 and A = 1
Vt0 VDDT0 0 {vdd}
xt0 0 XT0 VDDT0 0 0 tesmo_rbuf_4
Vt1 VDDT1 0 {vdd}
Va1 AT1 0 {vdd}
xt1 AT1 XT1 VDDT1 0 0 tesmo_rbuf_4

* (c) the rated tile, active: the four A inputs fall together and rise again
Vslc SLEEPC 0 0
Vddc VDDC 0 {vdd}
Vac AC 0 PWL(0 {vdd} 1n {vdd} {1n+tr} 0 4n 0 {4n+tr} {vdd})
xfc SLEEPC VGNDC VDDC 0 tile_foot1_hv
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

* (d) the rated tile asleep, A = 0 and A = 1, its footer on the tile's supply
Vsld SLEEPD 0 {vdd}
Vdd0 VDDD0 0 {vdd}
xfd0 SLEEPD VGNDD0 VDDD0 0 tile_foot1_hv
xd0b1 0 XD01 VDDD0 0 VGNDD0 tesmo_rbuf_4
xd0b2 0 XD02 VDDD0 0 VGNDD0 tesmo_rbuf_4
xd0b3 0 XD03 VDDD0 0 VGNDD0 tesmo_rbuf_4
xd0b4 0 XD04 VDDD0 0 VGNDD0 tesmo_rbuf_4
Vdd1 VDDD1 0 {vdd}
Vad1 AD1 0 {vdd}
xfd1 SLEEPD VGNDD1 VDDD1 0 tile_foot1_hv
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
