# Routed block

`tesmo_block` proves tesmo's row cells in a real block: OpenROAD places and
routes every row cell of the sign-off configuration with the ORFS flow
(platform ihp-sg13g2), and signoff's routed check runs the kit's DRC and LVS
on the result. `make block` runs it; the README says how.

## What it holds

| tile | gated slices | footer | VGND island | input | output |
|---|---|---|---|---|---|
| 0 | four `tesmo_rbuf_4` in a chain, one `tesmo_cfglat_1` | two `tesmo_foot1_hv` | `vgnd0` | `sg13g2_buf_1` from ports `a0`, `d0` (D) and `g0` (G) | `sg13g2_and2_1` clamps, enable `iso_n0`, to ports `y0` and `q0` (Q; QN is unused) |
| 1 | two `tesmo_rbuf_4` in a chain | one `tesmo_foot1_lv` | `vgnd1` | `sg13g2_buf_1` from port `a1` | `sg13g2_and2_1` clamp, enable `iso_n1`, to port `y1` |

Each tile also holds two `tesmo_edgetap`, which have no signal pin. After
floorplan the hook `block/post_floorplan.tcl` fixes each tile's slices
abutted in one core row, in the fabric's order: edge tap, footers, gated
slices, footers, edge tap (tile 0 with a footer on each side, tile 1 with its
one footer first). Tile 0 takes the row above the middle of the core and
tile 1 the second row below it; positions come from the odb's rows and the
masters' widths. The kit cells are left to the placer. Each tile's footer
takes its `SLEEP` from a port (`sleep0`, `sleep1`). Each
VGND island is one signal net from the tile's footer slices to its gated
slices (Design reviews, DR1); the two are never joined. A gated output leaves
its island only through its tile's clamp, whose enable is the tile's own
`ISO_N`, never `SLEEP` (Design reviews, R2.2). The tiles are not rated tiles:
they hold every row cell, not the footer count that the footer sizing gives
(Plain footers, Footer size). The lv footer is in the block because it is a
row cell of the configuration; the fabric leaves it out (Design reviews,
case 6).

## The flow

`block/config.mk` is ORFS's one entry. The top is structural and goes to
floorplan as written (`SYNTH_NETLIST_FILES`). tesmo's cells come from the
committed LEF (`lef/`) and Liberty (`lib/`, typ and slow), and from the GDS
that `make build` draws. Four points of the flow on this platform:

- Extra Liberty goes in `ADDITIONAL_TYP_LIBS` and `ADDITIONAL_SLOW_LIBS`;
  `ADDITIONAL_LIBS` is not read here (ORD-2011, no liberty cell).
- The platform's power grid needs a core at least 53.6 um across for its
  TopMetal straps, 40.0 um of straps at an offset of 13.6 um. With
  `CORE_AREA = 17.5 17.5 72.0 72.0` the core's rows span 52.92 um, and
  floorplan stops with PDN-0185 on TopMetal2 (the block's flow to
  `floorplan` as `make block` calls it, with that `CORE_AREA` and an empty
  `POST_FLOORPLAN_TCL`, at 212ebaa). Tile 0's row of slices is 128 sites,
  61.44 um, and `block/post_floorplan.tcl` stops on a shorter row. The die
  is 100 um square and the core is set 65 um square inside a 17.5 um
  margin; floorplan snaps it to 16 rows of 134 sites.
- Floorplan's `eliminate_dead_logic` removes a footer: its VGND is a
  `pg_pin` in Liberty, so it has no output that reaches a port. The hook
  `block/pre_floorplan.tcl` sets `dont_touch` on every instance and on every
  net but the rails, so that nothing is removed, buffered or resized;
  `DONT_BUFFER_PORTS = 1` keeps the ports as written.
- The hook connects VDD and VSS with `global_connect` before it sets
  `dont_touch`: the other order leaves the tesmo cells' rails open in the
  odb (ODB-0383) and the block fails LVS. The rails are not marked, so that
  the power grid can still connect them.

The VGND nets get a non-default rule, `tesmo_vgnd`: 0.80 um on Metal2 to
Metal5, four times the layers' minimum width and under the 1.4 um at which a
via needs two cuts, with 0.24 um spacing (the technology LEF's spacing for
wires of 0.39 um and wider). The rule is set in the hook, and the router
draws the wires; nothing is drawn by hand. Worked figures on Metal2 (0.103 ohm
per square, technology LEF): at the rule's width 0.129 ohm/um, at the
minimum width 0.515 ohm/um; 10 um at the minimum width carrying the rated
current (Plain footers, Sign-off benches) drop 5.0 mV, 0.46% of VDD.

