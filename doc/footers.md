# Plain footers: `tesmo_foot1_hv` and `tesmo_foot1_lv`

The plain single-device footers with their always-on drivers, and the tile
footer built from them. Each figure names the run that made it.

| cell | width | footer device MF, VGND to VSS | driver (G = not SLEEP) |
|---|---|---|---|
| `tesmo_foot1_hv` | 40 sites, 19.20 um | `sg13_hv_nmos` (Row template, Footer slices) | `sg13_hv_pmos` and `sg13_hv_nmos` (Row template, Footer profile) |
| `tesmo_foot1_lv` | 40 sites, 19.20 um (equal area) | `sg13_lv_nmos` (Row template, Footer slices) | the same hv driver, in the same place |

| pin | layer | direction | function |
|---|---|---|---|
| SLEEP | Metal1 pad | input | 0: the footer is on and holds VGND at VSS; 1: the footer is off |
| VGND | Metal2, the template's VGND track | inout | the tile's virtual ground |
| VDD, VSS | Metal1 rails | supply | the driver's supply; VSS is the footer's source and every body tie |

Pin rectangles are in Row template, Pins. Files:
`slices/<cell>/layout.py` (the footer row, drawn by `tesmo/layout/magic/footer.py`,
which both slices share), `<cell>.cdl`, `<cell>.v`.

## The tile's footer

A tile's footer is k footer slices in parallel on the tile's one VGND and
one SLEEP, as a power-gated domain is switched by several switch cells. Each
slice keeps its own driver. k is the least count that holds the bounce to 5%
of VDD at slow for the rated tile's event (Footer size): four `tesmo_rbuf_4`
switching together, each X into four `sg13g2_buf_4` inputs (4 x 3.70 fF in
the kit's typ Liberty) and no wire. For the rated tile k is 8
`tesmo_foot1_hv`. A heavier load on X, within the range of `tesmo_rbuf_4`'s
Liberty (`max_capacitance` 0.72 pF), bounces more than 5% at slow and fails
the budget. The template carries k as
`cells.tesmo_foot1_hv.tile_footer_slices`, which the fabric's tiler places,
four on each side of the gated slices (Fabric, The tile). `tesmo_foot1_lv`
carries the same count, so that the two flavours' tile footers have equal
area.

## The footers' L

The Ioff(L) study (`python3 -m tesmo.study.ioff`, bench `benches/ioff_l.sp`; W =
1 um, Ioff at Vgs = 0 and Vds = VDD, Ron at Vgs = VDD and Vds = 50 mV) chooses
each flavour's L by one rule: the least Ioff*Ron, which is the least off
current at a given on-resistance. Where typ and slow choose different L, slow
decides, because the bounce budget and the worst ratio are at slow. Figures
of the run at 6667078:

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

- **hv: L = 0.60 um.** At the same on-resistance it leaks 26% less than
  L = 0.45 um at slow (33.54 against 45.15 nV) and 65% less at typ. The slow
  curve is flat from 0.55 to 0.65 um (within 3%). hv Ioff per um is least at
  0.65 um (slow) and 0.7 um (typ), but Ron keeps growing with L.
- **lv: L = 0.13 um.** The kit's lv NMOS leaks more at longer L (reverse
  short-channel effect, Design reviews, DR7), so the least Ioff*Ron is at the
  shortest L at both corners.

## Footer profile, as drawn

The footers use their own profile (Row template, Footer profile). Each
slice's `layout.py` builds its footer row from the template's footer device
and checks the profile's rules on it; a failed check fails `tesmo build`.
Figures of the built GDS are from `make build` at 6667078, read with
KLayout.

- **ThickGateOx.** It is not drawn: Magic grows it 0.27 um round hv
  diffusion (TGO.a). hv Activ is therefore kept 0.70 um from each side and
  within y 0.70..3.08, so that ThickGateOx stays 0.43 um inside all four
  edges. Rows flip and share rails, so the row below mirrors the footer's
  ThickGateOx about y = 0; 0.43 um inside keeps the two 0.86 um apart
  (TGO.e). Built: ThickGateOx (0.43, 0.43; 18.34, 3.35) in `tesmo_foot1_hv`.
- **NWell.** Only the strip over the `ntap1`, from y = 3.39
  (`footer_profile.nwell_strip_y0`, NW.e 0.24 um under the tap's Activ at
  3.63), widened over the driver's hv PMOS from 0.24 um past the left side
  to x = 2.45 and down to y = 1.96 (NW.c1, 0.62 um round its Activ). The kit
  cells' NWell top (4.17), mirrored about VDD by the row above, also reaches
  down to 3.39.
