# Plain footers: `tesmo_foot1_hv` and `tesmo_foot1_lv`

The plain single-device footers with their always-on drivers, through layout
and sign-off, and the rated tile's footer built from them. Every figure below
comes from a run named beside it; nothing here was measured any other way.

| cell | width | footer device | driver (G = not SLEEP) |
|---|---|---|---|
| `tesmo_foot1_hv` | 40 sites = 19.20 um | `sg13_hv_nmos`, 15 fingers x 2.07 / 0.60 um, W = 31.05 um | `sg13_hv_pmos` 0.50 / 0.45, `sg13_hv_nmos` 0.43 / 0.45 |
| `tesmo_foot1_lv` | 40 sites = 19.20 um (equal area) | `sg13_lv_nmos`, 30 fingers x 2.41 / 0.13 um, W = 72.30 um | the same hv driver, in the same place |

Ports `SLEEP VGND VDD VSS`; the footer is on when SLEEP = 0. SLEEP is a Metal1
pad (template pin rect [0.38, 1.70, 1.40, 2.14]); VGND is the template's
Metal2 track, y 0.64..1.04, 0.12 um short of each side. Files:
`slices/<cell>/layout.py` (each gives its footer row to the shared drawing in `tesmo/magic/footer.py`), `<cell>.cdl`, `<cell>.v`; template entries under
`cells:` in `template/sg13g2.yaml`.

**The tile's footer is k slices.** A tile's footer is `k` footer slices in
parallel on the tile's one VGND and one SLEEP, as a power-gated domain is
switched by several switch cells; each slice keeps its own driver. For the
rated tile (below) k = 8 `tesmo_foot1_hv` (W = 248.4 um): the least count
whose bounce holds 5% of VDD at slow. The template carries it as
`cells.tesmo_foot1_hv.tile_footer_slices: 8` for the fabric's tiler;
`tesmo_foot1_lv` carries the same 8, so that the two flavours' tile footers
have equal area.

## The footers' L

The Ioff(L) study (`python3 -m tesmo.ioff`, bench `benches/ioff_l.sp`; W =
1 um, Ioff at Vgs = 0 and Vds = VDD, Ron at Vgs = VDD and Vds = 50 mV) chooses
each flavour's L by one rule: the least Ioff*Ron (the least off current at a
given on-resistance). Where typ and slow choose different L, slow decides:
the bounce budget and the worst ratio are at slow. Output of the run:

| flavour | L um | typ Ioff pA/um | typ Ron ohm*um | typ Ioff*Ron nV | slow Ioff pA/um | slow Ron ohm*um | slow Ioff*Ron nV |
|---|---|---|---|---|---|---|---|
| lv | 0.13 | 23.9 | 730.5 | 17.44 | 176 | 1137 | 200.7 |
| lv | 0.15 | 32.4 | 770 | 24.94 | 314 | 1229 | 386.4 |
| lv | 0.18 | 51.8 | 834.9 | 43.24 | 608 | 1371 | 833.6 |
| lv | 0.25 | 105 | 1012 | 105.8 | 1410 | 1731 | 2438 |
| lv | 0.35 | 166 | 1288 | 214.4 | 2330 | 2272 | 5291 |
| lv | 0.5 | 219 | 1718 | 376.4 | 3080 | 3103 | 9568 |
| lv | 0.75 | 248 | 2443 | 606.8 | 3490 | 4489 | 15670 |
| lv | 1 | 250 | 3170 | 792.8 | 3510 | 5871 | 20610 |
| hv | 0.45 | 0.0382 | 4831 | 0.1843 | 4.32 | 10460 | 45.15 |
| hv | 0.5 | 0.0183 | 5564 | 0.1018 | 3.08 | 11880 | 36.65 |
| hv | 0.55 | 0.0121 | 6232 | 0.07543 | 2.58 | 13150 | 33.89 |
| **hv** | **0.6** | 0.00949 | 6860 | 0.06512 | 2.34 | 14340 | **33.54** |
| hv | 0.65 | 0.00819 | 7462 | **0.06108** | 2.22 | 15480 | 34.41 |
| hv | 0.7 | 0.00793 | 8071 | 0.064 | 2.26 | 16640 | 37.62 |
| hv | 0.8 | 0.00826 | 9274 | 0.07659 | 2.46 | 18930 | 46.48 |
| hv | 1 | 0.00911 | 11570 | 0.1054 | 2.77 | 23340 | 64.68 |

