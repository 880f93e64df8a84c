* tesmo_cfglat_1 through sleep in the rated tile
.include benches/rated_tile.inc

.param slew=96.6p
.param tr={slew/0.6}

* sleep 2 ms: at typ, where the tile leaks least, the storage node that held 0 passes
* 90% of VDD about 0.8 ms after SLEEP rises, and by 2 ms VGND is within 1 mV of its
* sleeping level
.param tsleep=2m

* times within each half; each half writes the opposite value first, so that the bit
* read back is the write's doing
.param tenter=20n
.param twake={tenter+tsleep}
.param tread={twake+200n}
.param trewrite={twake+300n}
.param tfinal={twake+400n}
.param thalf={twake+500n}
.param vsettle={0.05*vdd}
.param vhalf={vdd/2}
.param vhigh={0.9*vdd}

* integrate with gear: with the trapezoidal rule the storage nodes ring at the long
* time steps of sleep, and the latch flips before its nodes reach 90% of VDD
.option method=gear

* the rated tile: four tesmo_rbuf_4, each driving four sg13g2_buf_4, and the latch on the
* VGND of the tile's footer
vdd VDD 0 {vdd}
xf SLEEP VGND VDD 0 tile_foot1_hv
xdut D G Q QN VDD 0 VGND tesmo_cfglat_1

* A = 1, the input state in which VGND rises slower in sleep at typ
va A 0 {vdd}
xb1 A X1 VDD 0 VGND tesmo_rbuf_4
xb2 A X2 VDD 0 VGND tesmo_rbuf_4
xb3 A X3 VDD 0 VGND tesmo_rbuf_4
xb4 A X4 VDD 0 VGND tesmo_rbuf_4
xl10 o10 X1 VDD 0 sg13g2_buf_4
xl11 o11 X1 VDD 0 sg13g2_buf_4
xl12 o12 X1 VDD 0 sg13g2_buf_4
xl13 o13 X1 VDD 0 sg13g2_buf_4
xl20 o20 X2 VDD 0 sg13g2_buf_4
xl21 o21 X2 VDD 0 sg13g2_buf_4
xl22 o22 X2 VDD 0 sg13g2_buf_4
xl23 o23 X2 VDD 0 sg13g2_buf_4
xl30 o30 X3 VDD 0 sg13g2_buf_4
xl31 o31 X3 VDD 0 sg13g2_buf_4
xl32 o32 X3 VDD 0 sg13g2_buf_4
xl33 o33 X3 VDD 0 sg13g2_buf_4
xl40 o40 X4 VDD 0 sg13g2_buf_4
xl41 o41 X4 VDD 0 sg13g2_buf_4
xl42 o42 X4 VDD 0 sg13g2_buf_4
xl43 o43 X4 VDD 0 sg13g2_buf_4

* sleep, then wake, once in each half
vsleep SLEEP 0 PWL(0 0 {tenter} 0 {tenter+tr} {vdd} {twake} {vdd} {twake+tr} 0
+ {thalf+tenter} 0 {thalf+tenter+tr} {vdd} {thalf+twake} {vdd} {thalf+twake+tr} 0)

* G: opposite write, write, rewrite, in each half
vg G 0 PWL(0 0 2n 0 {2n+tr} {vdd} 4n {vdd} {4n+tr} 0
+ 8n 0 {8n+tr} {vdd} 10n {vdd} {10n+tr} 0
+ {trewrite} 0 {trewrite+tr} {vdd} {trewrite+2n} {vdd} {trewrite+2n+tr} 0
+ {thalf+2n} 0 {thalf+2n+tr} {vdd} {thalf+4n} {vdd} {thalf+4n+tr} 0
+ {thalf+8n} 0 {thalf+8n+tr} {vdd} {thalf+10n} {vdd} {thalf+10n+tr} 0
+ {thalf+trewrite} 0 {thalf+trewrite+tr} {vdd} {thalf+trewrite+2n} {vdd} {thalf+trewrite+2n+tr} 0)

