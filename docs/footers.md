# Plain footers: `tesmo_foot1_hv` and `tesmo_foot1_lv`

Issue 3: the plain single-device footers with their always-on drivers, through
layout and sign-off. Every figure below comes from a run named beside it;
nothing here was measured any other way.

| cell | width | footer device | driver (G = not SLEEP) |
|---|---|---|---|
| `tesmo_foot1_hv` | 40 sites = 19.20 um | `sg13_hv_nmos`, 17 fingers x 1.78 / 0.45 um, W = 30.26 um | `sg13_hv_pmos` 0.50 / 0.45, `sg13_hv_nmos` 0.43 / 0.45 |
| `tesmo_foot1_lv` | 40 sites = 19.20 um (equal area) | `sg13_lv_nmos`, 30 fingers x 2.31 / 0.13 um, W = 69.30 um | the same hv driver, in the same place |

Ports `SLEEP VGND VDD VSS`; the footer is on when SLEEP = 0. SLEEP is a Metal1
pad (template pin rect [0.38, 1.70, 1.40, 2.14]); VGND is the template's
Metal2 track, y 0.64..1.04, 0.12 um short of each side. Files:
`slices/<cell>/layout.py`, `<cell>.cdl`, `<cell>.v`; template entries under
`cells:` in `template/sg13g2.yaml`.

## Footer profile, as drawn

The plan's profile (architecture.md section 1) holds, with two changes that
the runs below forced:

- **ThickGateOx 0.43 um inside the rails too.** The first abutment run
  (signoff `abutment`, hv Activ from y 0.69) failed TGO.e (0.86): rows flip
  and share rails, so the row below mirrors the footer's ThickGateOx about
  y = 0 and the two were 0.84 apart. hv Activ is now y 0.70..3.08 at most, so
  Magic's ThickGateOx (grown 0.27 um round hv diffusion by the kit's cifout)
  is 0.43 um inside all four edges of the cell. Built GDS: ThickGateOx
  (0.43, 0.43; 17.75, 3.35) in `tesmo_foot1_hv`.
- **hv fingers 0.92 um from a side**, the template's `hv_clear_side` (NW.d1
  0.62 + the widest NWell overhang of a kit cell, 0.30); the plan said 0.86.
  18 fingers would need 19.23 um, 0.03 um more than 40 sites: the cell holds
  17.

The rest as the plan proposed:

- NWell only as the strip over the `ntap1` from y = 3.10
  (`footer_profile.nwell_strip_y0`), widened over the driver's hv PMOS: x from
  the 0.24 um overhang past the left side to 2.45, down to y 1.96 (NW.c1,
  0.62 um round its Activ). The footer's Activ stays 0.62 um from both (NW.d1):
  top at 2.48, left edge at 3.07.
- The driver sits at the left side: its Activ starts 0.70 um from the side
  (ThickGateOx 0.43 inside). Its NMOS (y 0.70..1.13) lies 0.62 um under the
  y = 1.75 edge of a neighbour's NWell and 0.74 um from the corner of a
  0.30 um overhang, so the 0.92 um clearance is not needed there.
- pSD: the template entry gives `psd_bands: [[-0.18, 0.18]]` (the `ptap1`
  strip only); the default PMOS band [1.76, 3.60] would put the footer under
  pSD. The hv PMOS gets Magic's own pSD (0.40 um round its gate, pSD.i1):
  (0.52, 2.18; 2.01, 3.48) in the built GDS, 0.36 um from the widest kit pSD
  overhang (0.16) at the side (pSD.b 0.31).
