# Row template

`template/sg13g2.yaml` holds every number a slice is drawn from. Each value
below names where it comes from: the kit cells it was measured on, a rule of
the kit's DRC deck, or a design choice, named as such.

Measured values come from `template/kit_measured.yaml`, which
`template/measure_kit.py` (KLayout Python, `klayout.db`) writes from the
kit's files: `sg13g2_stdcell.gds`, `sg13g2_tech.lef`, `sg13g2_stdcell.lef`,
the ORFS platform's `make_tracks.tcl` and the deck's value table
`sg13g2_tech_default.json`. It measures every core row cell (LEF `CLASS
CORE`, any subclass, on `SITE CoreSite`): 84 cells of sg13g2_stdcell
rev0.1.4 (12 Jan 2026), none skipped. "all 84" below means every one of them.

```
python3 template/measure_kit.py                  # rewrites template/kit_measured.yaml
python3 -m pytest tests/test_template_kit.py -q  # file == fresh run; sg13g2.yaml == kit; load() limits
```

The test fails (it does not skip) when the kit is missing.

## Row

| key | value | source |
|---|---|---|
| `row.height` | 3.78 | `SITE CoreSite` `SIZE 0.48 BY 3.78` (defined in `sg13g2_stdcell.lef`; `sg13g2_tech.lef` has no SITE); LEF SIZE height of all 84 |
| `row.site` | 0.48 | CoreSite width; every kit cell's width is a whole number of sites (all 84) |
| `row.bit_pitch_sites` | 10 (4.80 um) | the drawn width of the latch, `tesmo_cfglat_1` |
| boundary | 189/4 box = LEF SIZE | measured: one 189/4 box from (0, 0) to the LEF SIZE in all 84; tesmo writes `FIXED_BBOX` the same way |

## Rails

| key | value | source |
|---|---|---|
| `rails.layer` | Metal1 | all 84: full-width Metal1, also drawn as pin 8/2 over the same band |
| `rails.width` | 0.44 | all 84: VSS y -0.22..0.22, VDD y 3.56..4.00 |
| `rails.vss_y` / `rails.vdd_y` | 0.0 / 3.78 | centres, all 84 |

The VSS rail of `sg13g2_nor3_2` reaches 0.005 um past its right side (GDS
and LEF); same net as any neighbour's rail, so it only merges.

## Rail taps

| key | value | source |
|---|---|---|
| `taps.ptap.activ` | [-0.15, 0.15] | full-width Activ under VSS, all 84 |
| `taps.ptap.psd` | [-0.18, 0.18] | full-width pSD over it, all 84 |
| `taps.ntap.activ` | [3.63, 3.93] | full-width Activ under VDD, all 84; NWell top 4.17 keeps NW.e (0.24) above it |
| `taps.cont_y` | [-0.08, 0.08] | Cont row in the ptap strip, all 84; the ntap row is y 3.70..3.86 (3.78 -/+ 0.08), all 84 |
| `taps.cont_size` | 0.16 | all 84 (Cnt.a) |
| `taps.cont_first_x` | 0.16, one per site | first cut at x 0.16 in all 84 (VSS); pitch 0.48 (fill_1 has one cut). Exceptions: `sg13g2_einvn_8` has 21 cuts for 22 sites in each row, `sg13g2_a21oi_1` one VDD cut (x 2.08) for 5 sites |

Painted in Magic as `psd`/`psc` and `nsd`/`nsc`, never as `ptap`/`ntap`
(those grow nBuLay 32/0; Design reviews, DR6). The kit's cells hold no 32/0
and no ThickGateOx 44/0 (all 84).

## NWell

| key | value | source |
|---|---|---|
| `nwell.y0` | 1.75 | lower edge at both sides of all 84; highest of the cells' lowest NWell (72 cells at 1.75). Design choice: 1.75 or higher, which leaves the footers room |
| `nwell.y1` | 4.17 | top, all 84 |
| `nwell.overhang` | 0.24 | past each side in 79 cells, over y 1.75..4.17; never less in any cell |

Measured range of the lowest NWell in a cell: 1.595 (`sg13g2_dlhq_1`) to
1.75; also 1.615 (`mux4_1`), 1.62 (`dllr_1`), 1.65 (`dfrbp_2`, `dfrbpq_2`,
`sdfrbp_1`, `sdfrbp_2`), 1.67 (`slgcp_1`), 1.74 (`dfrbp_1`, `dfrbpq_1`,
`sdfrbpq_1`, `sdfrbpq_2`). These dips are inside the cells; at the sides
every cell is at 1.75. Inside, the flip-flops (`dfrbp*`, `sdfrbp*`) raise
the full-width edge to 2.215, `dlhrq_1` to 1.87, `lgcp_1` to 1.89.

