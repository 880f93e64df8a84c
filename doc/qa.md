# QA commands

tesmo's QA commands judge a layout against the row template and a
specification. Each prints one table and exits 0 when the design is clean,
1 on a finding and 2 when it could not run. Exit 2 is never a pass. With
`--help` a command prints its usage and exits 0 without running, and an
unknown option exits 2. The commands that are written today are
`tesmo pitch` (Row template, section Pitch check) and `tesmo pg`.

## tesmo pg

    tesmo pg GDS --spec SPEC [--odb ODB] [--cell CELL] [--markers FILE.lyrdb]

`tesmo pg` checks the power gating of a GDS: the slices of every tile on
their own VGND island with exactly the footers that the tile names, VGND
drawn where the template puts it, the ties on the real rails, and no DC
path in sleep. It reads the GDS, the spec and the row template, and for a
routed block the block's odb.

| spec | GDS | used by |
|---|---|---|
| `tests/cases/pg_spec_slices.yaml` | `build/gds/<cell>.gds`, with `--cell <cell>` | `make qa`, each slice alone |
| `tests/cases/pg_spec.yaml` | `build/fabric.gds` | `make qa`, the 4 x 4 fabric |
| `block/pg_spec.yaml` | `build/block/6_final.gds` with `--odb build/block/6_final.odb` | `make qa`, the routed block |

### Extraction

Nets and devices come from KLayout's layout-to-netlist on the kit's layers,
kept hierarchical, so that each slice is extracted once however often it is
placed. A gate is GatPoly over Activ; it is a PMOS inside pSD and an NMOS
outside it, and ThickGateOx makes either an hv device (`sg13_lv_nmos`,
`sg13_hv_nmos`, `sg13_lv_pmos`, `sg13_hv_pmos`). Activ that no gate touches
is a tie: n+ Activ in NWell is an `ntap1`, p+ Activ outside NWell a
`ptap1`. Cont, Metal1 to Metal5 and their vias connect, and labels on
Metal1 to Metal5 (datatype 25) name the nets. A net that carries two labels
is shown by both (`VGND/VSS`), and is a rail if either label names one.

A slice instance is a placement of a cell that the spec names. Its pins are
found under the template's pin rectangles and rails in the cell's own
frame, so the fabric, whose slices lose their labels when tiled, is read
like a single slice. The design is then walked into one flat graph of nets,
devices, slice instances and ties. The routed block's GDS holds no
instance or inner net names: with `--odb`, OpenROAD reads the odb, and each
slice takes the name of the DEF component placed at its lower left corner
with its master, and its pins take the odb's net names.

### Rules

| rule | checks |
|---|---|
| PG.SRC | Every footer has each device that the spec names for it, and no other device of the footer touches VGND. No VGND pin of a gated slice or footer is on a rail, and no NMOS of a gated slice has a terminal on a rail. Where the spec names islands, every gated slice and footer belongs to one tile, each island's slices are on one net that holds no other tile, and each island holds exactly the footers and gated slices that the spec counts for it. In each mode of the spec, no path of devices that can be on joins a VGND net to the ground in sleep, and in the other modes every such path passes a named footer device. |
| PG.TRACK | Inside each slice, in the cell's own frame, VGND is Metal2 inside the track band and the template's side gap, or Metal1 that is a via stack. In a stitch cell, VGND is Metal2 on the band. VGND in the top cell is drawn by a router: no Metal1, and no segment narrower than the spec's rule width except within the taper reach of a slice's VGND pin. |
| PG.TAP | Every `ntap1` is on the power net and every `ptap1` on the ground net. |
| PG.SNEAK | In sleep, no DC path between held nets of unequal value: the rails, the footers' controls at their sleep values, and each slice's inputs. Each kind of slice is judged alone over every state of its inputs, and the whole design once with its undriven inputs free. |
| PG.RECYCLE | Each footer with a recycle path in the spec reaches VGND from the recycled net through the named device. With no such footer in the design it is reported as not applicable. |

