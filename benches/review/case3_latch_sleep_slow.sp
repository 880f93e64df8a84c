* tesmo review case 3: configuration bits through sleep on an hv footer, slow
* corner (mos_ss, 1.08 V, 125 C); sleep interval 200 us. Prints the storage
* nodes 1 ns before wake-up and the bit read 200 ns after it, for a written 1 and 0.
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.temp 125
.param vdd=1.08
.param tsl=0.0002
.include case3_body.inc
.control
tran 1e-07 0.00020021
meas tran q1_written find v(q1) at=8n
meas tran q0_written find v(q0) at=8n
meas tran q1_slept find v(q1) at=0.000200009
meas tran qn1_slept find v(qn1) at=0.000200009
meas tran vgnd1_slept find v(vg1) at=0.000200009
meas tran q0_slept find v(q0) at=0.000200009
meas tran qn0_slept find v(qn0) at=0.000200009
meas tran vgnd0_slept find v(vg0) at=0.000200009
meas tran q1_woken find v(q1) at=0.00020021
meas tran q0_woken find v(q0) at=0.00020021
meas tran qr_end find v(qr) at=0.00020021
let q1_written_V = q1_written
let q0_written_V = q0_written
let bit1_q_sleep_V = q1_slept
let bit1_qn_sleep_V = qn1_slept
let bit1_vgnd_sleep_V = vgnd1_slept
let bit1_margin_sleep_mV = (q1_slept - qn1_slept)*1e3
let bit0_q_sleep_V = q0_slept
let bit0_qn_sleep_V = qn0_slept
let bit0_vgnd_sleep_V = vgnd0_slept
let bit0_margin_sleep_mV = (qn0_slept - q0_slept)*1e3
let bit1_q_after_wake_V = q1_woken
let bit0_q_after_wake_V = q0_woken
let awake_ref_q_V = qr_end
print q1_written_V q0_written_V
print bit1_q_sleep_V bit1_qn_sleep_V bit1_vgnd_sleep_V bit1_margin_sleep_mV
print bit0_q_sleep_V bit0_qn_sleep_V bit0_vgnd_sleep_V bit0_margin_sleep_mV
print bit1_q_after_wake_V bit0_q_after_wake_V awake_ref_q_V
meas tran q1k_slept find v(q1k) at=0.000200009
meas tran qn1k_slept find v(qn1k) at=0.000200009
meas tran q0k_slept find v(q0k) at=0.000200009
meas tran qn0k_slept find v(qn0k) at=0.000200009
meas tran q1k_woken find v(q1k) at=0.00020021
meas tran q0k_woken find v(q0k) at=0.00020021
let dkept_bit1_q_sleep_V = q1k_slept
let dkept_bit1_qn_sleep_V = qn1k_slept
let dkept_bit0_q_sleep_V = q0k_slept
let dkept_bit0_qn_sleep_V = qn0k_slept
let dkept_bit1_q_after_wake_V = q1k_woken
let dkept_bit0_q_after_wake_V = q0k_woken
print dkept_bit1_q_sleep_V dkept_bit1_qn_sleep_V dkept_bit0_q_sleep_V dkept_bit0_qn_sleep_V
print dkept_bit1_q_after_wake_V dkept_bit0_q_after_wake_V
.endc
.end