Wider overhangs: `sg13g2_slgcp_1` 0.30 both sides, `sg13g2_dlhq_1` 0.25 /
0.30, `sg13g2_o21ai_1` 0.29 right, `sg13g2_nor2b_1` and `sg13g2_nor2b_2`
0.27 left, each over y 1.75..4.17 (see Footer profile).

## pSD

| key | value | source |
|---|---|---|
| `psd.pmos_band` | [1.76, 3.60] | band at both sides of all 84; full width in 73 (the flip-flops, `dlhrq_1`, `lgcp_1`, `dllr_1` notch it up inside) |
| `psd.overhang` | 0.07 | past each side in 71 cells; least 0.065 (`buf_1`, `inv_16` left), most 0.16 (`buf_8`, `slgcp_1`, `buf_2` right, `decap_4` left) |
| ptap band | `taps.ptap.psd`, same overhang | as above |

Magic grows pSD only around each diffusion. `tesmo build` therefore adds
both bands after Magic, full width and `psd.overhang` past each side, as
the kit draws them; a slice with its own profile lists `psd_bands` in its
`cells` entry. With the band at every side, two abutted slices' pSD
overlaps instead of leaving a gap under pSD.b (0.31).

## What may lie near a side

Least distance from either side of a kit cell (Activ outside the two tap
strips, GatPoly, Metal1 outside the rails). A slice keeps each layer at
least max(rule - kit least, rule / 2) from its sides: then it abuts every
kit cell and a mirrored copy of itself.

| layer | kit least | cells | rule | slice keeps at least |
|---|---|---|---|---|
| Activ | 0.11 | `nand2b_2`, `o21ai_1`, `xor2_1` | Act.b 0.21 | 0.105 |
| GatPoly | 0.105 | `and2_1`, `and2_2` | Gat.b 0.18 | 0.09 |
| Metal1 | 0.105 | `and2_1`, `and2_2` | M1.b 0.18 | 0.09 |
| Metal2 | 1.645 | `sdfbbp_1` (the only kit cell with Metal2) | M2.b 0.21 | 0.105 |

`activ_margin` 0.215 is the device Activ distance of `sg13g2_buf_4`
(measured 0.215), above the 0.105 bound.

## VGND track

| key | value | source |
|---|---|---|
| `vgnd.layer` | Metal2 | design choice: its own track, never on the shared rails |
| `vgnd.y` | [0.64, 1.04] | 0.40 wide, centred on the Metal2 routing track y = 0.84 (2 x 0.42) |
| `vgnd.side_gap` | 0.12 | stops 0.12 short of each side, so that abutted slices on different VGND nets never short (Design reviews, DR1); two abutted tracks are 0.24 apart, above M2.b 0.21. `tesmo.template.load` refuses 0 |

## Track grid

| layer | x pitch / offset | y pitch / offset | source |
|---|---|---|---|
| Metal1 | 0.48 / 0.0 | 0.48 / 0.0 | `make_tracks.tcl` |
| Metal2 | 0.42 / 0.0 | 0.42 / 0.0 | `make_tracks.tcl` |

The tech LEF gives other pitches: Metal1 HORIZONTAL 0.42, Metal2 VERTICAL
0.48. The ORFS floorplan step sources the platform's `make_tracks.tcl`
(when `MAKE_TRACKS` is not set), so the template takes those.

## Footer profile

The footers' own profile, proved by DRC and abutment with the plain footers
(Plain footers, Footer profile, as drawn).

| key | value | source |
|---|---|---|
| `footer_profile.tgo_inside` | 0.43 | ThickGateOx at least 0.43 inside both sides: TGO.b (0.27) beside a neighbour's Activ at its edge (the kit's tap strips reach the side), and two footers abutted are 0.86 apart = TGO.e, so ThickGateOx never merges across a cell edge |
| `footer_profile.hv_clear_side` | 0.92 | hv fingers 0.92 from a side where a neighbour's NWell overhang can reach: NW.d1 0.62 + 0.30, the widest overhang of a kit cell (0.62 + 0.24, the overhang of most cells, fails beside the cells below) |
| `footer_profile.nwell_strip_y0` | 3.39 | NWell lowered to a strip over the ntap1 under VDD, as low as NW.e allows (3.63 - 3.39 = 0.24); the kit cells' NWell top (4.17) mirrored about VDD by the row above is at 3.39 too. NW.d1 then lets hv fingers reach 2.77 (Plain footers, Footer profile, as drawn) |
| `footer_profile.driver` | `sg13_hv_pmos` 0.50 / 0.45, `sg13_hv_nmos` 0.43 / 0.45 (W / L) | the always-on driver of every footer slice (G = not SLEEP), hv devices so that the driver leaks little beside the hv footer; one L, because one gate crosses both devices. The CDLs, the sizing bench and the characteriser's test input are held to it by a test |