```
chosen lv L: 0.13 um (typ and slow agree)
chosen hv L at typ (least Ioff*Ron): 0.65 um
chosen hv L at slow (least Ioff*Ron): 0.6 um
chosen hv L: 0.6 um (slow decides)
```

- **hv: L = 0.60 um.** Against the 0.45 um drawn before, the same on-resistance
  leaks 26% less at slow (33.54 against 45.15 nV) and 65% less at typ. The slow
  curve is flat from 0.55 to 0.65 um (within 3%); hv Ioff per um is least at
  0.65 um (slow) and 0.7 um (typ), but Ron keeps growing with L.
- **lv: L = 0.13 um.** The kit's lv NMOS leaks more at longer L (reverse
  short-channel effect, DR7): the least Ioff*Ron is the shortest L at both
  corners, so the long L first proposed for the lv footers is not taken.

## Footer profile, as drawn

The footer profile proposed with the template (Row template, Footer profile)
holds, with these changes that runs forced or allowed:

- **ThickGateOx 0.43 um inside the rails too.** Rows flip and share rails, so
  the row below mirrors the footer's ThickGateOx about y = 0 (a first abutment
  run with hv Activ from y 0.69 failed TGO.e, 0.86). hv Activ is y 0.70..3.08
  at most, so Magic's ThickGateOx (grown 0.27 um round hv diffusion by the
  kit's cifout) is 0.43 um inside all four edges. Built GDS: ThickGateOx
  (0.43, 0.43; 18.34, 3.35) in `tesmo_foot1_hv`.
- **hv fingers 0.92 um from a side**, the template's `hv_clear_side` (NW.d1
  0.62 + the widest NWell overhang of a kit cell, 0.30); 0.86 was proposed
  first.
  At the 0.98 um gate pitch of L = 0.60 (0.16 cut + 2 x 0.11 Cnt.f + L) the
  cell holds 15 fingers (Activ x 3.07..18.07, 1.13 um from the right side); 16
  would need 0.77 um more than 40 sites give.
- **NWell strip from y = 3.39** (`footer_profile.nwell_strip_y0`, was 3.10):
  NW.e needs 0.24 um of NWell under the `ntap1` Activ (3.63), so the strip may
  start at 3.39; the kit cells' NWell top (4.17), mirrored about VDD by the row
  above, also reaches down to 3.39 over the whole row. NW.d1 (0.62 um) then
  lets the hv fingers reach y 2.77: **2.07 um a finger** (1.78 before, +16%),
  Activ y 0.70..2.77; over the fingers the built ThickGateOx ends at y 3.04.
  The gate strap is y 2.95..3.25 (Gat.c 0.18 over the Activ).
- **lv fingers 2.41 um** (2.31 before), Activ y 0.48..2.89: NW.d (0.31 um under
  the strip) alone would allow 3.08, but above the Activ sit the gate strap
  (0.18 up, 0.30 tall for its contact) and the Metal1 from the driver to the
  strap contact, whose top (3.38) is M1.b (0.18 um) under the VDD rail.

The rest as first proposed:

- NWell only as the strip over the `ntap1`, widened over the driver's hv PMOS:
  x from the 0.24 um overhang past the left side to 2.45, down to y 1.96 (NW.c1,
  0.62 um round its Activ). The hv footer's Activ stays 0.62 um from both
  (NW.d1): top at 2.77, left edge at 3.07.
