* tesmo_rbuf_4's twin against the kit's sg13g2_buf_4: delay at the kit's middle grid point
*
* The twin is the extracted tesmo_rbuf_4 with VGND joined to VSS and no footer. Both
* cells see the kit Liberty's middle grid point of sg13g2_buf_4's cell_rise/cell_fall
* tables (typ): input slew 0.3294 ns (20-80%, a straight ramp of 0.3294/0.6 ns
* 0-100%) and a load of 0.2592 pF; delays 50% to 50%, as the kit's Liberty
* thresholds. signoff supplies the models, the temperature, {vdd} and both cells,
* each extracted by Magic from its layout (sg13g2_buf_4 from the kit's GDS), so the
* two carry their wiring alike.
* Figures:
*   twin_rise_ps, twin_fall_ps   delay A to X of the twin, ps
*   kit_rise_ps, kit_fall_ps     delay A to X of sg13g2_buf_4, ps
*   twin_over_kit                mean of rise and fall, twin over kit

.param slew=0.3294n cload=0.2592p
.param tr={slew/0.6}
.csparam vdd={vdd}

vdd vdd 0 {vdd}
va a 0 PWL(0 0 1n 0 {1n+tr} {vdd} 5n {vdd} {5n+tr} 0)
xt a xt vdd 0 0 tesmo_rbuf_4
xk xk a vdd 0 sg13g2_buf_4
ct xt 0 {cload}
ck xk 0 {cload}

.param vhalf={vdd/2}
.tran 1p 9n
.meas tran t_rise trig v(a) val=vhalf rise=1 targ v(xt) val=vhalf rise=1
.meas tran t_fall trig v(a) val=vhalf fall=1 targ v(xt) val=vhalf fall=1
.meas tran k_rise trig v(a) val=vhalf rise=1 targ v(xk) val=vhalf rise=1
.meas tran k_fall trig v(a) val=vhalf fall=1 targ v(xk) val=vhalf fall=1
.meas tran twin_rise_ps param='t_rise*1e12'
.meas tran twin_fall_ps param='t_fall*1e12'
.meas tran kit_rise_ps param='k_rise*1e12'
.meas tran kit_fall_ps param='k_fall*1e12'
.meas tran twin_over_kit param='(t_rise+t_fall)/(k_rise+k_fall)'
.end