## Checks

- signoff's routed check (`[routed]` in `signoff/tesmo.toml`): the block uses
  every row cell as drawn, and passes the kit's KLayout DRC and LVS.
- `tesmo routed block/tesmo_block.v build/block/6_final.odb`: the routed
  block against its source netlist, both read through OpenROAD. Every logic
  instance of the source is in the odb with its master and every signal pin
  on the same net, and no other logic instance is there; every instance
  with no signal pin that the source names (the edge taps) must be there
  too, and fill and decap cells that the flow adds are counted. Each VGND
  island must carry a non-default rule and a routed wire. signoff's check compares the layout
  with the odb's own netlist, so it passes a block from which the flow has
  removed a footer; this check fails it. Its tests
  (`tests/test_routed.py`) fail a dropped footer, an extra buffer, a buffer
  moved to the other island, a resized clamp and an island without the
  rule, and exit 2 on a missing or garbled odb or source.
- `tesmo isolation build/block/6_final.v`: `block/tb_isolation.v` in Icarus
  Verilog on the routed netlist, with the kit's cell models and tesmo's
  slice models. Both tiles run active, ISO_N low, SLEEP high, SLEEP low,
  ISO_N high, with the input at 0 and at 1 in each phase; from ISO_N low to
  ISO_N high a monitor counts every clamp output that is not 0, and while
  SLEEP is high the tiles' own outputs must be x (the footer model drives
  VGND to x), so that the hold is shown to be the clamp's. The latch is
  written before ISO_N falls; after SLEEP falls its bit must be x (lost),
  it is rewritten while ISO_N is still low, and `q0` must show the
  rewritten bit once ISO_N is high. Its tests
  (`tests/test_isolation.py`) fail a block whose clamps are enabled by
  SLEEP, one with an unclamped tile output and one with an unclamped latch
  output.

## Figures

From `make block` at commit 212ebaa on two cores (`taskset -c 0,1`), the
flow on two jobs, with each tile's slices fixed in one row.

| figure | value |
|---|---|
| flow time (`make block`) | 87 s |
| die, core | 100 x 100 um, 64.32 x 60.48 um (16 rows of 134 sites) |
| instances | 17 logic, 4 edge taps, 295 fill and decap |
| cell area, core utilisation | 401 um2 (edge taps included), 10.3% |
| routed wire | 509 um, 0 violations after detailed routing |
| `tesmo routed` | PASS, 0 findings |
| `tesmo isolation` on the routed netlist | ISOLATION PASS |

The slices' own 0.40 um Metal2 tracks carry each island, and the router
closes only the 0.24 um seams between them. The VGND islands as `tesmo
routed` tables them:

| net | at the rule's width (0.80 um) | tapered at pins (0.20 um) | share at the rule's width |
|---|---|---|---|
| vgnd0 | Metal3 0.84 um | Metal2 5.16 um | 14% |
| vgnd1 | none | Metal2 3.60 um | 0% |

The detailed router tapers a wire with a non-default rule to the layer's
default width within three pitches of each pin it reaches, and this build
of OpenROAD offers no command that turns that off. `tesmo pg` (QA
commands) finds every tapered piece within three Metal2 pitches of a
slice's VGND pin. By the worked figures above (Metal3 has the same 0.103 ohm
per square), the routed part of vgnd0 is at most 2.8 ohm (5.16 um at
0.20 um of Metal2 and 0.84 um at 0.80 um of Metal3, all in series), 0.25%
of VDD at slow if the rated tile's whole peak current ran through all of
it. The resistance of the slices' own tracks is not included.

Before the tiles were fixed in rows (`make block` at 9705cee, the placer
free), the same block had vgnd0 1.92 um at the rule's width and 17.64 um
tapered, and vgnd1 0.48 um and 7.20 um.

## Not done here

- The router tapers each VGND wire to the layer's minimum width (0.20 um)
  near every pin; with the tiles in rows these are the seams (the table
  above), and the pending row `plan:review:R2.4` states it.
- The isolation testbench runs the kit's models, whose delays are zero: it
  shows the order of the enables, not the wake-up pulse at the clamp
  output. That waits for the tile-to-tile bench
  (`plan:bench:tile_to_tile`).
- The block's timing, antennas and metal density are not checked.
