# Fabric

`tesmo build slices/` tiles a 4 x 4 fabric from the drawn slices after it
has built them, and writes `build/fabric.gds` (top cell `tesmo_fabric`) and
`build/tile.gds` (one tile alone, top cell `tesmo_tile`). The tiler is
`tesmo/layout/fabric.py`; it places the slices' GDS as they are and draws only the
VGND stitches and the labels.

## The tile

A tile is, from left to right:

| slices | count | width (um) |
|---|---|---|
| `tesmo_edgetap` | 1 | 1.44 |
| `tesmo_foot1_hv` | 4 | 76.80 |
| `tesmo_rbuf_4`, `tesmo_rbuf_4`, `tesmo_cfglat_1`, `tesmo_rbuf_4`, `tesmo_rbuf_4` | 5 | 20.16 |
| `tesmo_foot1_hv` | 4 | 76.80 |
| `tesmo_edgetap` | 1 | 1.44 |

The tile is 176.64 um wide. Its footer is the 8 slices that the footer
sizing gives (template `cells.tesmo_foot1_hv.tile_footer_slices`; Plain
footers, Footer size), half on each side of the gated slices, so that the
Metal2 VGND track carries each half of the current over half the distance.
Each tile uses one footer kind, and today every tile uses `tesmo_foot1_hv`,
the one hv footer drawn; the lv footers stay out of the fabric (Design
reviews, case 6).

Inside a tile the VGND seams between two slices that both have the track
are stitched with Metal2 on the track, 0.12 um each side of the seam: 12
stitches a tile. The edge taps have no track, so a tile's VGND ends at its
taps and two tiles' VGND islands never touch.

## The rows

Four tiles make a row, 706.56 um long. Rows are flipped in turn and share
their rails: rows 0 and 2 are upright, rows 1 and 3 are mirrored about their
top edge. The fabric is 706.56 x 15.12 um.

The slices' own labels are left out. Every signal pin of every slice gets a
label of its own in the top cell, `r<row>t<tile>_<pin>` (A0 to A3, X0 to
X3, D, G, Q, QN, SLEEP0 to SLEEP7), 320 in all, and each rail piece a VDD
or VSS label. The VGND islands have no label. The tile alone carries its
ports' labels and a VGND label at the latch, in the middle of the tile.

## Checks

- signoff `[[cell]] tesmo_fabric` (row = false): the kit's DRC, and LVS
  against `fabric/tesmo_fabric.cdl`, a hierarchical schematic written apart
  from the tiler in which each of the 16 tiles has its own VGND. LVS
  matches only if no two tiles' islands are joined (Design reviews, DR1).
- signoff `[[cell]] tesmo_tile`: DRC and LVS of one tile, and its extraction
  with wire resistance (`parasitics = "rc"`) for the bench `tile_bounce`.
- The bench `fabric_tiles` (`benches/fabric_tiles.sp`, written by `python3 -m
  tesmo.layout.fabric --bench benches/fabric_tiles.sp`) runs the extracted fabric
  with tile r0t0 awake and every other tile asleep, and pulses A0 of r0t0.
  Rows `fabric_awake_high` (X0 at least 0.9 of VDD with A0 high) and
  `fabric_awake_low` (X0 at most 0.1 of VDD with A0 low again).
- `tesmo pitch` holds every slice's LEF to the template, and the tiler
  places slices by the template's widths.
- `tests/test_fabric.py` builds the fabric from stand-in slices and reads
  back the tile's order, the stitches, the rows' flips and the labels.

## Bounce of the tile as tiled

The bench `tile_bounce` switches the tile's four `tesmo_rbuf_4` together,
each into four `sg13g2_buf_4` inputs, with the footers on and the latch
holding, and reads VGND at the middle of the tile on the netlist that
signoff extracts with wire resistance. Row `tile_bounce`: at most 5% of VDD
at slow.

| corner | peak VGND (mV) | % of VDD |
|---|---|---|
| typ | 48.37 | 4.03 |
| slow | 50.73 | 4.70 |

Figures from `signoff sim signoff/tesmo.toml tile_bounce --corner typ,slow`
at 6667078, after `make build` and `signoff extract`. The bench `foot_hv`
joins the 8 slices at one node and gives 4.43% at slow for the same event on
the extracted slices (`signoff sim` at the same commit; Plain footers,
Sign-off benches), so the track and the tile's wiring add 2.84 mV, 0.26% of
VDD, at slow. With 7 slices the sizing run already bounces over the budget
at one node (Plain footers, Footer size), so 8 stays the least count for
this tile.
