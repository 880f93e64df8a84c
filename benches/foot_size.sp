* tesmo footer sizing bench: VGND bounce and sleep ratio of the rated tile against the number of footer slices
*
* Template: tesmo/study/footsize.py fills @SECTION@ (mos_tt / mos_ss), @VDD@ (V), @TEMP@ (C),
* @FOOT@ (sg13_hv_nmos or sg13_lv_nmos), @LNM@ (footer L in nm), @FWNM@ (one finger's
* W in nm), @NG@ (fingers of one footer slice), @KLIST@ (slice counts swept), @SLEW@
* (input 20-80% slew in ps), @RBUF@ (tesmo_rbuf_4's CDL, rewritten with X device lines)
* and runs it with tesmo.spice.
*
* Rated tile (Plain footers, Footer size): four tesmo_rbuf_4 on one VGND island, each driving four
* sg13g2_buf_4 A inputs; the four A inputs switch together (one source), so the tile's
* four stage-2 pull-downs discharge into VGND at once. The tile's footer is ks footer
* slices in parallel on the one VGND and SLEEP: each slice is @NG@ fingers of @FWNM@ nm
* and its own always-on driver (hv inverter, as drawn in the footer slice), so the
* footer device and the driver carry m = ks. Schematic level: kit model defaults for
* as/ad/ps/pd.
*   active (SLEEP = 0), transient:
*     A falls at 1 ns (X falls: stage 2 discharges the loads into VGND)
*     A rises at 4 ns (X rises; stage 1 discharges n1 into VGND)
*   sleep (SLEEP = VDD), operating point: the same tile without loads, A = 0 and A = 1
*     (own supplies), and its twins (four tesmo_rbuf_4, VGND on VSS, no footer)
* Figures per slice count k:
*   vpkf_k<k>  peak v(VGND) over the falling-X event (V)
*   vpkr_k<k>  peak v(VGND) over the rising-X event (V)
*   ipk_k<k>   peak footer current, VGND to VSS (A)
*   iavg_k<k>  footer current averaged over the falling-X event, 1 ns to 2 ns (A)
*   tdf_k<k>   A fall (50%) to X fall (50%) of the first buffer (s)
*   rat0_k<k>  sleeping tile's VDD current (gated slices and footer drivers) over the
*              twins', A = 0
*   rat1_k<k>  the same, A = 1
* and once for the tile's twins (VGND tied to VSS through rtw = 1 mohm, footer off):
*   ipk_twin   peak pull-down current of the tile, VGND to VSS (A)
*   tdf_twin   A fall to X fall of the first buffer, twin (s)

.lib cornerMOSlv.lib @SECTION@
.lib cornerMOShv.lib @SECTION@
.include @RBUF@
.include sg13g2_stdcell.spice

.param vdd=@VDD@ ks=1 ng=@NG@ fw=@FWNM@n lf=@LNM@n slew=@SLEW@p rtw=1e12 vsl=0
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

* the tile's footer: ks slices, each an always-on hv driver (G = not SLEEP) and its
* footer device, VGND to VSS
XDP G SLEEP VDD VDD sg13_hv_pmos w=0.50u l=0.45u ng=1 m={ks}
XDN G SLEEP VSS VSS sg13_hv_nmos w=0.43u l=0.45u ng=1 m={ks}
Vif VGND vgf 0
XMF vgf G VSS VSS @FOOT@ w={ng*fw} l={lf} ng={ng} m={ks}
Rtw vgf VSS {rtw}

* the sleeping tile (SLEEP = VDD), A = 0 and A = 1: buffers and footer drivers on one
* supply per state; A from its own source
Vss0 VS0 0 {vdd}
Vss1 VS1 0 {vdd}
Vas1 AS1 0 {vdd}
Vsls SLS 0 {vdd}
XS01 0 XS01 VS0 VSS VGS0 tesmo_rbuf_4
XS02 0 XS02 VS0 VSS VGS0 tesmo_rbuf_4
XS03 0 XS03 VS0 VSS VGS0 tesmo_rbuf_4
XS04 0 XS04 VS0 VSS VGS0 tesmo_rbuf_4
XDPS0 GS0 SLS VS0 VS0 sg13_hv_pmos w=0.50u l=0.45u ng=1 m={ks}
XDNS0 GS0 SLS VSS VSS sg13_hv_nmos w=0.43u l=0.45u ng=1 m={ks}
XMFS0 VGS0 GS0 VSS VSS @FOOT@ w={ng*fw} l={lf} ng={ng} m={ks}
XS11 AS1 XS11 VS1 VSS VGS1 tesmo_rbuf_4
XS12 AS1 XS12 VS1 VSS VGS1 tesmo_rbuf_4
XS13 AS1 XS13 VS1 VSS VGS1 tesmo_rbuf_4
XS14 AS1 XS14 VS1 VSS VGS1 tesmo_rbuf_4
XDPS1 GS1 SLS VS1 VS1 sg13_hv_pmos w=0.50u l=0.45u ng=1 m={ks}
XDNS1 GS1 SLS VSS VSS sg13_hv_nmos w=0.43u l=0.45u ng=1 m={ks}
XMFS1 VGS1 GS1 VSS VSS @FOOT@ w={ng*fw} l={lf} ng={ng} m={ks}

* the twins of the sleeping tile: VGND on VSS, no footer
Vtw0 VT0 0 {vdd}
Vtw1 VT1 0 {vdd}
XT01 0 XT01 VT0 VSS VSS tesmo_rbuf_4
XT02 0 XT02 VT0 VSS VSS tesmo_rbuf_4
XT03 0 XT03 VT0 VSS VSS tesmo_rbuf_4
XT04 0 XT04 VT0 VSS VSS tesmo_rbuf_4
XT11 AS1 XT11 VT1 VSS VSS tesmo_rbuf_4
XT12 AS1 XT12 VT1 VSS VSS tesmo_rbuf_4
XT13 AS1 XT13 VT1 VSS VSS tesmo_rbuf_4
XT14 AS1 XT14 VT1 VSS VSS tesmo_rbuf_4

.control
set numdgt=6
foreach k @KLIST@
  alterparam ks = $k
  reset
  op
  let rat0_k$k = i(Vss0) / i(Vtw0)
  let rat1_k$k = i(Vss1) / i(Vtw1)
  print rat0_k$k rat1_k$k
  tran 1p 7n
  meas tran vpkf_k$k max v(VGND) from=1n to=4n
  meas tran vpkr_k$k max v(VGND) from=4n to=7n
  meas tran ipk_k$k max i(vif) from=1n to=7n
  meas tran iavg_k$k avg i(vif) from=1n to=2n
  meas tran tdf_k$k trig v(A) val=$&vh fall=1 targ v(X1) val=$&vh fall=1
end
alterparam ks = 1
alterparam vsl = @VDD@
alterparam rtw = 1e-3
reset
tran 1p 7n
meas tran ipk_twin max i(vif) from=1n to=7n
meas tran tdf_twin trig v(A) val=$&vh fall=1 targ v(X1) val=$&vh fall=1
.endc

.end