With the kit's wider overhangs (NWell section), NW.d1 + overhang is 0.92
beside `sg13g2_slgcp_1` (either side) and `sg13g2_dlhq_1` (its right side),
0.91 beside `o21ai_1`, 0.89 beside `nor2b_1`/`nor2b_2`. A footer may meet any
of them in a routed block, so the template takes 0.92.

## Footer slices

A footer slice's `cells` entry holds its footer device MF (VGND to VSS),
which its `layout.py` draws. The schematic (`<cell>.cdl`), the footer sizing
run's flavour table (`tesmo/study/footsize.py`) and the deck that it writes from
`benches/foot_size.sp` do not read the template; `tests/test_footer_device.py`
holds each of them to it, and fails when one differs by a finger.

| key | `tesmo_foot1_hv` | `tesmo_foot1_lv` | source |
|---|---|---|---|
| `width_sites` | 40 (19.20 um) | 40 (19.20 um) | design choice: one slice is a row cell of ordinary width, and a tile's footer is several slices; lv at equal area |
| `footer.device` | `sg13_hv_nmos` | `sg13_lv_nmos` | hv is the fabric's footer kind; lv is the comparison study (Design reviews, DR7 and case 6) |
| `footer.length` | 0.60 | 0.13 | the least Ioff*Ron (Plain footers, The footers' L) |
| `footer.finger_width` | 2.07 | 2.41 | the Activ height the footer profile allows: y 0.70..2.77 (hv), 0.48..2.89 (lv) (Plain footers, Footer profile, as drawn) |
| `footer.fingers` | 15 | 30 | what 40 sites hold at the gate pitch, 0.16 cut + 2 x 0.11 (Cnt.f) + L: 0.98 um (hv), 0.51 um (lv) |
| W, fingers x finger_width | 31.05 um | 72.30 um | derived |
| `tile_footer_slices` | 8 | 8 | hv: the least count that holds the rated tile's bounce (four `sg13g2_buf_4` inputs on each X, no wire) to 5% of VDD at slow, a heavier load bouncing more (Plain footers, The tile's footer); lv: the hv count, so that the two tile footers have equal area |
| `psd_bands` | [[-0.18, 0.18]] | [[-0.18, 0.18]] | the ptap1 strip only: the PMOS band would put the footer under pSD |

## Edge tap

`tesmo_edgetap` ends a tile's row at both sides. A tile is an edge tap,
footer slices, gated slices, footer slices and an edge tap, and two tiles'
edge taps abut. The cell holds the rails, the rail taps and a wide ptap1; it
has no device, no signal pin and no VGND track. Its `cells` entry gives:

| key | value | source |
|---|---|---|
| `width_sites` | 3 (1.44 um) | the fewest sites that hold 0.30 + 0.62 + 0.30 = 1.22 um: a neighbour's NWell reaches up to 0.30 past its side at each side, and the two must keep NW.b (0.62) because this cell's NWell strip joins them above |
| `nwell_y0` | 3.39 | NWell only as the strip that encloses the ntap1 by NW.e, `footer_profile.nwell_strip_y0` |
| `psd_bands` | [[-0.18, 0.18]] | the ptap1 strip only, with no PMOS band |
| `tie_side` | 0.22 | wide ptap1 Activ inside each side. Its pSD is 0.19 from the side, which keeps pSD.j (0.30) from the NFET gate of a neighbour whose Activ is 0.11 from its side |
| `tie_top` | 1.42 | top of the wide ptap1 Activ. Its pSD (1.45) keeps pSD.b under a neighbour's PMOS band (1.76), and the Activ is 0.33 under a neighbour's NWell (1.75), above NW.f |
| `neighbour.nwell_overhang` | 0.30 | widest NWell overhang of a kit cell (NWell section) |
| `neighbour.activ` | 0.11 | least Activ distance from a side of a kit cell (What may lie near a side) |

