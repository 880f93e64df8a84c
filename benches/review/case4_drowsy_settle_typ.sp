* tesmo review case 4: drowsy VGND settle time and load dependence, typ corner
* (mos_tt, 1.20 V, 25 C); drowsy interval 10000 us. Prints VGND 50 ns after
* entering drowsy, at half and at the end of the interval, the time to 50/90/99%
* of the end value, the shift under ten times the load, and the latch bits.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 25
.param vdd=1.20
.param tdr=0.01
.include case4_body.inc
.control
tran 5e-06 0.0100002
let vdd_V = v(vdd)[0]
meas tran q1wr find v(q1_t1) at=8n
meas tran q0wr find v(q0_t1) at=8n
meas tran q1wr10 find v(q1_t10) at=8n
meas tran q0wr10 find v(q0_t10) at=8n
let bit1_q_written_V = q1wr
let bit0_q_written_V = q0wr
let bit1_q_written_10x_load_V = q1wr10
let bit0_q_written_10x_load_V = q0wr10
print bit1_q_written_V bit0_q_written_V bit1_q_written_10x_load_V bit0_q_written_10x_load_V
meas tran vg50 find v(vg_t1) at=60n
meas tran vgend find v(vg_t1) at=0.01
meas tran vghalf find v(vg_t1) at=0.00500001
meas tran vg10end find v(vg_t10) at=0.01
let vgnd_50ns_after_entry_mV = vg50*1e3
let vgnd_drowsy_end_mV = vgend*1e3
let vgnd_drowsy_half_mV = vghalf*1e3
let vgnd_drowsy_end_10x_load_mV = vg10end*1e3
let vgnd_shift_10x_load_mV = (vg10end - vgend)*1e3
print vgnd_50ns_after_entry_mV vgnd_drowsy_half_mV vgnd_drowsy_end_mV
print vgnd_drowsy_end_10x_load_mV vgnd_shift_10x_load_mV
let v50 = 0.5*vgend
let v90 = 0.9*vgend
let v99 = 0.99*vgend
set v50 = $&v50
set v90 = $&v90
set v99 = $&v99
meas tran t50 when v(vg_t1)=$v50 rise=1
meas tran t90 when v(vg_t1)=$v90 rise=1
meas tran t99 when v(vg_t1)=$v99 rise=1
let t_vgnd_50pct_us = (t50-10n)*1e6
let t_vgnd_90pct_us = (t90-10n)*1e6
let t_vgnd_99pct_us = (t99-10n)*1e6
print t_vgnd_50pct_us t_vgnd_90pct_us t_vgnd_99pct_us
meas tran q1e find v(q1_t1) at=0.01
meas tran qn1e find v(qn1_t1) at=0.01
meas tran q0e find v(q0_t1) at=0.01
meas tran qn0e find v(qn0_t1) at=0.01
meas tran q1w find v(q1_t1) at=0.0100002
meas tran q0w find v(q0_t1) at=0.0100002
meas tran q1w10 find v(q1_t10) at=0.0100002
meas tran q0w10 find v(q0_t10) at=0.0100002
let bit1_q_drowsy_V = q1e
let bit1_qn_drowsy_V = qn1e
let bit0_q_drowsy_V = q0e
let bit0_qn_drowsy_V = qn0e
let bit1_q_after_wake_V = q1w
let bit0_q_after_wake_V = q0w
let bit1_q_after_wake_10x_load_V = q1w10
let bit0_q_after_wake_10x_load_V = q0w10
print bit1_q_drowsy_V bit1_qn_drowsy_V bit0_q_drowsy_V bit0_qn_drowsy_V
print bit1_q_after_wake_V bit0_q_after_wake_V bit1_q_after_wake_10x_load_V bit0_q_after_wake_10x_load_V
.endc
.end