- The driver sits at the left side: its Activ starts 0.70 um from the side
  (ThickGateOx 0.43 inside). Its NMOS (y 0.70..1.13) lies 0.62 um under the
  y = 1.75 edge of a neighbour's NWell and 0.74 um from the corner of a
  0.30 um overhang, so the 0.92 um clearance is not needed there.
- pSD: the template entry gives `psd_bands: [[-0.18, 0.18]]` (the `ptap1`
  strip only); the default PMOS band [1.76, 3.60] would put the footer under
  pSD. The hv PMOS gets Magic's own pSD (0.40 um round its gate, pSD.i1):
  (0.52, 2.18; 2.01, 3.48) in the built GDS.
- No DigiBnd (16/0), no nBuLay (32/0), no nSD in either built GDS.
- `tesmo_foot1_lv`: the driver as above; the lv fingers need no ThickGateOx:
  from x 2.76 (NW.d from the driver's NWell), 0.84 um short of the right side
  (at least NW.d 0.31 + 0.30 overhang).

Drawn checks, after `PYTHONPATH=/work/main python3 -m tesmo.cli build slices/`:
`signoff run signoff/tesmo.toml --only drc,lvs,pex,lef,original,abutment,spec,logic -v`

| check | tesmo_rbuf_4 | tesmo_foot1_hv | tesmo_foot1_lv |
|---|---|---|---|
| drc (kit deck) | pass | pass | pass |
| abutment (every pair and flip; `sg13g2_fill_1`, `sg13g2_decap_4`, `sg13g2_tiehi` from `library.abuts`; 57 side-by-side junctions in 11 rows) | pass | pass | pass |
| lvs | 4 devices, 5 ports | 3 devices, 4 ports | 3 devices, 4 ports |
| pex (wiring) | 3.42 fF | 11.74 fF | 17.44 fF |
| lef | pass | pass | pass |
| original | pass | pass | pass |
| logic | open: no Liberty yet (pending `tesmo:logic`) | bench `foot_hv` stands in | bench `foot_lv` stands in |
| spec | - | rows below | rows below |

The whole run, `signoff run signoff/tesmo.toml`, after `cp build/lef/*.lef lef/`:
`rebuilt` passes (the committed LEF equals the built), and its last line is
`SIGNOFF OPEN tesmo (not signed off): 7 passed; open: routed, logic, liberty,
arcs, spec; not applicable: lock, goals, faults`; every open item is on the
pending list.

## Footer size

Budget: VGND bounce during the tile's worst switching event at most 5% of VDD
at the slow corner (ss, 1.08 V, 125 C): 54.0 mV. Ratio: the tile's sleep
ratio (its VDD current asleep over that of its twins) at most 0.1 at every
corner.

Rated tile, for now: four `tesmo_rbuf_4` on one VGND island, each driving the
A inputs of four `sg13g2_buf_4` (the kit's spice), all four A inputs switching
at once from one ramp of 96.6 ps 20-80% (the kit Liberty's second slew index,
0.0966 ns). The tile's footer is k drawn slices (each with its hv driver,
SLEEP = 0); the sizing sweeps k. Worst event: A falling, so X falls and the
four stage-2 pull-downs (4 x 0.74/0.13 each) discharge into VGND; the sweep
also records A rising. Bounce = peak v(VGND) over both events. The sleep ratio
beside it: the VDD current of the same tile asleep (SLEEP = VDD, no loads,
the k drivers included) over that of its four twins (VGND tied to VSS), per
input state, mean of A = 0 and A = 1.

Bench `benches/foot_size.sp`, runner `tesmo/footsize.py` (schematic level:
`slices/tesmo_rbuf_4/tesmo_rbuf_4.cdl` rewritten with X device lines for
ngspice, kit model defaults for as/ad/ps/pd; the k slices are one footer
device and one driver with m = k). Run: `python3 -m tesmo.footsize --flavour
hv` (and `--flavour lv`); output in `build/footsize/`.

### hv, L = 0.60 um, 31.05 um a slice

| k | W um | typ VGND peak mV (X fall / X rise) | typ Ipeak mA | typ sleep ratio (A = 0 / A = 1) | slow VGND peak mV (X fall / X rise) | slow Ipeak mA | slow tpd A-X fall ps | slow sleep ratio (A = 0 / A = 1) |
|---|---|---|---|---|---|---|---|---|
| 1 | 31.05 | 235.4 / 110.6 | 1.03 | 0.0322 (0.0639 / 0.000477) | 241.0 / 115.2 | 0.492 | 204.4 | 0.0208 (0.0159 / 0.0256) |
| 2 | 62.1 | 143.8 / 63.2 | 1.38 | 0.0325 (0.0642 / 0.00091) | 153.8 / 67.4 | 0.697 | 179.0 | 0.0367 (0.0264 / 0.0469) |
| 3 | 93.15 | 103.5 / 44.3 | 1.54 | 0.0329 (0.0644 / 0.00134) | 112.7 / 47.8 | 0.801 | 171.2 | 0.0525 (0.0368 / 0.0681) |
| 4 | 124.2 | 81.0 / 34.2 | 1.64 | 0.0332 (0.0647 / 0.00177) | 88.9 / 37.1 | 0.863 | 167.4 | 0.0683 (0.0472 / 0.0893) |
| 5 | 155.25 | 66.5 / 27.8 | 1.7 | 0.0335 (0.0649 / 0.0022) | 73.5 / 30.3 | 0.903 | 165.1 | 0.084 (0.0576 / 0.11) |
| 6 | 186.3 | 56.4 / 23.5 | 1.74 | 0.0339 (0.0651 / 0.00263) | 62.6 / 25.6 | 0.932 | 163.6 | **0.0997** (0.068 / 0.131) |
| 7 | 217.35 | 49.0 / 20.3 | 1.77 | 0.0342 (0.0654 / 0.00305) | 54.6 / 22.2 | 0.953 | 162.5 | 0.115 (0.0784 / 0.153) |
| **8** | **248.4** | 43.4 / 17.9 | 1.79 | 0.0346 (0.0656 / 0.00348) | **48.4** / 19.6 | 0.97 | 161.7 | **0.131** (0.0887 / 0.174) |
| 9 | 279.45 | 38.9 / 16.0 | 1.81 | 0.0349 (0.0659 / 0.00391) | 43.4 / 17.5 | 0.983 | 161.1 | 0.147 (0.099 / 0.195) |
| 10 | 310.5 | 35.2 / 14.4 | 1.82 | 0.0352 (0.0661 / 0.00433) | 39.4 / 15.9 | 0.994 | 160.6 | 0.162 (0.109 / 0.215) |
| 12 | 372.6 | 29.7 / 12.1 | 1.85 | 0.0359 (0.0666 / 0.00519) | 33.3 / 13.3 | 1.01 | 159.9 | 0.191 (0.13 / 0.252) |
| 16 | 496.8 | 22.5 / 9.1 | 1.88 | 0.0372 (0.0676 / 0.00689) | 25.4 / 10.1 | 1.03 | 158.9 | 0.247 (0.171 / 0.323) |
| twin | VGND = VSS | - | 1.97 | 1 | - | 1.1 | 156.1 | 1 |

- W needed at slow: 219.8 um (bounce against 1/W, interpolated between 7 and 8
  slices) = 7.08 slices. **Chosen: k = 8, W = 248.4 um, bounce at slow
  48.4 mV = 4.5% of VDD: met.** Seven slices bounce 54.6 mV, 0.6 mV over.
- Delay paid at k = 8, A to X falling, slow: 161.7 ps against the twin's
  156.1 ps (+4%).
- The bench joins the k slices at one node. With the Metal2 track and the 8
  slices in a row at one end of the tile the bounce at slow is 5.61% of VDD
  against 4.48% lumped (Design reviews, R2.4). In the fabric the footer
  slices therefore go on both sides of the gated slices, and the bounce is
  measured again on the tiler's tile extracted with wire resistance once the
  tiler exists.
- **The bounce and the ratio cannot both be met at slow.** The tile's sleep
  ratio at slow grows with the footer (every slice adds its off current and
  its driver's): six slices hold 0.1 (0.0997) but bounce 62.6 mV (5.8%); the
  eight that hold the bounce give 0.131 (worst state, A = 1: 0.174). No count
  meets both, and no width between: the ratio needs at most about 187 um, the
  bounce at least 220 um (both interpolated in the table). At typ the ratio is
  0.032 to 0.037 at every k; the second review (case 6) traced such a typ
  floor to the current that leaves a sleeping buffer by its A pin. The bounce
  is the budget the footer is sized to, so k = 8 is drawn into the benches,
  and the ratio miss stays on the pending list with its figure. Splitting the
  tile (the second review's case 6) does not clear it: the W the bounce needs
  and the twins' current both grow with the buffers that switch at once, so at
  the bounce's W the ratio is the same for any split (each slice's driver adds
  a little). A stacked footer does not clear it either: two hv devices stacked
  at equal on-resistance leak 0.92 of one at slow (one op run of
  `benches/review/stack_boost_slow.sp`, W 2 um each against 1 um), because
  hv DIBL is small, and the multimodal footer as the lead paper wires it
  keeps MS on in sleep and leaks 1.95 times the plain footer's at equal
  bounce (ratio 0.221 at slow; Design reviews, R2.1). Two
  things can help. A fabric tile, whose configuration latches and muxes leak
  but do not switch, replaces the four-buffer tile as the footer's sizing load
  once the latch and the mux exist. As a study variant, a boosted footer gate
  lowers the hv Ron 3.8 times at slow with 2.5 V of gate drive (the same
  run, Vds = 50 mV); it needs a second supply and a level shifter.
- Against the footer drawn before (17 x 1.78 / 0.45 um, 30.26 um a slice):
  the same bounce needed about 165 um at L = 0.45; at L = 0.60 it needs 220 um
  (Ron per um 37% higher) for 26% less off current per ohm of Ron at slow.
- Slice width, arithmetic only (not drawn, not run): 40 sites leave 0.21 um
  unused beside the 15 fingers, but 7.08 slices round up to 8 (13% more W than
  needed). A 42-site slice holds 16 fingers (33.12 um): 7 of them give
  231.8 um, 141.1 um of row against 153.6 um for 8 x 40 sites (8% less), and 7
  drivers instead of 8. A 46-site slice (18 fingers, 37.26 um) would need 6
  (223.6 um, 132.5 um of row), 1.7% above the interpolated need. Either would
  lower the slow ratio only to about 0.12 (the table's ratio against W), so
  the miss below stands.

### lv, L = 0.13 um, 72.30 um a slice

| k | W um | typ VGND peak mV (X fall / X rise) | typ sleep ratio (A = 0 / A = 1) | slow VGND peak mV (X fall / X rise) | slow tpd A-X fall ps | slow sleep ratio (A = 0 / A = 1) |
|---|---|---|---|---|---|---|
| 1 | 72.3 | 17.1 / 7.2 | 0.679 (0.643 / 0.715) | 14.5 / 5.8 | 157.8 | 0.858 (0.813 / 0.903) |
| 2 | 144.6 | 8.7 / 3.6 | 0.865 (0.833 / 0.896) | 7.3 / 2.9 | 157.0 | 0.945 (0.927 / 0.962) |
| 4 | 289.2 | 4.4 / 1.8 | 0.943 (0.93 / 0.957) | 3.7 / 1.5 | 156.5 | 0.979 (0.969 / 0.989) |
| **8** | **578.4** | 2.2 / 0.9 | **0.974** (0.967 / 0.98) | **1.9** / 0.7 | 156.3 | **1.00** (0.991 / 1.01) |
| twin | VGND = VSS | - | 1 | - | 156.1 | 1 |

One lv slice already holds the bounce (14.5 mV at slow); at every k the ratio
is above 0.67: the expected lv miss (DR7; second review, case 6). The bench
takes k = 8, the hv count, so that both tile footers have equal area.

## Sign-off benches

`benches/foot_hv.sp` and `benches/foot_lv.sp`, one deck per footer, run by
signoff on the extracted netlists (footer, `tesmo_rbuf_4`, and the kit's
`sg13g2_buf_4` that signoff supplies). Each deck instantiates the tile's
footer as 8 slices on one VGND and one SLEEP, in each of its parts. Each
footer's `[[cell]]` names its bench in place of logic and arcs, with the
reason that a footer has no logic output.

- (a) on-drop, active (SLEEP = 0): v(VGND) with the rated current forced into
  the 8 slices. **Rated current 0.97 mA** = the peak footer current of the
  rated tile on 8 `tesmo_foot1_hv` at slow (sizing table); the same current for
  both footers and both corners.
- (b) off current, sleep (SLEEP = VDD): the current into VGND of the 8 slices
  held at VDD. Row on `ioff_share` = that current over the VDD current of the
  rated tile's four twins (four extracted `tesmo_rbuf_4`, VGND on VSS, mean of
  A = 0 and A = 1, simulated in the same deck): the footer's side of the ratio.
- (c) the rated tile's bounce on the 8 slices, the sizing run's event: peak
  v(VGND); row at slow, where the budget is stated.
- (d) the rated tile asleep on the 8 slices, A = 0 and A = 1: the tile's VDD
  current (the four buffers and the 8 drivers on one supply) over the four
  twins' in the same state; `tile_ratio` is the mean, `tile_ratio_worst` the
  higher. Rows `tile_hv_ratio` and `tile_lv_ratio`, at most 0.1, typ and slow.

`signoff sim signoff/tesmo.toml foot_hv --corner typ,slow` (and `foot_lv`),
extracted netlists:

| figure | hv typ | hv slow | lv typ | lv slow | row |
|---|---|---|---|---|---|
| on_drop_mv (0.97 mA) | 24.46 | 53.82 | 1.09 | 1.65 | |
| on_drop_pct | 2.04 | 4.98 | 0.091 | 0.153 | max 5: met |
| ioff_pa (8 slices, VGND = VDD) | 2.35 | 582.2 | 17830 | 137700 | |
| ivdd_pa (8 drivers, sleep) | 0.294 | 64.1 | 0.294 | 64.1 | |
| twin_pa (one tesmo_rbuf_4) | 231.46 | 1402.7 | 231.46 | 1402.7 | |
| ioff_share | 0.0025 | **0.104** | **19.3** | **24.6** | max 0.1: hv misses at slow, lv at both |
| tile0_pa / tile1_pa (asleep, A = 0 / 1) | 67.7 / 2.64 | 664.5 / 643.9 | 1134 / 667 | 7461 / 3725 | |
| tile_ratio0 / tile_ratio1 | 0.0578 / 0.0039 | 0.0883 / 0.174 | 0.967 / 0.981 | 0.991 / 1.008 | |
| tile_ratio | 0.0308 | **0.131** | **0.974** | **1.000** | max 0.1: hv misses at slow, lv at both |
| bounce_mv | 42.53 | 47.88 | 2.14 | 1.80 | |
| bounce_pct | 3.54 | 4.43 | 0.18 | 0.17 | max 5 at slow: met |

At slow the 8 drivers draw 64.1 pA of the sleeping tile's 644 to 665 pA; the
rest leaves through the footers. Without any driver current the ratio would
still be above 0.1 (about 0.12).

### Second look at each figure

Against the Ioff(L) bench at L = 0.60 um (hv) and 0.13 um (lv), W = 1 um (run
beside: Ron 6860 / 14339 ohm*um and Ioff 0.00949 / 2.339 pA/um for hv at typ /
slow; 730.5 / 1137 ohm*um and 23.88 / 176.5 pA/um for lv), and against the
sizing run at k = 8 (schematic, a deck written apart):

| figure | hand or second run | extracted (signoff sim) |
|---|---|---|
| on-drop, hv slow | 0.97 mA x 14339 / 248.4 = 56.0 mV | 53.82 mV (-4%) |
| on-drop, hv typ | 0.97 mA x 6860 / 248.4 = 26.8 mV | 24.46 mV (-9%) |
| on-drop, lv slow / typ | 1.91 / 1.23 mV | 1.65 / 1.09 mV (-14% / -11%) |
| off current, hv slow | 248.4 um x 2.339 pA = 581.0 pA | 582.2 pA (+0.2%) |
| off current, hv typ | 248.4 um x 0.00949 pA = 2.36 pA | 2.35 pA (-0.2%) |
| off current, lv slow / typ | 102.1 / 13.8 nA | 137.7 / 17.8 nA (+35% / +29%) |
| bounce, hv slow / typ | sizing run 48.4 / 43.4 mV; Ipeak x Ron / W 56.0 / 49.4 mV | 47.88 / 42.53 mV |
| tile ratio, hv slow (A = 0 / A = 1) | sizing run 0.0887 / 0.174, mean 0.131 | 0.0883 / 0.174, mean 0.131 |
| tile ratio, hv typ (A = 0 / A = 1) | sizing run 0.0656 / 0.00348, mean 0.0346 | 0.0578 / 0.00388, mean 0.0308 |

The lv off current runs 29 to 35% above W x Ioff; the hv one agrees. Tests:
`tests/test_footer_hand.py` runs `benches/foot_hv.sp` at slow at schematic
level (`tesmo.footsize.run_bench`) beside the Ioff(L) bench and the sizing
bench at k - 1 and k slices, and checks on-drop and off current against the
hand figures (within 0.8 to 1.25), the bounce against the sizing run (within
10%) and against Ipeak x Ron / W (0.75 to 1.33), each state's ratio against
the sizing run (within 10%), the rated current against the sizing run's peak,
and that k - 1 slices miss the bounce and k hold it.

## Verilog model

`VGND = 0` when SLEEP = 0, `x` otherwise. In sleep the footer is off and
VGND rises through the gated slices' leakage until they hold nothing (second
review, case 3): the model says so with `x`, and every gated model reads a
VGND that is not 0 as not active (`tesmo_rbuf_4`: X is x unless VGND === 0).
A drowsy footer (`tesmo_footmm_*`) will drive `z` in drowsy, where the
latches keep their bits. k slices on one VGND drive the same value.

## Misses (on the pending list; no budget was eased)

| key | figure | reason |
|---|---|---|
| `tesmo:spec:tile_hv_ratio` | 0.131 at slow (worst state 0.174); typ 0.0308 met | the bounce needs 8 slices (220 um at least), the ratio at most about 6 (186 um): at slow the rated tile cannot hold both on these footers |
| `tesmo:spec:foot1_hv_ioff` | 0.104 at slow; typ 0.0025 met | the 8 slices' off current alone, at VGND = VDD: the same cause |
| `tesmo:spec:foot1_lv_ioff` | 19.3 typ, 24.6 slow | the kit's lv NMOS leaks at any L (the Ioff(L) table): expected miss, DR7 |
| `tesmo:spec:tile_lv_ratio` | 0.974 typ, 1.000 slow | the same: expected miss, DR7 and second review case 6 |

Met now, and off the pending list: `foot1_hv_on_drop` (2.04% typ, 4.98% slow)
and `foot1_hv_bounce` (4.43% at slow).