* D: bit 1 in the first half, bit 0 in the second; after each write D moves to the
* opposite value and holds it through sleep, as the frame data moves on
vd D 0 PWL(0 0 6n 0 {6n+tr} {vdd} 12n {vdd} {12n+tr} 0
+ {trewrite-50n} 0 {trewrite-50n+tr} {vdd} {trewrite+10n} {vdd} {trewrite+10n+tr} 0
+ {thalf} 0 {thalf+tr} {vdd} {thalf+6n} {vdd} {thalf+6n+tr} 0 {thalf+12n} 0 {thalf+12n+tr} {vdd}
+ {thalf+trewrite-50n} {vdd} {thalf+trewrite-50n+tr} 0 {thalf+trewrite+10n} 0 {thalf+trewrite+10n+tr} {vdd})

.tran 10u {2*thalf}

* bit 1
.meas tran written_q1 find par('v(Q)/vdd') at=15n
.meas tran sleep_vgnd1_v find v(VGND) at={twake-1n}
.meas tran sleep_s1_v find v(xdut.s) at={twake-1n}
.meas tran sleep_sn1_v find v(xdut.sn) at={twake-1n}
.meas tran sleep_low1 find par('min(v(xdut.s),v(xdut.sn))/vdd') at={twake-1n}
.meas tran lost_after1 trig v(SLEEP) val=vhalf rise=1 targ v(xdut.sn) val=vhigh rise=1 td={tenter}
.meas tran wake_settle1 trig v(SLEEP) val=vhalf fall=1 targ v(VGND) val=vsettle fall=1 td={twake}
.meas tran wake_vgnd1_pct find par('100*v(VGND)/vdd') at={tread}
* the reads after wake are printed, not judged: the pair wakes from two nodes above 90%
* of VDD, and what it resolves to changed with the edge rate and the integration method
.meas tran wake_q1 find par('v(Q)/vdd') at={tread}
.meas tran wake_s1 find par('v(xdut.s)/vdd') at={tread}
.meas tran rewrite_q1 find par('v(Q)/vdd') at={tfinal}

* bit 0
.meas tran written_q0 find par('v(Q)/vdd') at={thalf+15n}
.meas tran sleep_vgnd0_v find v(VGND) at={thalf+twake-1n}
.meas tran sleep_s0_v find v(xdut.s) at={thalf+twake-1n}
.meas tran sleep_sn0_v find v(xdut.sn) at={thalf+twake-1n}
.meas tran sleep_low0 find par('min(v(xdut.s),v(xdut.sn))/vdd') at={thalf+twake-1n}
.meas tran lost_after0 trig v(SLEEP) val=vhalf rise=2 targ v(xdut.s) val=vhigh rise=1 td={thalf+tenter}
.meas tran wake_settle0 trig v(SLEEP) val=vhalf fall=2 targ v(VGND) val=vsettle fall=1 td={thalf+twake}
.meas tran wake_vgnd0_pct find par('100*v(VGND)/vdd') at={thalf+tread}
.meas tran wake_q0 find par('v(Q)/vdd') at={thalf+tread}
.meas tran wake_s0 find par('v(xdut.s)/vdd') at={thalf+tread}
.meas tran rewrite_q0 find par('v(Q)/vdd') at={thalf+tfinal}

* both bits
.meas tran lost_after1_us param='lost_after1*1e6'
.meas tran lost_after0_us param='lost_after0*1e6'
.meas tran wake_settle1_ns param='wake_settle1*1e9'
.meas tran wake_settle0_ns param='wake_settle0*1e9'
.meas tran wake_vgnd_pct param='max(wake_vgnd1_pct, wake_vgnd0_pct)'
* the loss: S minus SN toward the written value, the lesser of the two bits
.meas tran sleep_hold param='min(sleep_s1_v - sleep_sn1_v, sleep_sn0_v - sleep_s0_v) / vdd'

.end