The NWell is the strip from y 3.39 to 4.17, 0.24 past each side. The only
pSD is the template's ptap1 band and Magic's pSD round the wide ptap1, 0.03
outside its Activ. A neighbour's NWell below the strip and its PMOS pSD band
therefore end inside this cell, within 0.30 and 0.16 of the side. The cell
is the same at both sides, so it can be placed in any flip and beside
another edge tap. The wide ptap1 is Activ from x 0.22 to 1.22 and from the
VSS strip up to y 1.42, with three columns of three contacts (x 0.37, 0.72
and 1.07) under a Metal1 plate on the VSS rail. The well tie is the rail
tap under VDD, because the strip holds no taller ntap1.

At two sites the gap between the neighbours' NWell is 0.48 um; signoff's
drc and abutment report NW.b there. `slices/tesmo_edgetap/layout.py` refuses
an entry past any of these limits, and `tests/test_edgetap.py` holds a case
just past each.

## Rules used

Values from `sg13g2_tech_default.json`; names and sections as the kit's
KLayout deck gives them.

| rule | value | meaning |
|---|---|---|
| grid | 0.005 | manufacturing grid; pins and shapes on it |
| NW.b (5.1) | 0.62 | NWell space or notch, same net |
| NW.c (5.1) | 0.31 | NWell enclosure of P+Activ not inside ThickGateOx |
| NW.c1 (5.1) | 0.62 | NWell enclosure of P+Activ inside ThickGateOx |
| NW.d (5.1) | 0.31 | NWell space to external N+Activ not inside ThickGateOx |
| NW.d1 (5.1) | 0.62 | NWell space to external N+Activ inside ThickGateOx |
| NW.e (5.1) | 0.24 | NWell enclosure of NWell tie in N+Activ |
| NW.f (5.1) | 0.24 | NWell space to a substrate tie in P+Activ |
| TGO.a (5.7) | 0.27 | ThickGateOx extension over Activ |
| TGO.b (5.7) | 0.27 | ThickGateOx space to Activ outside it |
| TGO.e (5.7) | 0.86 | ThickGateOx space (merge if less) |
| pSD.b (5.10) | 0.31 | pSD space or notch |
| pSD.c1 (5.10) | 0.03 | pSD enclosure of P+Activ in PWell; Magic grows pSD this far round `psd` |
| pSD.i / pSD.j (5.10) | 0.30 / 0.30 | pSD enclosure of a PFET gate, pSD space to an NFET gate: with the ptap band to y 0.18 and the PMOS band to y 3.60, NMOS gates start at y 0.48 and PMOS gates end at y 3.30 |
| pSD.i1 (5.10) | 0.40 | pSD enclosure of a PFET gate inside ThickGateOx |
| Act.b (5.5) | 0.21 | Activ space or notch |
| Gat.a3 (5.8) | 0.45 | GatPoly width for the channel length of a 3.3 V NFET |
| Gat.b (5.8) | 0.18 | GatPoly space or notch |
| Gat.c (5.8) | 0.18 | GatPoly extension over Activ (end cap) |
| Cnt.a / Cnt.b / Cnt.c (5.14) | 0.16 / 0.18 / 0.07 | Cont width, space, Activ enclosure (all Cnt.* in the measured file) |
| Cnt.f (5.14) | 0.11 | space of a Cont on Activ to GatPoly |
| M1.b (5.16) | 0.18 | Metal1 space or notch |
| M2.b (5.17, `Mn_b`) | 0.21 | Metal2 space or notch |
| V1.a / V1.b / V1.c (5.19) | 0.19 / 0.22 / 0.01 | Via1 width, space, Metal1 enclosure (all V1.* in the measured file) |
| LU.a | 20 | P+Activ in NWell to an nSD-NWell tie, at most; the continuous ntap1 strip holds it anywhere |

## Pins

From the `cells` section; rectangles in the slice's own coordinates. VDD
and VSS are the rails (Metal1, full width, `rails`). Tracks through each
pin are from the grid above.