A Metal1 piece of VGND is a via stack when it holds a Via1 and a Cont on
VGND's NMOS diffusion, and lies over those cuts and that diffusion, within
the larger of the kit's Metal1 enclosures of Cont and Via1 (M1.c1 and V1.c1,
0.05 um, read from `sg13g2_tech_default.json`). The band (y 0.64 to 1.04
um) and the side gap (0.12 um) are the template's `vgnd` values.

The router's taper is measured per wire segment: each top-cell box of an
island narrower than the rule is reported as a length where it lies within
`taper_pitches` times the layer's pitch of a VGND pin, and as a finding
beyond that, with its width and the length that lies outside. The lengths
within reach appear per island in the rule's `checked` column.

### Switch-level evaluation

PG.SRC and PG.SNEAK evaluate the devices at switch level. A device is on
when its gate is 1 (NMOS) or 0 (PMOS), off at the other value, and unknown
(X) when its gate is X. A net takes the value of the held nets that devices
which are on join it to, when those all have one value and no unknown
device could join it to the other; every other net is X. In sleep VGND is
not held, so a sleeping slice's pull-down nets are X.

A path runs from a held net to another through devices that are on or
unknown, and passes no other held net. An unknown device needs its gate at
1 (NMOS) or 0 (PMOS), and one path may not need a gate net at both values,
so the two devices of an inverter never form a path together. Stored bits
are left X, which covers both values of each bit at once. The search stops
at `search_limit` steps; a search that reaches it is undecided and exits 2.
Each path is printed device by device with its gate nets and its state.

### Specification

| key | meaning |
|---|---|
| `supplies` | `power` and `ground`: the labels of the real rails |
| `modes` | each mode's control values; `sleep` is required. A footer without a control of the mode follows SLEEP alone |
| `input_limit` | PG.SNEAK judges a slice over `2^inputs` states; more inputs than this is undecided (exit 2) |
| `search_limit` | steps of one path search (default 200000) |
| `cells` | each slice kind that the design uses: `role` (`gated`, `footer`, `tap`, `other`), `inputs`, and for a footer its `controls`, `devices` and optional `recycle` |
| `stitch_cells` | cells whose own VGND shapes are tile seam stitches |
| `tiles` | how a slice's tile is named: `from: net` (a group of the pattern on its pins' net names) or `from: instance` (on its instance name, with `--odb`) |
| `islands` | each island's `tile`, and the counts of its `footers` and `gated` slices by cell; an optional `net` names the island's net |
| `router` | the routed VGND's rule `width`, `taper_pitches` and each layer's `pitch` |

A footer's device is named by its kind and the nets of its source and
drain (`MF: {kind: nmos, sd: [VGND, VSS]}`), with an optional `gate`. A net
that is a pin of the footer is that pin's net; any other name binds to one
inner net for all the footer's devices, so that a stack through an inner
net can be named. Parallel fingers of one device count as that device.

`tesmo pg` exits 2 when the spec is missing, is not YAML, holds an unknown
key, or names a cell that the template lacks, a cell that the layout lacks,
a supply or island net that the layout lacks, or a router layer that is not
Metal2 to Metal5; when the GDS is missing, has no top cell or no label; when
a pin rectangle finds no net or two; when a slice has more inputs than the
limit; and when the evaluation or a search is undecided.

### Markers

With `--markers`, `tesmo pg` writes a KLayout marker database with one
category per rule and one item per finding, each with the finding's box or
point in the top cell's frame and its text. It opens in KLayout's marker
browser over the GDS.

### Faults and tests

The fault `vgnd_strap_short` draws a Via1 and Metal2 strap from the VGND
track of `tesmo_rbuf_4` to the VSS rail and rebuilds the slice and the
fabric; `tesmo pg` on the fabric must fail with PG.SRC. The fault
`block_joined_islands` puts tile 1 of the routed block on vgnd0 and reruns
the flow; the routed block passes `tesmo routed` and `tesmo isolation`, and
`tesmo pg` must print that one VGND net holds the islands vgnd0 and vgnd1.
`tests/test_pg.py` draws the other cases on copies of the built GDS with
the klayout module.
