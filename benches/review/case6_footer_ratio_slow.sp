* tesmo review case 6: sleep ratio of tesmo_rbuf_4 on lv and hv single footers, slow corner
* (mos_ss, 1.08 V, 125 C). Ratio = VDD current of the sleeping slice (tile: slice and
* footer driver) over the VDD current of its ungated twin, per input state.
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.temp 125
.param vdd=1.08
.include case6_body.inc
.end