| slice | sites (um) | gated | pin | layer | rect [x0, y0, x1, y1] | tracks through it |
|---|---|---|---|---|---|---|
| `tesmo_rbuf_4` | 8 (3.84) | yes | A | Metal1 | [0.20, 1.52, 0.62, 1.84] | Metal1 x 0.48; Metal2 x 0.42, y 1.68 |
| | | | X | Metal1 | [1.84, 1.52, 3.02, 1.84] | Metal1 x 1.92, 2.40, 2.88; Metal2 x 2.10, 2.52, 2.94, y 1.68 |
| | | | VGND | Metal2 | [0.12, 0.64, 3.72, 1.04] | Metal2 y 0.84 |
| | | | VDD | Metal1 | [0, 3.56, 3.84, 4.00] | rail |
| | | | VSS | Metal1 | [0, -0.22, 3.84, 0.22] | rail |
| `tesmo_cfglat_1` | 10 (4.80) | yes | D | Metal1 | [3.675, 1.925, 3.96, 2.245] | Metal1 x 3.84; Metal2 x 3.78, y 2.10 |
| | | | G | Metal1 | [3.255, 1.535, 3.465, 1.825] | Metal1 x 3.36; Metal2 x 3.36, y 1.68 |
| | | | Q | Metal1 | [0.225, 1.52, 0.525, 1.84] | Metal1 x 0.48; Metal2 x 0.42, y 1.68 |
| | | | QN | Metal1 | [1.155, 1.52, 1.405, 1.84] | Metal2 x 1.26, y 1.68 (no Metal1 x track) |
| | | | VGND | Metal2 | [0.12, 0.64, 4.68, 1.04] | Metal2 y 0.84 |
| | | | VDD, VSS | Metal1 | full width | rails |
| `tesmo_foot1_hv`, `tesmo_foot1_lv` | 40 (19.20) | footer | SLEEP | Metal1 | [0.38, 1.70, 1.40, 2.14] | Metal1 x 0.48, 0.96; Metal2 x 0.42, 0.84, 1.26, y 2.10 |
| | | | VGND | Metal2 | [0.12, 0.64, 19.08, 1.04] | Metal2 y 0.84 |
| | | | VDD, VSS | Metal1 | full width | rails |
| `tesmo_edgetap` | 3 (1.44) | no | VDD, VSS | Metal1 | full width | rails |

## Pitch check

`tesmo pitch` compares the built LEF of every slice in `cells`
(`build/lef/<cell>.lef`, or the folder given with `--lef-dir`) with its
entry. Lengths are compared in whole nanometres, so that one grid step
(0.005 um) is a finding.

| check | passes when |
|---|---|
| height | the LEF `SIZE` height equals `row.height` |
| width | the LEF `SIZE` width is a whole number of sites and equals `width_sites` |
| bit pitch | a configuration slice is a whole multiple of `row.bit_pitch_sites` wide |
| layer | the pin has shapes on the template's layer |
| pin | the pin's shapes on the template's layer cover the template's rectangle whole |
| pin list | every template pin is in the LEF, and every LEF pin other than VDD and VSS is in the template |

A configuration slice is one whose entry holds `configuration: true`
(`tesmo_cfglat_1`). A slice without the key is not held to the bit pitch.

A pin is compared by cover, not by equal rectangles, because Magic writes a
LEF pin as all the metal of its net, split into rectangles by its own rule.
The template's rectangle can therefore be part of a wider shape. The G
rectangle of `tesmo_cfglat_1` (y from 1.535 to 1.825) is the upper part of
the G lane, which the LEF gives as one rectangle from y = 1.375 to 1.825.
Shapes on other layers, such as the Metal1 fingers of a VGND pin, are not
compared. A pin's metal may reach past the rectangle, but a pin moved or
shortened by one grid step no longer covers it.

VDD and VSS are the rails and are not compared. The lef check of signoff
judges the rails, the size and the site, each pin on its own net's metal and
all metal under a PIN or OBS, and its abutment check judges the neighbours,
so `tesmo pitch` does not repeat those checks.

The report is one table, with a row for each cell followed by a row for each
of its findings, which gives the pin and the offset in um. The offset of a
pin is taken to its nearest shape on the template's layer, as x and y where
that shape has the template's size, else as the difference of each edge. The
command exits with 0 when nothing is found and 1 on a finding. It exits with
2 when it can't run: a missing LEF, a LEF with a statement it does not read,
a number finer than 1 nm, an `ORIGIN` other than 0 0 or a `MACRO` of another
name, a template that `tesmo.template.load` refuses (another kit, no `cells`
section), a `cells` section with no cell, a `configuration` value other than
true or false, or a cell that the template does not hold (given with
`--cell`, or a LEF in the folder). `make test` runs it on the built library
(`make qa`), and the fault `rbuf_pin_moved` of the sign-off configuration
moves X of `tesmo_rbuf_4` one site in its generator, which it must catch.

## Limits of `tesmo.template.load`

Refused with `TemplateError` (cases in `tests/cases/template/`): a file that
is not YAML, a missing section, a kit other than `ihp-sg13g2`, a cell
`width_sites` that is not a whole number, `vgnd.side_gap` 0, a pin off the
0.005 um grid. `check_width` refuses any width that is not a whole number of
0.48 um sites (3.845, 3.60) and accepts 3.84.
