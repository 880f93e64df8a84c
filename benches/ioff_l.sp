* tesmo Ioff(L) bench: sg13_lv_nmos and sg13_hv_nmos off current and on-resistance against L
*
* Template: tesmo/study/ioff.py fills @SECTION@ (mos_tt / mos_ss), @VDD@ (V),
* @TEMP@ (C), @LV_LNM@ and @HV_LNM@ (L in nm) and runs it with tesmo.spice.
* W = wum = 1 um, so every off current is A per um of W; Ron is Vds/Id * W in ohm*um.
*   off:  Vgs = 0,   Vds = VDD,   source and bulk at 0  -> ioff_<flavour>_l<nm> (A)
*   on:   Vgs = VDD, Vds = 50 mV, source and bulk at 0  -> ron_<flavour>_l<nm> = Vds/Id * W (ohm*um)

.lib cornerMOSlv.lib @SECTION@
.lib cornerMOShv.lib @SECTION@

.param vdd=@VDD@ vdson=0.05 wum=1 lvl=130 hvl=450
.csparam vdson={vdson} wum={wum}
.temp @TEMP@

* lv, off and on
Vdlo dlo 0 {vdd}
XMlo dlo 0 0 0 sg13_lv_nmos w={wum*1u} l={lvl*1n} ng=1
Vdln dln 0 {vdson}
Vgln gln 0 {vdd}
XMln dln gln 0 0 sg13_lv_nmos w={wum*1u} l={lvl*1n} ng=1

* hv, off and on
Vdho dho 0 {vdd}
XMho dho 0 0 0 sg13_hv_nmos w={wum*1u} l={hvl*1n} ng=1
Vdhn dhn 0 {vdson}
Vghn ghn 0 {vdd}
XMhn dhn ghn 0 0 sg13_hv_nmos w={wum*1u} l={hvl*1n} ng=1

.control
set numdgt=7
foreach l @LV_LNM@
  alterparam lvl = $l
  reset
  op
  let ioff_lv_l$l = -i(vdlo)
  let ron_lv_l$l = vdson / (-i(vdln)) * wum
  print ioff_lv_l$l ron_lv_l$l
end
foreach l @HV_LNM@
  alterparam hvl = $l
  reset
  op
  let ioff_hv_l$l = -i(vdho)
  let ron_hv_l$l = vdson / (-i(vdhn)) * wum
  print ioff_hv_l$l ron_hv_l$l
end
.endc

.end
