* tesmo review case 5: the leakage a power tool sums from the planned Liberty
* convention against what the tile draws, slow corner (mos_ss, 1.08 V, 125 C).
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.temp 125
.param vdd=1.08
.include case5_body.inc
.end
