* tesmo review case 5: the leakage a power tool sums from the planned Liberty
* convention against what the tile draws, typ corner (mos_tt, 1.20 V, 25 C).
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 25
.param vdd=1.20
.include case5_body.inc
.end
