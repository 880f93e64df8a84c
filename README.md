# tesmo

tesmo is a cell library and a set of power-gating QA decks for IHP SG13G2,
for power-gated eFPGA fabric. Its slices are pitch-matched row cells on the
kit's `CoreSite` rows that abut the kit's own cells. Drawn so far are a
gated routing buffer (`tesmo_rbuf_4`), a configuration latch
(`tesmo_cfglat_1`), plain footers in thick-oxide and thin-oxide flavours
(`tesmo_foot1_hv`, `tesmo_foot1_lv`) and an edge tap (`tesmo_edgetap`); they
are tiled into a 4 x 4 fabric and placed and routed in a small block. The
routing mux and the multimodal footers are not drawn yet (`signoff/pending`
lists every part still open). Beside the kit's own checks tesmo ships the
checks that such a fabric needs; `tesmo pitch` and `tesmo pg` (the
power-gating rules) are written, and the DRC decks, LVS and leakage
commands are to follow. Layout is Magic
Tcl written by Python and run with `magic -dnull -noconsole`.

## Two commands

On a fresh machine with the tools below, from the repository's root:

    make          # set-up, every slice through Magic (GDS, LEF), Liberty, the routed block, and signoff run
    make test     # set-up, build, QA, Liberty, the routed block, the project's tests and checks, and signoff run, whole

Both install the Python packages tesmo imports (setuptools, PyYAML,
klayout, pytest, pytest-xdist) first and run tesmo from the checkout
(`PYTHONPATH`). `pip install .` gives a `tesmo` command that works on the
checkout it is run in: tesmo reads and writes its files in the nearest
folder at or above the current directory that holds `template/sg13g2.yaml`,
and exits 2 outside a checkout. The command runs the installed copy of the
code, so an edit to `tesmo/` takes effect after a reinstall, or at once
with an editable install (`pip install -e .`). The kit is read from
`$PDK_ROOT/ihp-sg13g2`; `PDK_ROOT` must be set, and the Makefile and CI set
it to `/opt/pdk` when it is not.

CI runs `.ci/run`, which checks the tools, installs the Python packages,
calls `make test` and prints each step's time beside its budget on 2 cores
(`.ci/budgets`). A step over its budget is a miss that stands in
`signoff/pending` with its figure.

`make lib` characterises the extracted cells at typ and slow on two
workers and prints its time; `make lib-commit` copies the Liberty files to
`lib/` and rewrites the models' `specify` delays after a change that moves
them.

## Tools it needs

