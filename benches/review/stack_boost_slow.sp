* tesmo review: stacked and boosted hv footer devices, slow corner (mos_ss, 1.08 V, 125 C)
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.temp 125
.param vdd=1.08
.include stack_boost_body.inc
.end
