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

## Sleep ratio of the tile

The bench `tile_ratio` (`benches/tile_ratio.sp`) holds the tile asleep, every
SLEEP at VDD, on the netlist that signoff extracts with wire resistance. Beside
each sleeping tile it places the tile's twins: the four `tesmo_rbuf_4` and the
`tesmo_cfglat_1`, each as extracted alone, with VGND on VSS and no footer. The
ratio of a state is the power delivered by the tile's VDD, SLEEP and input
sources over the power delivered by the twins' VDD and input sources in the
same state, so that current which enters a sleeping slice through a signal
pin counts as the slice's own. The row `fabric_tile_ratio` takes the mean of
the states, at most 0.1 at typ and at slow; `fabric_tile_ratio_worst` reports
the highest state beside it with no bound.

A state is the inputs and the latch's stored bit. The data on the pins are
unequal: a closed latch's D is the opposite of its bit.

| state | A0 A1 A2 A3 | D | G | bit |
|---|---|---|---|---|
| 1 | 0 0 0 0 | 1 | 0 | 0 |
| 2 | 0 0 0 0 | 0 | 0 | 1 |
| 3 | 1 1 1 1 | 1 | 0 | 0 |
| 4 | 1 1 1 1 | 0 | 0 | 1 |
| 5 | 1 0 1 0 | 1 | 0 | 0 |
| 6 | 0 1 0 1 | 0 | 0 | 1 |
| 7 | 1 0 1 0 | 1 | 1 | 1 |
| 8 | 0 1 0 1 | 0 | 1 | 0 |

The twin's S and SN are set to the bit with `.ic` at the operating point of a
1 ns transient, and every figure is read at the end of the transient, where
the nets are free. A `.nodeset` is not enough: ngspice falls back to gmin
stepping on this circuit of eight tiles and drops every `.nodeset`, after
which the twins hold bits of their own choosing. The sleeping tile loses its
bit by design. Its VGND floats to 1.14 to 1.16 V at typ and 0.95 V at slow,
and both of its storage nodes sit above 98% of VDD. A state is rejected, and
the bench prints no ratio, when a storage node of the tile or of the twin
lies between 10% and 90% of VDD, when the twin holds the other bit, or when
either side's power is not positive. The row `fabric_tile_ratio_states`
holds the count of rejected states at 0.

| state | typ tile pA | typ twins pA | typ ratio | slow tile pA | slow twins pA | slow ratio |
|---|---|---|---|---|---|---|
| 1 | 84.4 | 1362 | 0.0620 | 674.8 | 8503 | 0.0794 |
| 2 | 92.6 | 1379 | 0.0671 | 677.2 | 8780 | 0.0771 |
| 3 | 19.4 | 951 | 0.0203 | 654.3 | 4689 | **0.1395** |
| 4 | 27.6 | 969 | 0.0285 | 656.6 | 4966 | 0.1322 |
| 5 | 51.8 | 1157 | 0.0448 | 664.5 | 6596 | 0.1008 |
| 6 | 60.1 | 1174 | 0.0512 | 666.9 | 6873 | 0.0970 |
| 7 | 35.3 | 1176 | 0.0300 | 659.1 | 6944 | 0.0949 |
| 8 | 43.8 | 1172 | 0.0374 | 661.9 | 6750 | 0.0981 |
| mean | | | **0.0427** | | | **0.1024** |
| worst | | | 0.0671 (state 2) | | | 0.1395 (state 3) |

Currents are power over VDD. Figures from `signoff run signoff/tesmo.toml
--only spec -j 2` at commit 919ea66, no state rejected at either corner. The
row is met at typ and missed at slow, where it stays on the pending list
(`tesmo:spec:fabric_tile_ratio`).

At slow the footer carries the tile's sleep current. With VGND held at VDD
the 8 `tesmo_foot1_hv` slices draw 646 pA (bench `foot_hv`: 582 pA off
current, 64 pA in their drivers), so the tile's current barely moves with the
state while the twins' current falls to about 55% of its A = 0 value when the
buffers' inputs are at 1. The bounce keeps the 8 slices (row `tile_bounce`
above). The latch's twin adds to the sum, so the ratio is below the rated
tile's 0.131 (Plain footers, Sign-off benches), but not under 0.1. Worked on
the table's figures, not run: without the drivers' 64 pA the mean at slow
would be 0.092. At typ the footer's share is 2.6 pA, and the tile's current
is the gated slices' bypass, highest with the A inputs at 0 (states 1 and 2).

`tests/test_tile_ratio.py` checks the deck's states against their comments and
the state set, runs the deck's control part on stand-in cells (mean and worst
in both orders, the 10% and 90% limits of each storage node, a flipped twin, a
power that is not positive), and runs the bench on `build/extracted` beside a
deck written apart. That deck holds VGND at VDD and sums the 8 footer slices'
power and each gated slice's bypass, the current that leaves it by VSS or by
an input at 0. The test holds each state's tile current within 15% of that sum
and each twin current within 1%. The bench's tile current lies under that sum,
because the tile's VGND settles under VDD: by 0.4 to 0.7% at typ and 2.6 to
2.7% at slow in every state (that deck run once at 919ea66, against the
table). With the sums the mean ratio is 0.0429 at typ and 0.1052 at slow.

## Power-gating specification

The tiler also writes the fabric's specification for `tesmo pg`
(`python3 -m tesmo.layout.fabric --pg-spec tests/cases/pg_spec.yaml`,
with `--rows` and `--tiles` for another size): one island `r<row>t<tile>`
per tile, holding the tile's footer and gated slices as counted from its
slots, and the tile cell named as the stitch cell. A test holds the
committed file equal to the generator's output. `python3 -m
tesmo.qa.pg.scale` tiles an 8 x 8 fabric with its specification into
`build/qa/scale/` and prints `tesmo pg`'s time and peak memory on one core
for both sizes (QA commands, `tesmo pg`).