- No DigiBnd (16/0), no nBuLay (32/0), no nSD in either GDS.
- `tesmo_foot1_lv`: the driver as above; the lv fingers need no ThickGateOx:
  Activ y 0.48..2.79 (pSD.j 0.30 from the `ptap1` pSD, NW.d 0.31 under the
  strip), from x 2.76 (NW.d from the driver's NWell), 0.61 um short of the right
  side (NW.d 0.31 + 0.30 overhang).

Run: `signoff run build/footer_try/tesmo.toml --only
drc,lvs,pex,lef,original,abutment,spec,logic,liberty,arcs -v` on a private
copy of the configuration (`[library]` as signoff/tesmo.toml, with the three
cells and `signoff/footers.toml.part`), after `tesmo build slices/ --cell
tesmo_foot1_hv --cell tesmo_foot1_lv`:

| check | tesmo_rbuf_4 | tesmo_foot1_hv | tesmo_foot1_lv |
|---|---|---|---|
| drc (kit deck, maximal) | pass | pass | pass |
| abutment (every pair and flip; `sg13g2_fill_1`, `sg13g2_decap_4`, `sg13g2_tiehi` from `library.abuts`) | pass | pass | pass |
| lvs | 4 devices, 5 ports | 3 devices, 4 ports | 3 devices, 4 ports |
| pex (wiring) | 3.42 fF | 10.91 fF | 16.79 fF |
| lef | pass | pass | pass |
| original | pass | pass | pass |
| logic, liberty, arcs | open: no Liberty yet (pending `tesmo:logic`, `tesmo:liberty`, `tesmo:arcs`) | same | same |
| spec | - | misses below | miss below |

The profile is proved clean in drc and abutment; nothing replaced it.

A possible gain, not drawn and not run: NW.e lets the NWell strip start
0.24 um under the `ntap1` Activ (3.63), at 3.39 instead of 3.10; NW.d1 would
then let the hv fingers reach 2.77 (2.07 um instead of 1.78, +16% W in the
same cell). That changes `footer_profile.nwell_strip_y0`, which this issue
does not own.

## Footer size

Budget (architecture.md, Footer size): VGND bounce during the tile's worst
switching event at most 5% of VDD at the slow corner (ss, 1.08 V, 125 C):
54.0 mV.

Rated tile, for now: four `tesmo_rbuf_4` on one VGND island, each driving the
A inputs of four `sg13g2_buf_4` (the kit's spice), all four A inputs switching
at once from one ramp of 96.6 ps 20-80% (the kit Liberty's second slew index,
0.0966 ns). The footer is the drawn one (hv driver, SLEEP = 0) with its finger
count swept. Worst event: A falling, so X falls and the four stage-2
pull-downs (4 x 0.74/0.13 each) discharge into VGND; the sweep also records
A rising. Bounce = peak v(VGND) over both events. The twins are the same tile
with VGND tied to VSS.

Bench `benches/foot_size.sp`, runner `tesmo/footsize.py` (schematic level:
`slices/tesmo_rbuf_4/tesmo_rbuf_4.cdl` rewritten with X device lines for
ngspice, kit model defaults for as/ad/ps/pd). Run: `python3 -m
tesmo.footsize --flavour hv` (and `--flavour lv`, `--slew-ps 18.6`); output
in `build/footsize/`.

### hv, slew 96.6 ps

| fingers | W um | typ VGND peak mV (X fall / X rise) | typ Ipeak mA | typ tpd A-X fall ps | slow VGND peak mV (X fall / X rise) | slow Ipeak mA | slow tpd A-X fall ps |
|---|---|---|---|---|---|---|---|
| 1 | 1.78 | 581.4 / 416.1 | 0.122 | 622.7 | 532.7 / 403.9 | 0.0532 | 1306.6 |
| 2 | 3.56 | 508.4 / 328.7 | 0.236 | 322.1 | 472.1 / 314.9 | 0.102 | 621.2 |
| 4 | 7.12 | 417.7 / 237.5 | 0.444 | 204.0 | 398.6 / 237.1 | 0.193 | 350.2 |
| 8 | 14.24 | 310.5 / 154.9 | 0.768 | 155.2 | 310.5 / 161.8 | 0.345 | 242.7 |
| 12 | 21.36 | 245.5 / 115.7 | 0.996 | 140.7 | 254.1 / 123.3 | 0.462 | 210.7 |
| **17** | **30.26** | **193.7** / 88.2 | 1.19 | 132.8 | **206.2** / 95.3 | 0.571 | 193.2 |
| 24 | 42.72 | 149.7 / 66.4 | 1.36 | 127.5 | 162.9 / 72.6 | 0.675 | 181.8 |
| 34 | 60.52 | 113.1 / 49.2 | 1.51 | 123.9 | 125.3 / 54.4 | 0.77 | 174.1 |
| 48 | 85.44 | 84.5 / 36.2 | 1.62 | 121.4 | 95.0 / 40.3 | 0.849 | 168.8 |
| 68 | 121.04 | 62.3 / 26.3 | 1.72 | 119.6 | 70.8 / 29.5 | 0.912 | 165.1 |
| 96 | 170.88 | 45.6 / 19.1 | 1.78 | 118.3 | 52.3 / 21.5 | 0.961 | 162.5 |
| 136 | 242.08 | 33.0 / 13.7 | 1.84 | 117.4 | 38.2 / 15.5 | 0.998 | 160.7 |
| 192 | 341.76 | 23.8 / 9.8 | 1.87 | 116.8 | 27.7 / 11.2 | 1.03 | 159.4 |
| 272 | 484.16 | 17.1 / 7.0 | 1.9 | 116.3 | 20.0 / 8.0 | 1.05 | 158.4 |
| twin | VGND = VSS | - | 1.97 | 115.2 | - | 1.1 | 156.1 |

- W needed at slow: 164.7 um (bounce against 1/W, interpolated between 136
  and 96 fingers); at 1.78 um a finger that is 93 fingers, about
  3.07 + 0.30 + 93 x 0.83 + 0.92 = 81.5 um of row, 170 sites. Not a sane cell.
- **Chosen: the largest W that 40 sites hold, 17 fingers, W = 30.26 um.
  Bounce at slow: 206.2 mV = 19.1% of VDD. MISS** (budget 5%, 54.0 mV). At typ:
  193.7 mV, 16.1%.
- Delay paid at that W, A to X falling, slow: 193.2 ps against the twin's
  156.1 ps (+24%).
- The X-falling event is the worst at every W; X rising peaks at less than
  half.
- Slew: the same sweep at the kit's first slew index (18.6 ps) gives
  206.3 mV at 17 fingers and 164.9 um needed: the bounce does not depend on
  the input ramp (stage 1 shapes stage 2's input).
- Hand check, one point (tests/test_footsize.py, `test_hand_check_slow`):
  peak footer current times the footer's on-resistance, 0.571 mA x
  10460 ohm*um / 30.26 um = 197 mV (Ron from the Ioff(L) bench at
  Vds = 50 mV, slow), against 206.2 mV simulated: within 5%.

DR11 expected 24 to 44 um of hv footer for a delay budget; the bounce budget
needs about 165 um, four times what a 40-site cell holds.

### lv (Ioff(L) study's L), slew 96.6 ps

| fingers | W um | typ VGND peak mV (X fall / X rise) | slow VGND peak mV (X fall / X rise) | slow tpd A-X fall ps |
|---|---|---|---|---|
| 1 | 2.31 | 301.6 / 149.7 | 260.7 / 125.4 | 215.1 |
| 2 | 4.62 | 194.1 / 88.7 | 166.3 / 73.6 | 183.5 |
| 4 | 9.24 | 113.1 / 49.4 | 96.1 / 40.7 | 169.5 |
| 8 | 18.48 | 61.9 / 26.6 | 52.4 / 21.6 | 162.8 |
| 15 | 34.65 | 34.7 / 14.7 | 29.3 / 11.9 | 159.7 |
| **30** | **69.3** | **17.9** / 7.5 | **15.1** / 6.0 | 157.9 |
| 60 | 138.6 | 9.1 / 3.8 | 7.7 / 3.0 | 157.0 |
| 120 | 277.2 | 4.6 / 1.9 | 3.9 / 1.5 | 156.6 |
| twin | VGND = VSS | - | - | 156.1 |

The lv footer meets the budget from 17.8 um (8 fingers); the drawn 30 fingers
(equal area) bounce 15.1 mV at slow.

## The lv footer's L: 0.13 um, not "long-L"

The plan (section 2) calls the `_lv` footer "long-L". The Ioff(L) study
(`tesmo.ioff`, `benches/ioff_l.sp`; rerun for this issue, W = 1 um, Ioff at
Vgs = 0 and Vds = VDD, Ron at Vgs = VDD and Vds = 50 mV) finds the kit's lv
NMOS leaking more at longer L (reverse short-channel effect):

| flavour | L um | typ Ioff pA/um | typ Ron ohm*um | typ Ioff*Ron nV | slow Ioff pA/um | slow Ron ohm*um | slow Ioff*Ron nV |
|---|---|---|---|---|---|---|---|
| lv | 0.13 | 23.9 | 730.5 | 17.44 | 176 | 1137 | 200.7 |
| lv | 0.18 | 51.8 | 834.9 | 43.24 | 608 | 1371 | 833.6 |
| lv | 0.25 | 105 | 1012 | 105.8 | 1410 | 1731 | 2438 |
| lv | 0.5 | 219 | 1718 | 376.4 | 3080 | 3103 | 9568 |
| lv | 1 | 250 | 3170 | 792.8 | 3510 | 5871 | 20610 |
| hv | 0.45 | 0.0382 | 4831 | 0.1843 | 4.32 | 10460 | 45.15 |

The least off current at a given on-resistance (least Ioff*Ron) is at
L = 0.13 um, at typ and at slow; a long L only leaks more and conducts less.
`tesmo_foot1_lv` therefore uses L = 0.13 um. At equal area it has 2.3 times
the hv footer's W and, per the table, 1/15 (typ) to 1/21 (slow) of its
on-resistance, and about 1400 (typ) to 90 (slow) times its off current.

## Sign-off benches

`benches/foot_hv.sp` and `benches/foot_lv.sp`, one deck per footer, run by
signoff on the extracted netlists (footer, `tesmo_rbuf_4`, and the kit's
`sg13g2_buf_4` that signoff supplies). Each footer's `[[cell]]` names its
bench in place of logic and arcs, with the reason that a footer has no logic
output.

- (a) on-drop, active (SLEEP = 0): v(VGND) with the rated current forced
  into VGND. **Rated current 0.57 mA** = the peak footer current of the rated
  tile on `tesmo_foot1_hv`'s W at slow (sizing table, 17 fingers); the same
  current for both footers and both corners. The tile's twins peak at 1.1 mA
  at slow, which `tesmo_foot1_hv` does not carry there: forced in, VGND ran
  to 4.78 V (one `signoff sim` run at slow), so that current gives no
  on-drop figure.
- (b) off current, sleep (SLEEP = VDD): the current into VGND held at VDD.
  Row on `ioff_share` = that current over the VDD current of the rated tile's
  four twins (four extracted `tesmo_rbuf_4`, VGND on VSS, mean of A = 0 and
  A = 1, simulated in the same deck): the plan's 0.1 ratio, which the
  footer alone must not spend.
- (c) the rated tile's bounce on the extracted netlists, the sizing run's
  event: peak v(VGND); row at slow, where the plan states the budget.

`signoff sim build/footer_try/tesmo.toml foot_hv --corner typ` (and slow,
and foot_lv), extracted netlists:

| figure | hv typ | hv slow | lv typ | lv slow | row |
|---|---|---|---|---|---|
| on_drop_mv (0.57 mA) | 93.05 | 434.34 | 5.38 | 8.16 | |
| on_drop_pct | 7.75 | 40.22 | 0.45 | 0.76 | max 5: hv misses at typ and slow |
| ioff_pa (VGND = VDD) | 1.19 | 126.38 | 2106.2 | 16260 | |
| ivdd_pa (driver, sleep) | 0.037 | 8.01 | 0.037 | 8.01 | |
| twin_pa (one tesmo_rbuf_4) | 231.46 | 1402.7 | 231.46 | 1402.7 | |
| ioff_share | 0.0013 | 0.0225 | 2.27 | 2.90 | max 0.1: lv misses at typ and slow |
| bounce_mv | 193.59 | 207.64 | 17.37 | 14.70 | |
| bounce_pct | 16.13 | 19.23 | 1.45 | 1.36 | max 5 at slow: hv misses |

Second look at each figure, against the Ioff(L) table (W = 1 um; the
footers have 30.26 um and 69.30 um):

- on-drop, hv typ: 0.57 mA x 4831 / 30.26 = 91 mV against 93.05; lv typ
  6.0 mV against 5.38, lv slow 9.4 mV against 8.16. hv slow: 197 mV by Ron at
  50 mV against 434 mV simulated: at 0.57 mA the hv footer leaves its linear
  region at slow, so the linear estimate does not hold there.
- off current: hv typ 0.0382 x 30.26 = 1.16 pA against 1.19, hv slow
  131 pA against 126; lv typ 1656 pA against 2106 (+27%), lv slow
  12200 pA against 16260 (+33%).
- bounce after extraction (193.6 mV typ, 207.6 mV slow) against the sizing
  run at 17 fingers, schematic level (193.7, 206.2 mV).

## Verilog model

`VGND = 0` when SLEEP = 0, `x` otherwise. In sleep the footer is off and
VGND rises through the gated slices' leakage until they hold nothing (second
review, case 3, `doc/design_review.rst`): the model says so with `x`, and
every gated model reads a VGND that is not 0 as not active (`tesmo_rbuf_4`:
X is x unless VGND === 0). A drowsy footer (`tesmo_footmm_*`) will drive `z`
in drowsy, where the latches keep their bits.

## Misses (for the pending list; no budget was eased)

| key proposed | figure | reason |
|---|---|---|
| `tesmo:spec:foot1_hv_bounce` | 19.2% of VDD at slow (5% allowed) | the budget needs about 165 um of hv footer (sizing table); 40 sites hold 30.26 um |
| `tesmo:spec:foot1_hv_on_drop` | 7.75% typ, 40.2% slow at 0.57 mA (5% allowed) | the same footer size |
| `tesmo:spec:foot1_lv_ioff` | 2.27 typ, 2.90 slow of the rated tile's twins (0.1 allowed) | the kit's lv NMOS leaks at any L (Ioff(L) table); kept as the plan's comparison, an expected miss (DR7) |
| `tesmo:logic:tesmo_foot1_hv/bench`, `tesmo:logic:tesmo_foot1_lv/bench` | the bench stand-ins carry the rows above | same reasons; covered today by the `tesmo:logic` row (no Liberty yet) |

The plan's row `plan:spec:footer_bounce` ("tile bounce bench not built yet")
now has a bench: `foot_hv.bounce_pct` and `foot_lv.bounce_pct` after
extraction, and `benches/foot_size.sp` for the sizing.
