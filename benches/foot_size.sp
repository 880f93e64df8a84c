* tesmo footer sizing bench: VGND bounce of the rated tile against the footer's width
*
* Template: tesmo/footsize.py fills @SECTION@ (mos_tt / mos_ss), @VDD@ (V), @TEMP@ (C),
* @FOOT@ (sg13_hv_nmos or sg13_lv_nmos), @LNM@ (footer L in nm), @FWNM@ (one finger's
* W in nm), @NGLIST@ (finger counts swept), @SLEW@ (input 20-80% slew in ps), @RBUF@
* (tesmo_rbuf_4's CDL, rewritten with X device lines) and runs it with tesmo.spice.
*
* Rated tile (docs/footers.md): four tesmo_rbuf_4 on one VGND island, each driving four
* sg13g2_buf_4 A inputs; the four A inputs switch together (one source), so the tile's
* four stage-2 pull-downs discharge into VGND at once. The footer is ngf fingers of
* @FWNM@ nm, gate driven by the always-on driver (hv inverter, as drawn in the footer
* slice) from SLEEP = 0 (active mode). Schematic level: kit model defaults for as/ad/ps/pd.
*   A falls at 1 ns (X falls: stage 2 discharges the loads into VGND)
*   A rises at 4 ns (X rises; stage 1 discharges n1 into VGND)
* Figures per finger count n (W = n * finger W):
*   vpkf_n<n>  peak v(VGND) over the falling-X event (V)
*   vpkr_n<n>  peak v(VGND) over the rising-X event (V)
*   ipk_n<n>   peak footer current, VGND to VSS (A)
*   iavg_n<n>  footer current averaged over the falling-X event, 1 ns to 2 ns (A)
*   tdf_n<n>   A fall (50%) to X fall (50%) of the first buffer (s)
* and once for the tile's twins (VGND tied to VSS through rtw = 1 mohm, footer off):
*   ipk_twin   peak pull-down current of the tile, VGND to VSS (A): the tile's rated current
*   tdf_twin   A fall to X fall of the first buffer, twin (s)

.lib cornerMOSlv.lib @SECTION@
.lib cornerMOShv.lib @SECTION@
.include @RBUF@
.include sg13g2_stdcell.spice

.param vdd=@VDD@ ngf=1 fw=@FWNM@n lf=@LNM@n slew=@SLEW@p rtw=1e12 vsl=0
.param tr={slew/0.6}
.csparam vh={vdd/2}
.temp @TEMP@

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vsl SLEEP 0 {vsl}
Va A 0 PWL(0 {vdd} 1n {vdd} {1n+tr} 0 4n 0 {4n+tr} {vdd})

* the tile: four gated buffers on one VGND island, four buf_4 inputs each
X1 A X1 VDD VSS VGND tesmo_rbuf_4
X2 A X2 VDD VSS VGND tesmo_rbuf_4
X3 A X3 VDD VSS VGND tesmo_rbuf_4
X4 A X4 VDD VSS VGND tesmo_rbuf_4
XL10 o10 X1 VDD VSS sg13g2_buf_4
XL11 o11 X1 VDD VSS sg13g2_buf_4
XL12 o12 X1 VDD VSS sg13g2_buf_4
XL13 o13 X1 VDD VSS sg13g2_buf_4
XL20 o20 X2 VDD VSS sg13g2_buf_4
XL21 o21 X2 VDD VSS sg13g2_buf_4
XL22 o22 X2 VDD VSS sg13g2_buf_4
XL23 o23 X2 VDD VSS sg13g2_buf_4
XL30 o30 X3 VDD VSS sg13g2_buf_4
XL31 o31 X3 VDD VSS sg13g2_buf_4
XL32 o32 X3 VDD VSS sg13g2_buf_4
XL33 o33 X3 VDD VSS sg13g2_buf_4
XL40 o40 X4 VDD VSS sg13g2_buf_4
XL41 o41 X4 VDD VSS sg13g2_buf_4
XL42 o42 X4 VDD VSS sg13g2_buf_4
XL43 o43 X4 VDD VSS sg13g2_buf_4

* the footer: always-on hv driver (G = not SLEEP) and the footer device, VGND to VSS
XDP G SLEEP VDD VDD sg13_hv_pmos w=0.50u l=0.45u ng=1
XDN G SLEEP VSS VSS sg13_hv_nmos w=0.43u l=0.45u ng=1
Vif VGND vgf 0
XMF vgf G VSS VSS @FOOT@ w={ngf*fw} l={lf} ng={ngf}
Rtw vgf VSS {rtw}

.control
set numdgt=6
foreach n @NGLIST@
  alterparam ngf = $n
  reset
  tran 1p 7n
  meas tran vpkf_n$n max v(VGND) from=1n to=4n
  meas tran vpkr_n$n max v(VGND) from=4n to=7n
  meas tran ipk_n$n max i(vif) from=1n to=7n
  meas tran iavg_n$n avg i(vif) from=1n to=2n
  meas tran tdf_n$n trig v(A) val=$&vh fall=1 targ v(X1) val=$&vh fall=1
end
alterparam ngf = 1
alterparam vsl = @VDD@
alterparam rtw = 1e-3
reset
tran 1p 7n
meas tran ipk_twin max i(vif) from=1n to=7n
meas tran tdf_twin trig v(A) val=$&vh fall=1 targ v(X1) val=$&vh fall=1
.endc

.end
