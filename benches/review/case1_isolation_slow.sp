* tesmo review case 1: a sleeping tile's output into an awake tile, slow corner
* (mos_ss, 1.08 V, 125 C). (a) awake inverter, input at 0..0.3 V: VDD current;
* (b) sleeping tesmo_rbuf_4 holding X=0 drives an awake inverter: where X goes.
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.include sg13g2_stdcell.spice
.temp 125
.param vdd=1.08
.include case1_body.inc
.control
op
let i_in0mV_pA = -i(vdd0)*1e12
let i_in100mV_pA = -i(vdd1)*1e12
let i_in200mV_pA = -i(vdd2)*1e12
let i_in300mV_pA = -i(vdd3)*1e12
let ratio_in100mV = i_in100mV_pA/i_in0mV_pA
let ratio_in200mV = i_in200mV_pA/i_in0mV_pA
let ratio_in300mV = i_in300mV_pA/i_in0mV_pA
print i_in0mV_pA i_in100mV_pA i_in200mV_pA i_in300mV_pA
print ratio_in100mV ratio_in200mV ratio_in300mV
let vdd_V = v(vdda)
let v10 = 0.1*vdd_V
let v50 = 0.5*vdd_V
let v90 = 0.9*vdd_V
set v10 = $&v10
set v50 = $&v50
set v90 = $&v90
let ib_awake_pA = -i(vddb)*1e12
print ib_awake_pA
tran 0.1u 200u
meas tran t10 when v(xa)=$v10 rise=1
meas tran t50 when v(xa)=$v50 rise=1
meas tran t90 when v(xa)=$v90 rise=1
meas tran tb when v(yb)=$v50 fall=1
meas tran ibpk max i(vddb)
meas tran ibmn min i(vddb)
meas tran xend find v(xa) at=200u
meas tran gend find v(vgnd) at=200u
meas tran ybend find v(yb) at=200u
let t_x_10pct_us = t10*1e6
let t_x_50pct_us = t50*1e6
let t_x_90pct_us = t90*1e6
let t_b_flips_us = tb*1e6
let ib_peak_uA = -ibmn*1e6
let x_end_V = xend
let vgnd_end_V = gend
let yb_end_V = ybend
print t_x_10pct_us t_x_50pct_us t_x_90pct_us t_b_flips_us ib_peak_uA
print x_end_V vgnd_end_V yb_end_V
.endc
.end