- Magic 8.3 (layout, GDS, LEF, extraction), Netgen (LVS), KLayout 0.30
  (DRC, the implant step, the template's measuring script), ngspice 45 with
  the kit's OSDI models
- OpenROAD and OpenROAD-flow-scripts at `$FLOW_HOME` (platform ihp-sg13g2,
  with its Yosys), and Icarus Verilog, for the routed block
- the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2`
- Python 3.11 with PyYAML and the `klayout` module
- `signoff`, the project's sign-off command. It judges what tesmo builds
  (the kit's DRC, LVS, extraction, LEF, abutment, originality, Liberty
  against ngspice, the specification's rows and the planted faults).
  Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
  that all that failed is on the open list, `signoff/pending`, which CI
  prints.

The kit's ngspice `.spiceinit` builds its paths from `$PDK`: the Makefile
and CI export `PDK=ihp-sg13g2`, and every tesmo ngspice run gets the
project's own spiceinit in its run folder.

## Layout of the repository

    template/              sg13g2.yaml (the row template), kit_measured.yaml (the kit as
                           measured), measure_kit.py (its measuring script)
    tesmo/                 the package: cli, paths (the checkout's folders), template, spice (the
                           ngspice runner), and one folder per job:
      layout/              build, magic/ (Tcl writer, footer drawing), fabric (the tiler), lef (the
                           LEF reader)
      char/                characteriser, Liberty writer and reader, sum check, specify writer
      qa/                  pitch, routed (the routed block against its source), isolation (its
                           testbench), pg/ (the power-gating checks)
      study/               ioff (the Ioff(L) study), footsize (footer sizing)
    slices/<cell>/         layout.py (generator), <cell>.cdl (schematic), <cell>.v (model)
    benches/               ngspice decks: footer benches, the twin against sg13g2_buf_4, Ioff(L),
                           footer sizing, the tile in each mode (sum check), the tile's bounce as
                           tiled (tile_bounce), its sleep ratio (tile_ratio), the fabric with one
                           tile awake (fabric_tiles), the latch through sleep (cfglat_sleep);
                           benches/review/ the review decks
    fabric/                tesmo_fabric.cdl, the fabric's hierarchical schematic (16 VGND islands)
    block/                 the routed block: tesmo_block.v (structural top), config.mk (ORFS),
                           constraint.sdc, pre_floorplan.tcl and post_floorplan.tcl (the flow's
                           hooks), tb_isolation.v, pg_spec.yaml (its tesmo pg specification)
    lef/                   committed LEF, as `tesmo build` writes it (signoff compares it with build/)
    lib/                   committed Liberty, active and sleep views per corner, as `tesmo char` writes it
    signoff/               tesmo.toml, tesmo.limits.toml, pending
    tests/                 pytest; cases/ (inputs written here), faults/ (the planted faults'
                           patches)
    doc/                   template.md, slices.md (datasheet), footers.md, block.md (the routed
                           block), fabric.md, qa.md (the QA commands), design_review.rst (the
                           review findings, their severity and what covers each)

## The routed block

`make block` places and routes `block/tesmo_block.v` with the ORFS flow
(platform ihp-sg13g2, two jobs) into `build/block/` (Routed block, section
Figures, gives the figures of a run). It reads the
committed LEF and Liberty (`lef/`, `lib/`) and the GDS that `make build`
draws, and copies `6_final.odb`, `6_final.gds` and `6_final.v` to
`build/block/`, where `[routed]` of `signoff/tesmo.toml` finds them:
signoff's routed check runs the kit's DRC and LVS on the block.

The block holds every row cell of the configuration. Tile 0 is four
`tesmo_rbuf_4` in a chain and one `tesmo_cfglat_1` on two `tesmo_foot1_hv`,
tile 1 is two `tesmo_rbuf_4` on one `tesmo_foot1_lv`, and each tile has two
`tesmo_edgetap`; each tile's VGND is one net, its own island. Kit `sg13g2_buf_1` cells drive the tiles' inputs (the
chains' inputs and the latch's D and G), and each gated output leaves its
island only through a kit `sg13g2_and2_1` clamp enabled by the tile's own
`ISO_N` port. `SLEEP` and `ISO_N` of each tile are ports. The
hook `block/pre_floorplan.tcl` connects the rails, keeps every instance and
net as written (a footer has no output that reaches a port, and floorplan
would remove it), and gives the VGND nets a routing rule of 0.80 um on
Metal2 to Metal5. The hook `block/post_floorplan.tcl` fixes each tile's
slices abutted in one core row, in the fabric's order (edge tap, footers,
gated slices, footers, edge tap), so that the router only closes the VGND
seams between them; the kit cells are left to the placer. The die is 100 um
square: the platform's power grid needs a core at least 53.6 um across, and
tile 0's row of slices is 61.44 um long.

After the flow `make block` runs two checks, and fails when either fails:

- `tesmo routed block/tesmo_block.v build/block/6_final.odb`: every logic
  instance of the source netlist is in the routed block with its master and
  every signal pin on the same net, no other logic instance is there, and
  each VGND island carries the wide rule; it also tables each island's
  routed length at the rule's width and where the router tapered it at pins.
- `tesmo isolation build/block/6_final.v`: `block/tb_isolation.v` in Icarus
  Verilog, with the kit's and tesmo's models, runs active, ISO_N low, SLEEP
  high, SLEEP low, a rewrite of the latch, ISO_N high, and holds the clamp
  outputs at 0 from ISO_N low to ISO_N high.

Note that neither check reads which tile each island belongs to: a source
netlist that puts both tiles on one island passes both, and signoff's
routed check too. `tesmo pg` on the block, whose specification names each
island's tile, fails it (the fault `block_joined_islands`).

## Power-gating checks

`tesmo pg GDS --spec SPEC` checks the power gating of a layout: PG.SRC (gated
sources on VGND, each island with exactly its tile's footers, no path past
the footers in each mode), PG.TRACK (VGND only on the track band, in via
stacks, in tile stitches, or routed at its rule's width), PG.TAP (ties on
the real rails) and PG.SNEAK (no DC path in sleep); PG.RECYCLE waits for the
multimodal footer. `make qa` runs it on every slice
(`tests/cases/pg_spec_slices.yaml`), on the fabric (`tests/cases/pg_spec.yaml`,
written by the tiler) and on the routed block (`block/pg_spec.yaml`, with
`--odb` for the names), writes KLayout marker databases to `build/qa/`, and
prints the check's time and memory on the 4 x 4 fabric and an 8 x 8 one
(`python3 -m tesmo.qa.pg.scale`). The document QA commands describes the
rules, the specification and the exits.

Other commands: `tesmo pitch` (the slices' LEF against the row template),
`tesmo char` (Liberty; see Slices, section Liberty),
`tesmo sumcheck` (one tile's cells summed in each mode view against the tile
bench), `tesmo specify` (the models' delays from Liberty), `tesmo ioff` (the
Ioff(L) study that chooses the footers' L), `python3 -m tesmo.study.footsize
--flavour hv` (the footer sizing run), `sh benches/review/run.sh` (the review
decks).

`tesmo build slices/` writes `build/tcl/<cell>.tcl`, runs Magic per slice
in its own run folder, and leaves `build/gds/<cell>.gds`,
`build/mag/<cell>.mag` and `build/lef/<cell>.lef`; it then tiles the 4 x 4
fabric from them into `build/fabric.gds` and one tile into `build/tile.gds`
(the document Fabric says how). GDS, extraction output
and waveforms are never committed.