- **hv fingers.** Activ y 0.70..2.77, which is NW.d1 (0.62 um) under the
  NWell strip, and x from 3.07, NW.d1 from the driver's NWell. The last
  finger must stay 0.92 um from the right side (`hv_clear_side`: NW.d1 and
  the widest NWell overhang of a kit cell, 0.30). The gate pitch of L =
  0.60 um is 0.98 um (0.16 cut + 2 x 0.11 Cnt.f + L), so 40 sites hold 15
  fingers, Activ x 3.07..18.07, 1.13 um from the right side; a 16th would
  need 0.77 um more. Over the fingers the built ThickGateOx ends at y = 3.04.
  The gate strap is y 2.95..3.25 (Gat.c 0.18 over the Activ, 0.30 tall for
  its contact).
- **lv fingers.** Activ y 0.48..2.89 and x 2.76..18.36. The bottom is pSD.j
  (0.30 um) above the `ptap1` strip's pSD. NW.d (0.31 um under the strip)
  alone would allow a top at 3.08, but above the Activ sit the gate strap
  (0.18 up, 0.30 tall) and the Metal1 from the driver to the strap contact,
  whose top (3.38) must stay M1.b (0.18 um) under the VDD rail. The left edge
  is NW.d from the driver's NWell, which also keeps TGO.b from the driver's
  ThickGateOx; the right edge is 0.84 um from the side, at least NW.d and a
  0.30 um overhang. The lv gate pitch is 0.51 um, so 40 sites hold 30
  fingers. The lv fingers need no ThickGateOx.
- **Driver.** At the left side, its Activ from x = 0.70 (ThickGateOx 0.43
  inside). Its NMOS (y 0.70..1.13) lies 0.62 um under the y = 1.75 edge of
  a neighbour's NWell and 0.74 um from the corner of a 0.30 um overhang, so
  the 0.92 um clearance is not needed there.
- **pSD.** The template entry gives `psd_bands: [[-0.18, 0.18]]` (the
  `ptap1` strip only), because the default PMOS band [1.76, 3.60] would put
  the footer under pSD. The hv PMOS gets Magic's own pSD (0.40 um round its
  gate, pSD.i1): (0.52, 2.18; 2.01, 3.48) in the built GDS.
- Neither built GDS holds DigiBnd (16/0), nBuLay (32/0) or nSD (7/0).

## Drawn checks

Both footers pass the kit's DRC, abutment with every row cell and the kit
cells that a routed block puts beside them, LVS, extraction, the LEF check
and originality (Slices, Built, with the run and its figures). In place of
logic and arcs each footer has its bench (Sign-off benches).

## Footer size

