* tesmo review case 2: a sleeping pass-gate mux between awake data drivers, typ
* corner (mos_tt, 1.20 V, 25 C). Data pins D0=1, D1=0, bit selects D0. Prints the
* mux's VDD current, the current into its D0 pin, and the sleep ratio with and
* without the pin current, for three first-level topologies.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.param vdd=1.20
.include case2_body.inc
.end
