* tesmo review case 6: sleep ratio of tesmo_rbuf_4 on lv and hv single footers, typ corner
* (mos_tt, 1.20 V, 25 C). Ratio = VDD current of the sleeping slice (tile: slice and
* footer driver) over the VDD current of its ungated twin, per input state.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 25
.param vdd=1.20
.include case6_body.inc
.end