Budget: the VGND bounce during the rated tile's switching event (below) is
at most 5% of VDD at the slow corner (ss, 1.08 V, 125 C), 54.0 mV. The
footer is sized to that load only (The tile's footer). Ratio: the tile's
sleep ratio (its VDD current asleep over that of its twins) is at most 0.1 at
every corner.

The rated tile is four `tesmo_rbuf_4` on one VGND island, each driving the A
inputs of four `sg13g2_buf_4` (the kit's spice), with all four A inputs
switching at once from one ramp of 96.6 ps 20-80% (the kit Liberty's second
slew index, 0.0966 ns). Its footer is k slices, each with its hv driver and
SLEEP = 0, and the sizing sweeps k. The worst event is A falling: X falls and
the four stage-2 pull-downs (4 x 0.74/0.13 each) discharge into VGND. The
sweep also records A rising, and the bounce is the peak v(VGND) over both
events. The sleep ratio is given beside it: the VDD current of the same tile
asleep (SLEEP = VDD, no loads, the k drivers included) over that of its four
twins (VGND tied to VSS), per input state, and their mean over A = 0 and
A = 1.

Bench `benches/foot_size.sp`, runner `tesmo/study/footsize.py`, at schematic level:
`slices/tesmo_rbuf_4/tesmo_rbuf_4.cdl` is rewritten with X device lines for
ngspice, with the kit's model defaults for as/ad/ps/pd, and the k slices are
one footer device and one driver with m = k. Run: `python3 -m tesmo.study.footsize
--flavour hv` (and `--flavour lv`) at 6667078; output in
`build/footsize/`.

### hv

| slices k | W um | typ VGND peak mV (X fall / X rise) | typ Ipeak mA | typ tpd A-X fall ps | typ sleep ratio (A = 0 / A = 1) | slow VGND peak mV (X fall / X rise) | slow Ipeak mA | slow tpd A-X fall ps | slow sleep ratio (A = 0 / A = 1) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 31.05 | 235.4 / 110.6 | 1.03 | 138.7 | 0.0322 (0.0639 / 0.000477) | 241.0 / 115.2 | 0.492 | 204.4 | 0.0208 (0.0159 / 0.0256) |
| 2 | 62.1 | 143.8 / 63.2 | 1.38 | 126.6 | 0.0325 (0.0642 / 0.00091) | 153.8 / 67.4 | 0.697 | 179.0 | 0.0367 (0.0264 / 0.0469) |
| 3 | 93.15 | 103.5 / 44.3 | 1.54 | 122.8 | 0.0329 (0.0644 / 0.00134) | 112.7 / 47.8 | 0.801 | 171.2 | 0.0525 (0.0368 / 0.0681) |
| 4 | 124.2 | 81.0 / 34.2 | 1.64 | 120.9 | 0.0332 (0.0647 / 0.00177) | 88.9 / 37.1 | 0.863 | 167.4 | 0.0683 (0.0472 / 0.0893) |
| 5 | 155.25 | 66.5 / 27.8 | 1.7 | 119.8 | 0.0335 (0.0649 / 0.0022) | 73.5 / 30.3 | 0.903 | 165.1 | 0.084 (0.0576 / 0.11) |
| 6 | 186.3 | 56.4 / 23.5 | 1.74 | 119.0 | 0.0339 (0.0651 / 0.00263) | 62.6 / 25.6 | 0.932 | 163.6 | 0.0997 (0.068 / 0.131) |
| 7 | 217.35 | 49.0 / 20.3 | 1.77 | 118.5 | 0.0342 (0.0654 / 0.00305) | 54.6 / 22.2 | 0.953 | 162.5 | 0.115 (0.0784 / 0.153) |
| 8 | 248.4 | 43.4 / 17.9 | 1.79 | 118.1 | 0.0346 (0.0656 / 0.00348) | 48.4 / 19.6 | 0.97 | 161.7 | 0.131 (0.0887 / 0.174) |
| 9 | 279.45 | 38.9 / 16.0 | 1.81 | 117.8 | 0.0349 (0.0659 / 0.00391) | 43.4 / 17.5 | 0.983 | 161.1 | 0.147 (0.099 / 0.195) |
| 10 | 310.5 | 35.2 / 14.4 | 1.82 | 117.5 | 0.0352 (0.0661 / 0.00433) | 39.4 / 15.9 | 0.994 | 160.6 | 0.162 (0.109 / 0.215) |
| 12 | 372.6 | 29.7 / 12.1 | 1.85 | 117.1 | 0.0359 (0.0666 / 0.00519) | 33.3 / 13.3 | 1.01 | 159.9 | 0.191 (0.13 / 0.252) |
| 16 | 496.8 | 22.5 / 9.1 | 1.88 | 116.7 | 0.0372 (0.0676 / 0.00689) | 25.4 / 10.1 | 1.03 | 158.9 | 0.247 (0.171 / 0.323) |
| twin | VGND = VSS | - | 1.97 | 115.2 | 1 | - | 1.1 | 156.1 | 1 |

- W needed at slow: 219.8 um, 7.08 slices (bounce against 1/W, interpolated
  between 7 and 8 slices). **k = 8, W = 248.4 um: the bounce at slow is
  48.4 mV against the budget of 54.0 mV.** Seven slices bounce 54.6 mV.
- Delay paid at k = 8, A to X falling, slow: 161.7 ps against the twin's
  156.1 ps (+4%).
- The sizing bench and the sign-off bench `foot_hv` join the k slices at one
  node. On the extracted netlists `foot_hv` gives 4.43% of VDD at slow
  (Sign-off benches). The fabric's tile, with 4 slices on each side of its
  gated slices and the Metal2 track between them, extracted with wire
  resistance, gives 4.70% for the same event (Fabric, Bounce of the tile as
  tiled).
- **The bounce and the ratio cannot both be met at slow.** The tile's sleep
  ratio at slow grows with the footer, because every slice adds its off
  current and its driver's. Six slices hold 0.1 but bounce over the budget;
  the eight that hold the bounce give 0.131. No count meets both, and no
  width between: the ratio needs at most about 187 um, the bounce at least
  220 um (both interpolated in the table). At typ the ratio is 0.032 to 0.037
  at every k; that floor is the current that leaves a sleeping buffer by its
  A pin (Design reviews, case 6). The footer is sized to the bounce, and the
  ratio miss stays on `signoff/pending` with its figure.
- Splitting the tile does not clear the ratio: the W that the bounce needs and
  the twins' current both grow with the buffers that switch at once, so at
  the bounce's W the ratio is the same for any split (each slice's driver
  adds a little). A stacked footer does not clear it either: two hv devices
  stacked at equal on-resistance leak 0.92 of one at slow (one op run of
  `stack_boost_slow.sp` in `sh benches/review/run.sh` at 212ebaa, W 2 um
  each against 1 um), because hv DIBL is small. The multimodal footer as the
  lead paper wires it keeps MS on in sleep and leaks 1.95 times the plain
  footer's at equal bounce (ratio 0.221 at slow; Design reviews, R2.1). A
  tile load that leaks but does not switch, such as configuration latches
  and muxes, lowers the ratio. As a study variant, a boosted footer gate
  lowers the hv Ron 3.8 times at slow with 2.5 V of gate drive (the same
  run, Vds = 50 mV); it needs a second supply and a level shifter.
- Slice width, by arithmetic only (not drawn, not run): 40 sites leave
  0.21 um beside the 15 fingers, and 7.08 slices round up to 8 (13% more W
  than needed). A 42-site slice holds 16 fingers (33.12 um); 7 of them give
  231.8 um in 141.1 um of row against 153.6 um for 8 x 40 sites, with 7
  drivers instead of 8. A 46-site slice (18 fingers, 37.26 um) needs 6
  (223.6 um in 132.5 um of row), 1.7% above the interpolated need. Either
  lowers the slow ratio only to about 0.12 (the table's ratio against W).

### lv

| slices k | W um | typ VGND peak mV (X fall / X rise) | typ Ipeak mA | typ tpd A-X fall ps | typ sleep ratio (A = 0 / A = 1) | slow VGND peak mV (X fall / X rise) | slow Ipeak mA | slow tpd A-X fall ps | slow sleep ratio (A = 0 / A = 1) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 72.3 | 17.1 / 7.2 | 1.9 | 116.4 | 0.679 (0.643 / 0.715) | 14.5 / 5.8 | 1.06 | 157.8 | 0.858 (0.813 / 0.903) |
| 2 | 144.6 | 8.7 / 3.6 | 1.94 | 115.8 | 0.865 (0.833 / 0.896) | 7.3 / 2.9 | 1.08 | 157.0 | 0.945 (0.927 / 0.962) |
| 4 | 289.2 | 4.4 / 1.8 | 1.95 | 115.5 | 0.943 (0.93 / 0.957) | 3.7 / 1.5 | 1.09 | 156.5 | 0.979 (0.969 / 0.989) |
| 8 | 578.4 | 2.2 / 0.9 | 1.96 | 115.4 | 0.974 (0.967 / 0.98) | 1.9 / 0.7 | 1.1 | 156.3 | 1 (0.991 / 1.01) |
| twin | VGND = VSS | - | 1.97 | 115.2 | 1 | - | 1.1 | 156.1 | 1 |

One lv slice already holds the bounce, and at every k the ratio is above
0.67: the expected lv miss (Design reviews, DR7 and case 6). The bench takes
k = 8, the hv count, so that both tile footers have equal area.

## Sign-off benches

`benches/foot_hv.sp` and `benches/foot_lv.sp`, one deck per footer, are run
by signoff on the extracted netlists (the footer, `tesmo_rbuf_4`, and the
kit's `sg13g2_buf_4`, which signoff supplies). Each deck places the tile's
footer in each of its parts as one instance of `tile_foot1_hv` or
`tile_foot1_lv`: the template's `tile_footer_slices` slices in parallel on one
VGND and one SLEEP. Both subcircuits and the rated current (`.param irated`)
are in `benches/rated_tile.inc`, which `python3 -m tesmo.template` writes
from the template; `tests/test_facts.py` fails when the committed file is not
that output. The decks include it by its path from the project's root, which
signoff and tesmo's ngspice runner put on ngspice's `sourcepath`. Each
footer's `[[cell]]` names its bench in place of logic and arcs, because a
footer has no logic output.

| part | mode | what is measured | figures |
|---|---|---|---|
| (a) | active, SLEEP = 0 | v(VGND) with the rated current forced into the 8 slices | `on_drop_mv`, `on_drop_pct` |
| (b) | sleep, SLEEP = VDD | the current into VGND of the 8 slices held at VDD, over the VDD current of the rated tile's four twins (VGND on VSS, mean of A = 0 and A = 1): the footer's side of the ratio | `ioff_pa`, `ivdd_pa`, `twin_pa`, `ioff_share` |
| (c) | active | the rated tile's bounce on the 8 slices, the sizing run's event | `bounce_mv`, `bounce_pct` |
| (d) | sleep | the rated tile asleep on the 8 slices, A = 0 and A = 1: the tile's VDD current (the four buffers and the 8 drivers on one supply) over the four twins' in the same state | `tile_ratio0`, `tile_ratio1`, `tile_ratio` (mean), `tile_ratio_worst` |
| (c), (e) | active | A to X of a buffer in (c) over its twin's in a twin tile (e) | `penalty_pct` |

The rated current is 0.97 mA, the peak footer current of the rated tile on 8
`tesmo_foot1_hv` at slow in the sizing run; both footers and both corners
take the same current. The template holds it as
`footer_profile.rated_current_ma`.

`signoff sim signoff/tesmo.toml foot_hv --corner typ,slow` (and `foot_lv`) at
6667078, extracted netlists:

| figure | hv typ | hv slow | lv typ | lv slow | row |
|---|---|---|---|---|---|
| on_drop_mv (rated current) | 24.46 | 53.82 | 1.09 | 1.65 | |
| on_drop_pct | 2.04 | 4.98 | 0.091 | 0.153 | `foot1_hv_on_drop`, `foot1_lv_on_drop`: at most 5 |
| ioff_pa (8 slices, VGND = VDD) | 2.35 | 582.2 | 17830 | 137700 | |
| ivdd_pa (8 drivers, sleep) | 0.294 | 64.1 | 0.294 | 64.1 | |
| twin_pa (one `tesmo_rbuf_4`) | 231.46 | 1402.7 | 231.46 | 1402.7 | |
| ioff_share | 0.0025 | **0.104** | **19.3** | **24.6** | `foot1_hv_ioff`, `foot1_lv_ioff`: at most 0.1 |
| tile0_pa / tile1_pa (asleep, A = 0 / 1) | 67.7 / 2.64 | 664.5 / 643.9 | 1134 / 667 | 7461 / 3725 | |
| tile_ratio0 / tile_ratio1 | 0.0578 / 0.0039 | 0.0883 / 0.174 | 0.967 / 0.981 | 0.991 / 1.008 | |
| tile_ratio | 0.0308 | **0.131** | **0.974** | **1.000** | `tile_hv_ratio`, `tile_lv_ratio`: at most 0.1 |
| bounce_mv | 42.45 | 47.88 | 2.14 | 1.80 | |
| bounce_pct | 3.54 | 4.43 | 0.18 | 0.17 | `foot1_hv_bounce`, `foot1_lv_bounce`: at most 5 at slow |
| penalty_pct | 2.05 | 3.08 | | | `rbuf_4_gated_penalty`: reported |

Bold figures miss their row. At slow the 8 drivers draw 64.1 pA of the
sleeping tile's 644 to 665 pA, and the rest leaves through the footers.
Without any driver current the ratio would still be above 0.1 (about 0.12).
The same figures were printed again at fea40ed.

### Per-slice ratio of `tesmo_rbuf_4`

The specification holds every gated slice to a tenth of its twin: the
slice's own VDD current in the sleeping tile over its twin's (Design
reviews, DR14). Each buffer of the sleeping rated tile carries a quarter of
the footer's off current, which the bounce sets. The figures below are
worked from the table above and not run per slice: a buffer's current is
the tile's (`tile0_pa`, `tile1_pa`) less the 8 drivers' (`ivdd_pa`), over
four, and its twin's in the same state is the tile's current over four
times that state's tile ratio.

| figure | typ A = 0 | typ A = 1 | slow A = 0 | slow A = 1 |
|---|---|---|---|---|
| one buffer in the sleeping tile (pA) | 16.85 | 0.586 | 150.1 | 145.0 |
| its twin (pA) | 293.0 | 170.0 | 1881 | 924 |
| per-slice ratio | 0.0575 | 0.0035 | 0.0798 | **0.157** |
| mean of A = 0 and A = 1 | 0.0305 | | **0.118** | |

`tesmo_rbuf_4` as built meets the tenth at typ and misses it at slow, with
A = 1 and on the mean of the two states.

### Second look at each figure

Against the Ioff(L) study at L = 0.60 um (hv) and 0.13 um (lv), W = 1 um,
and against the sizing run at k = 8 (schematic, a deck written apart):

| figure | hand or second run | extracted (`signoff sim`) |
|---|---|---|
| on-drop, hv slow | rated current x 14339 / 248.4 = 56.0 mV | 53.82 mV (-4%) |
| on-drop, hv typ | rated current x 6860 / 248.4 = 26.8 mV | 24.46 mV (-9%) |
| on-drop, lv slow / typ | 1.91 / 1.23 mV | 1.65 / 1.09 mV (-14% / -11%) |
| off current, hv slow | 248.4 um x 2.339 pA = 581.0 pA | 582.2 pA (+0.2%) |
| off current, hv typ | 248.4 um x 0.00949 pA = 2.36 pA | 2.35 pA (-0.2%) |
| off current, lv slow / typ | 102.1 / 13.8 nA | 137.7 / 17.8 nA (+35% / +29%) |
| bounce, hv slow / typ | sizing run 48.4 / 43.4 mV; Ipeak x Ron / W 56.0 / 49.4 mV | 47.88 / 42.45 mV |
| tile ratio, hv slow (A = 0 / A = 1) | sizing run 0.0887 / 0.174, mean 0.131 | 0.0883 / 0.174, mean 0.131 |
| tile ratio, hv typ (A = 0 / A = 1) | sizing run 0.0656 / 0.00348, mean 0.0346 | 0.0578 / 0.00388, mean 0.0308 |

The lv off current runs 29 to 35% above W x Ioff; the hv one agrees.
`tests/test_footer_hand.py` runs `benches/foot_hv.sp` at slow at schematic
level (`tesmo.study.footsize.run_bench`) beside the Ioff(L) bench and the sizing
bench at k - 1 and k slices. It checks the on-drop and the off current
against the hand figures (within 0.8 to 1.25), the bounce against the sizing
run (within 10%) and against Ipeak x Ron / W (0.75 to 1.33), each state's
ratio against the sizing run (within 10%), the rated current against the
sizing run's peak, and that k - 1 slices miss the bounce and k slices hold
it.

## Verilog model

VGND is 0 when SLEEP = 0 and x otherwise. In sleep the footer is off and
VGND rises through the gated slices' leakage until they hold nothing, so the
model gives x, and every gated model reads a VGND that is not 0 as not
active (`tesmo_rbuf_4`: X is x unless VGND === 0). k slices on one VGND
drive the same value.

The model drives VGND to 0 as soon as SLEEP falls, and the latch's model
then takes a write at once. In the circuit VGND takes some nanoseconds to
come back under 5% of VDD (Slices, tesmo_cfglat_1 beside sg13g2_dlhq_1,
Sleep and wake), and a write of 1 made before then is lost. A write or read
of the tile after SLEEP falls therefore waits until VGND is back under 5% of
VDD, and the models do not show that wait.

A drowsy footer (`tesmo_footmm_*`, not drawn yet) will drive z in drowsy,
where the latches keep their bits.

## Misses

Each stands on `signoff/pending` with its figure; no budget was eased.

| key | figure (Sign-off benches) | reason |
|---|---|---|
| `tesmo:spec:tile_hv_ratio` | `tile_ratio`, hv slow | the bounce needs 8 slices and the ratio allows about 6 (Footer size): at slow the rated tile cannot hold both on these footers |
| `tesmo:spec:foot1_hv_ioff` | `ioff_share`, hv slow | the 8 slices' off current alone, at VGND = VDD: the same cause |
| `plan:spec:ratio_gated_slices` | per-slice ratio of `tesmo_rbuf_4`, hv slow, worked from the bench's figures and not run per slice (Per-slice ratio of `tesmo_rbuf_4`) | each buffer carries a quarter of the footer's off current, which the bounce sets: the same cause |
| `tesmo:spec:foot1_lv_ioff` | `ioff_share`, lv | the kit's lv NMOS leaks at any L (The footers' L): the expected miss |
| `tesmo:spec:tile_lv_ratio` | `tile_ratio`, lv | the same: the expected miss |
| `tesmo:logic:tesmo_foot1_hv/bench`, `tesmo:logic:tesmo_foot1_lv/bench` | the rows above | the bench that stands in for logic carries the misses above |
