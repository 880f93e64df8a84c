# Slices: datasheet and descriptions

The library's row cells on the kit's `CoreSite` (0.48 x 3.78 um), the rules
that the design reviews set for them, and the descriptions of the parts not
built yet. Figures name their run; the footers' own figures are in Plain
footers.

## Built

| cell | what | width | area (signoff lvs) | kit cell beside it | pins (beside VDD, VSS) | gated |
|---|---|---|---|---|---|---|
| `tesmo_rbuf_4` | routing buffer, two inverters; stage 2 has the drive of `sg13g2_buf_4` (NMOS 4 x 0.74/0.13, PMOS 4 x 1.12/0.13) | 8 sites, 3.84 um | 14.515 um2 | `sg13g2_buf_4`: 8 sites, 3.84 um | A, X (Metal1), VGND (Metal2 track) | yes |
| `tesmo_cfglat_1` | configuration latch, transparent while G = 1: G inverter, input clocked inverter (D to gates only), storage pair S/SN with its feedback clocked inverter, outputs Q and QN (NMOS 0.42, PMOS 0.64 um; outputs NMOS 0.74, PMOS 1.12 um; L 0.13 um) | 10 sites, 4.80 um (the bit pitch) | 18.144 um2 | `sg13g2_dlhq_1`: 17 sites, 8.16 um | D, G, Q, QN (Metal1), VGND (Metal2 track) | yes |
| `tesmo_edgetap` | row-end slice: rails, rail taps, a wide substrate tie (3 x 3 contacts), NWell only as the strip over the VDD tie; closes a neighbour's NWell and PMOS pSD band (Row template, Edge tap) | 3 sites, 1.44 um | 5.4432 um2 | none | none | no |
| `tesmo_foot1_hv` | plain footer slice, one `sg13_hv_nmos` VGND to VSS (Row template, Footer slices), with its hv always-on driver (G = not SLEEP); a tile's footer is 8 slices (Plain footers, Footer size) | 40 sites, 19.20 um | 72.576 um2 | none (the kit has no power switch) | SLEEP (Metal1), VGND (Metal2 track) | footer |
| `tesmo_foot1_lv` | the same with `sg13_lv_nmos` (Row template, Footer slices), equal area: the comparison study (below) | 40 sites, 19.20 um | 72.576 um2 | none | SLEEP, VGND | footer |

Every pin rectangle is in the template (Row template, Pins). The areas and
the figures below are from `signoff run signoff/tesmo.toml --only
drc,lvs,pex,lef,original,abutment -v` after `make build` at 6667078. Every
cell passes drc (the kit's deck), lvs, pex and lef; every cell with a device
passes original (against the kit's 168 cells); and abutment passes on 115
side-by-side junctions in 15 rows, every pair and flip of the row cells and
of `library.abuts`.

| cell | lvs | pex, wiring capacitance |
|---|---|---|
| `tesmo_rbuf_4` | 4 devices, 5 ports | 3.42 fF |
| `tesmo_cfglat_1` | 16 devices, 7 ports | 5.93 fF |
| `tesmo_edgetap` | no device, 2 ports | 0.14 fF |
| `tesmo_foot1_hv` | 3 devices, 4 ports | 11.74 fF |
| `tesmo_foot1_lv` | 3 devices, 4 ports | 17.44 fF |

The committed LEF in `lef/` is byte for byte the LEF of that build.

## Liberty

`make lib` runs `signoff extract signoff/tesmo.toml` and `tesmo char`, which
characterise the netlists that `signoff extract` writes
(`build/extracted/<cell>.spice`) on the kit's ngspice models, one ngspice
session per arc stepping the grid with `alter`, and write four files into
`build/liberty/`. The committed copies in `lib/` are compared with them by
signoff (`[[rebuilt]]`); `make lib-commit` copies them and rewrites the
models' `specify` delays.

| file | corner | view |
|---|---|---|
| `tesmo_typ_1p20V_25C.lib` | typ: tt, 1.20 V, 25 C | active (signed off) |
| `tesmo_slow_1p08V_125C.lib` | slow: ss, 1.08 V, 125 C | active (signed off) |
| `tesmo_typ_1p20V_25C_sleep.lib` | typ | sleep |
| `tesmo_slow_1p08V_125C_sleep.lib` | slow | sleep |

The header follows the kit's `sg13g2_stdcell` Liberty (units ns, pF, pJ, pW;
delays at 50%, slews 20% to 80%, `slew_derate_from_library` 1), with a
`voltage_map` for VDD, VSS and VGND. Delay, slew and internal energy tables
are 5 x 5 on five of the kit's seven index values: input slew 0.0186,
0.0966, 0.3294, 0.6408 and 1.263 ns, load 0.001, 0.0936, 0.2592, 0.432 and
0.72 pF. The kit's middle grid point (0.3294 ns, 0.2592 pF) is one of them.
Every tesmo cell is `dont_use`, because slices are instantiated in
structural netlists or by the tiler.

**Gated slices.** VDD is the `primary_power` pg_pin, VGND the
`primary_ground` and VSS the `pwell` body tie. A gated slice is
characterised as it is used: on its share of the rated tile's footer, two
`tesmo_foot1_hv` slices of the eight that hold four `tesmo_rbuf_4`, with
SLEEP at 0. The same two slices are the cell's `fixture` in the sign-off
configuration, and VGND is left to them (`bias = {VGND = "open"}`), so that
signoff's logic and arcs checks see the same VGND. The cell's own power is
read through its VDD pin, so the fixture's drivers are not counted.
Internal energy is the VDD pin's energy over the event, less the leakage
and, for a rising output, less the load's CV².

Each arc's grid is preceded by a probe session: the fastest input slew at
the lightest and the heaviest load, for both output edges, over a window of
1 ns plus 80 ns per pF of load after the input's edge, with a largest time
step of 1/500 of the window. For each output edge, the straight line through
the probe's two output slews predicts the output slew at each load. Each
grid point's transient ends seven predicted output slews after the input's
edge, but not before 1 ns plus 8 ns per pF of load after it. Its largest
time step is 1/15 of the input's ramp, but not less than 5 ps and not more
than 10 ps plus 20 ps per pF. The 5 ps floor is lowered to 1/20 of the
predicted output slew where that is smaller, because a 5 ps step on the
latch's 29 ps edge at the lightest load moves its rising slew by 0.9% from
the slower settings of `tests/test_char_settings.py` (`measure.run_arc` on
the latch's D to Q arc at typ at that point, with `deck.EDGE_STEPS` set to 1
so that the floor stays 5 ps, at 212ebaa). The step is raised to 1/50 of the
predicted output slew where that is larger. The deck prints the output and
the VDD current at the end of every transient, the probe's included. The
point has settled when the output is within 0.1% of VDD of its rail and the
VDD current's excess over the leakage, kept up for one more output slew,
would add less than 0.1% to the point's energy. The points that have not
settled run again in a second session, over a window that ends ten output
slews after the output's 50% crossing (and is at least twice the first),
with a largest time step of 1/50 of the output slew. A point that has not
settled at the end of its second window, or a probe transient that has not
settled at the end of its window, stops `tesmo char` with exit 2, and no
Liberty file is written.

**Footers.** A footer is a coarse-grain switch cell
(`switch_cell_type : coarse_grain`): VGND is a pg_pin of type
`internal_ground` with `pg_function` VSS and `switch_function` SLEEP, and
SLEEP is its `switch_pin`. It has no timing arcs. Its signed-off figures are
its benches (Plain footers).

**Views by mode.** A power tool that sums cells reads the active view for
the active mode and the sleep view for the sleep mode. The sleep view is the
active view with the sleep leakage in place of the active:

| cell | active view, `leakage_power` | sleep view, `leakage_power` |
|---|---|---|
| gated slice | its own power in each input state, on its footer share with SLEEP = 0 | the power that bypasses the footer (pins and junctions), VGND held at VDD, each input state |
| footer slice | its own power (driver and SLEEP pin), VGND at 0, `when` SLEEP and `!SLEEP` | its off power at VGND = VDD and its driver's, `when` SLEEP |

A gated slice's sleep current through VGND is set by its tile's footer, so
only the footer slices carry it. `tesmo sumcheck` holds the views to a tile
bench (`benches/tile_modes.sp`, extracted): the rated tile of four
`tesmo_rbuf_4` on 8 and on 4 `tesmo_foot1_hv` slices, both corners, both
modes, A = 0 and A = 1, each sum within 10% of the tile's power. In `make
test` at 81a807a (`tesmo sumcheck --lib-dir build/lib`) all 16 sums hold;
the sleep sums are 0.6% to 2.8% high because the sleeping tile's VGND
settles below VDD (1.14 to 1.18 V typ, 0.95 to 0.98 V slow), where the
footer's off current is lower than at VDD.

**Verilog.** `tesmo specify` writes each model's `specify` delays from
`lib/tesmo_typ_1p20V_25C.lib`, the table values at the kit's middle grid
point; `make test` fails when a model differs from it.

### tesmo_rbuf_4 beside sg13g2_buf_4

Table values at the kit's middle grid point (0.3294 ns, 0.2592 pF), from
`lib/` as written by `make lib` at 30a971d and the kit's
`sg13g2_stdcell` Liberty of the same corner. The tesmo figures include the
footer share.

| figure | tesmo_rbuf_4 typ | sg13g2_buf_4 typ | tesmo_rbuf_4 slow | sg13g2_buf_4 slow |
|---|---|---|---|---|
| delay, rise (ps) | 358.0 | 384.9 | 518.0 | 559.1 |
| delay, fall (ps) | 375.1 | 325.1 | 581.7 | 485.9 |
| delay, mean of rise and fall (ps) | 366.6 | 355.0 | 549.9 | 522.5 |
| slew, rise (ps) | 270.2 | 274.4 | 417.9 | 422.3 |
| slew, fall (ps) | 264.6 | 209.6 | 468.4 | 342.0 |
| A capacitance (fF) | 3.16 | 3.70 | 3.04 | 3.46 |
| leakage, A = 0 / A = 1 (pW) | 351.5 / 228.4 | 382.8 / 291.9 | 2032 / 1002 | 2049 / 1258 |
| sleep view, A = 0 / A = 1 (pW) | 19.65 / 0.0084 | none | 9.99 / 4.26 | none |

The fall is slower than the kit's because the pull-down discharges through
the footer share. The twin of `tesmo_rbuf_4` (VGND on VSS, no footer) is
within 15% of `sg13g2_buf_4`'s mean delay at typ: 1.040 of it
(`signoff sim signoff/tesmo.toml rbuf_twin` at 212ebaa).

### tesmo_cfglat_1 beside sg13g2_dlhq_1

`tesmo_cfglat_1` is transparent while G = 1: Q follows D, QN its inverse;
G falling stores the bit in the pair S, SN. D reaches transistor gates
only. Every NMOS source is on VGND, so the latch works only while its
tile's footer holds VGND low. Sleep loses the bit, and a tile is rewritten
after every sleep before its isolation is released (below).

Figures from `lib/` as `make lib` wrote it at 30a971d (typ and slow,
with one `tesmo_foot1_hv` slice held on as the fixture), and from the kit's
`sg13g2_stdcell` Liberty of the same corner. Delays are at the kit's middle
grid point (0.3294 ns, 0.2592 pF); the kit's tables stop at 0.3 pF and have
no 0.2592 pF column, so its delays are interpolated linearly in load between
0.18 and 0.3 pF. Setup and hold are at the fastest edges (0.0186 ns), where
both libraries have a point.

| figure | tesmo_cfglat_1 typ | sg13g2_dlhq_1 typ | tesmo_cfglat_1 slow | sg13g2_dlhq_1 slow |
|---|---|---|---|---|
| area (um2) | 18.144 | 30.845 | 18.144 | 30.845 |
| D to Q, rise / fall (ps) | 952.6 / 921.3 | 982.6 / 814.4 | 1458.3 / 1513.6 | 1515.0 / 1314.3 |
| G to Q, rise / fall (ps) | 945.6 / 932.3 | 958.4 / 822.3 | 1441.5 / 1552.6 | 1476.0 / 1327.3 |
| setup, D rising / falling (ps) | 123.9 / 145.6 | 102.7 / 46.5 | 200.4 / 226.0 | 158.9 / 75.8 |
| hold, D rising / falling (ps) | -79.7 / -81.1 | -95.4 / -36.7 | -127.3 / -126.9 | -146.7 / -61.1 |
| D / G capacitance (fF) | 1.59 / 3.83 | 2.28 / 2.28 | 1.54 / 3.56 | 2.13 / 2.13 |
| leakage, G = 0: D, Q = 00 / 01 / 10 / 11 (pW) | 220.1 / 249.1 / 228.0 / 224.9 | 353.8 / 339.7 / 417.2 / 350.0 | 1013.7 / 1354.8 / 1055.3 / 1223.5 | 1648.8 / 1392.4 / 2124.8 / 1565.7 |
| leakage, G = 1: D = 0 / 1 (pW) | 246.8 / 251.6 | 381.8 / 368.7 | 1221.8 / 1431.6 | 1857.0 / 1614.8 |

The falling delays are longer than the kit's; the pull-down discharges
through the footer slice, whose share of the delay is not measured here (the
latch has no twin bench yet). The enable is a plain input (its
inverter is inside the cell), so G loads the driver with 3.8 fF against the
kit's 2.3 fF.

Setup and hold are 1-D tables over three G slews (0.0186, 0.3294 and
1.263 ns), with the D edge at the same slew. Setup is where the D to Q delay
has grown 0.5% over its delay with the latch open; hold is where a D change
after G falls moves Q by 25% of VDD. The push-out is not monotonic in the
offset: at typ, G slew 1.263 ns, D falling, it is over 0.5% from 1.204 to
0.891 ns (0.78% at its peak near 1.03 ns), under it from 0.891 to 0.303 ns
(down to -1.6% near 0.39 ns), and over it again below 0.303 ns
(`tests/cases/char/pushout_setup_fall_typ.txt`, written by
`python3 tests/cases/char/pushout_sweep.py` at 53bcde9).

Each value is therefore the first crossing met walking inward from the safe
side (the larger offset): the search finds the inner edge of the offsets at
which the latch is undisturbed (push-out or move within a tenth of its
limit, twice within two steps), walks inward from it in steps of at most 20,
20 and 80 ps at the three slews to the first offset that fails, and narrows
that step to 5 ps with three offsets per run. The first slew's bracket is
the whole range, which is halved. A later slew starts once the same edge at
the slew before it has its one-step bracket: its first bracket is centred
on that bracket's undisturbed end, carried on along the line from the slew
before that where there is one, both its ends are run first, and it widens
geometrically until the undisturbed edge lies inside, then is halved to one
step. Each run is one ngspice session that holds the next offsets of every
point under way, and a setup point's first run also holds the open latch's
delay. A second crossing inside the step, or a point not narrowed in 20
runs, stops `tesmo char` with exit 2. Offsets above the undisturbed edge are
taken to be undisturbed, and a dip or hump narrower than one step is not
seen. The value is the secant between the ends of the final bracket.
signoff's arcs check holds each table to ngspice: the latch
works at the table's value and is disturbed 30% short of it. The kit states
its constraints in 2-D tables, under its own definition.

The enable's arcs read the leakage with the latch open, before G falls.
After D changes, the closed latch draws a current that decays over tens of
nanoseconds, so the current just before G rises is not its leakage.

Leakage states are the inputs and the stored bit, all in one ngspice
session. Each is an operating point with the storage nodes set by
`.nodeset`, whose value is a parameter that `alterparam` and `reset` change
between states, and a state whose S or SN settles between 10% and 90% of
VDD, or on the other bit, is refused, never averaged (Design reviews, DR13).

**Sleep and wake.** The bench `cfglat_sleep` places the latch in the rated
tile (four `tesmo_rbuf_4` and 8 `tesmo_foot1_hv` slices) and runs write,
2 ms of sleep with D held opposite, wake, read, rewrite and read, for a
written 1 and a written 0. In `signoff sim signoff/tesmo.toml cfglat_sleep`
at 9705cee (extracted) the low storage node passes 90% of VDD 0.82 ms
(bit 1) and 0.93 ms (bit 0) after SLEEP rises at typ, 0.10 and 0.14 ms at
slow; at the end of sleep both S and SN are above 90% of VDD for either bit, so
nothing is stored. The value read after wake does not follow the written
bit, and it changed with the simulator's integration settings, so it is
printed and not judged. The rewrite gives the bit at both corners. A sleep
shorter than the times above can leave the bit in place at typ, so the bit
is taken as lost after any sleep. The rows are `cfglat_1_sleep_loss` (S - SN
for a written 1 and SN - S for a written 0, the lesser over VDD, at most 0),
`cfglat_1_rewrite_1`, `cfglat_1_rewrite_0` and `cfglat_1_wake_vgnd`.

After SLEEP falls, VGND takes some nanoseconds to come back under 5% of VDD,
and until then the latch's input stage cannot pull its storage node low. A
write or read of the tile therefore waits until VGND is back under 5% of
VDD, and a write of 1 made earlier is lost (Rules every gated slice keeps).
In `signoff sim signoff/tesmo.toml cfglat_sleep --corner typ,slow` at
fea40ed (extracted, SLEEP of the 8 footer slices from an ideal source with a
161 ps ramp), VGND passes 5% of VDD 5.84 ns after SLEEP passes half VDD at
typ and 9.81 ns at slow, for either bit (`wake_settle1_ns`,
`wake_settle0_ns`), and the bench's rewrite comes 300 ns after wake, past
that wait. The wait with SLEEP driven by a cell, or in the fabric's tile
extracted with wire resistance, was not run.

**Retention (drowsy).** Keeping the bit through a drowsy interval needs the
multimodal footer's drowsy mode and stays on `signoff/pending`
(`plan:spec:retention`). Its bench will hang the full rated tile (every gated
slice of one tile, extracted) on VGND, hold D opposite to the stored bit,
test both bits at each corner, and wake only after VGND has settled at its
drowsy operating point (Design reviews, case 4).

## The lv footers are the comparison study

`tesmo_foot1_lv` (and `tesmo_footmm_lv` when drawn) are kept as the
comparison study, outside the released library and the fabric
(Design reviews, case 6): at every L run (0.13 to 5 um) an lv footer leaks
at least as much per unit of on-conductance as the gated pull-downs, so a
footer that holds the 5% bounce gives a sleep ratio above 0.33 (typ) and
0.48 (slow) with `tesmo_rbuf_4` (`benches/review/case6_footer_ratio_*.sp`).
Each tile of the fabric uses one hv footer kind, and today every tile uses
`tesmo_foot1_hv` (Fabric, The tile). Until the release's cell list is built,
the lv rows stay on `signoff/pending`.

## Footer sizing

A tile's footer is k slices of `tesmo_foot1_hv` in parallel on one VGND and
one SLEEP (template `tile_footer_slices`), where k is the least count that
holds the bounce to 5% of VDD at slow for the rated tile's event (four
`sg13g2_buf_4` inputs on each X, no wire). A heavier load on X, within the
range of `tesmo_rbuf_4`'s Liberty, bounces more than 5% at slow (Plain
footers, The tile's footer). The bench `foot_hv` prints the bounce with the slices joined at
one node, and the sleep ratio, at both corners (Plain footers, Sign-off
benches). In the fabric the slices sit half on each side of the gated
slices, and the bench `tile_bounce` judges the bounce on the tile as tiled
(Fabric, Bounce of the tile as tiled). Where the bounce and the ratio cross,
as they do at slow for the rated tile, the miss stands on `signoff/pending`
(Design reviews, case 6).

## Rules every gated slice keeps

- Every NMOS source of the gated logic is on VGND (Via1 up to the Metal2
  track); the NMOS bodies stay on VSS through the `ptap1` strip, the PMOS
  sources and the `ntap1` strip on VDD.
- A gated slice's output is valid only while its tile is active. In drowsy
  its low level is the tile's drowsy VGND; in sleep it follows VGND up to
  near VDD. Its Verilog model gives x whenever VGND is not 0. A gated
  output reaches logic that can be in another mode (another VGND island, an
  ungated cell, a pin of the routed block) only through the isolation slice
  `tesmo_iso` (Design reviews, case 1; not built yet). Until it exists a kit
  `sg13g2_and2_1` clamp, enabled by the tile's own ISO_N, serves in the
  routed block (Routed block, What it holds).
- After SLEEP falls, the tile is written or read only once VGND is back
  under 5% of VDD (Slices, tesmo_cfglat_1 beside sg13g2_dlhq_1, Sleep and
  wake), and a write of 1 made earlier is lost. The Verilog models show
  VGND at 0 at once and do not show this wait (Plain footers, Verilog
  model).

## Adding a slice

A slice is written in these places; the template holds what every other
place needs of it, and a test holds each copy that cannot read the template
to it.

| what | where | read or held by |
|---|---|---|
| width, pins and `gated`; for a footer, its `footer` device and `tile_footer_slices` | `template/sg13g2.yaml`, `cells` | the one place: `tesmo build`, `tesmo pitch`, the fabric and `python3 -m tesmo.template` read it |
| drawing, schematic and Verilog model | `slices/<cell>/layout.py`, `<cell>.cdl`, `<cell>.v` | `tesmo build` draws every folder from its template entry; signoff's lvs and logic |
| function, arcs and latch, for a cell with a signal pin | `tesmo/char/cells.py`, `CELLS` | `tests/test_facts.py`: names, kinds and inputs against the template |
| sign-off | `signoff/tesmo.toml`: `[library] cells`, and a `[[cell]]` entry where the cell needs ports, a fixture or a bench | `tests/test_facts.py`: the list against the template |
| role for `tesmo pg` | `tests/cases/pg_spec_slices.yaml` | `tests/test_facts.py` |
| datasheet row | this document, Built | `tests/test_facts.py` |

Then `make build` writes its GDS and LEF, and the LEF is copied from
`build/lef/` into `lef/`; `make lib-commit` writes its Liberty into `lib/`
and the models' `specify` delays. signoff's rebuilt check compares both
committed folders with a fresh build. A footer slice with
`tile_footer_slices` gets its tile footer in `benches/rated_tile.inc` when
`python3 -m tesmo.template` is run again. A slice placed in the fabric's
tile is also named in `tesmo/layout/fabric.py` (`EDGE`, `FOOTER` or
`GATED`), which takes its pins from the template and its inputs from
`CELLS` (Fabric, The tile).

## Parts built to the reviews' rules

The design reviews set rules for parts before they existed (Design reviews,
each finding with the run that showed it). These parts are built, keep the
rules, and are described in the document named.

| part | rule it keeps | finding | document |
|---|---|---|---|
| the fabric and its tiler (`tesmo build`) | every tile is its own VGND island; a tile's footer slices sit half on each side of its gated slices | DR1, R2.4 | Fabric |
| the bench `tile_bounce` | the bounce is judged on the tile as tiled, extracted with wire resistance: at most 5% of VDD at slow | R2.4 | Fabric, Bounce of the tile as tiled |
| the routed block | VGND is routed with a wide rule (the router's taper near pins stays on `signoff/pending`); a gated output leaves its island only through a clamp enabled by the tile's own ISO_N | R2.2, R2.4 | Routed block |
| `tesmo_cfglat_1` and the bench `cfglat_sleep` | sleep erases the bit, and the tile is rewritten after sleep before its isolation is released; the bench writes, sleeps with D held opposite, wakes, reads, rewrites and reads | case 3 | Slices, tesmo_cfglat_1 beside sg13g2_dlhq_1 |
| the Verilog models of the footers and the latch | a footer model drives VGND 0 in active and x in sleep; the latch model keeps its bit while VGND is 0 or z, makes it x while VGND is x and keeps x until the next write; outputs are x whenever VGND is not 0 | case 3, R2.5 | Plain footers, Verilog model; `tests/test_cfglat_model.py` (write, drowsy, wake and read keep the bit; write, sleep, wake and read give x; the rewrite gives the bit) |

## Descriptions of parts not built yet

These rules come from the design reviews (Design reviews, each finding with
the run that showed it). Each part keeps them when it is built, and each
finding stands in `signoff/pending` until then.

- **tesmo_iso (new slice, first release)** (Design reviews, case 1): Always
  on: NMOS sources on real VSS, no VGND pin. Output = data AND ISO_N
  (clamped to 0 while ISO_N = 0). The gated data input reaches only a PMOS
  in parallel with one that ISO_N = 0 holds on and an NMOS in series with
  one that ISO_N = 0 holds off, so a floating or mid-level input draws no
  crowbar current. ISO_N falls before the driving tile's SLEEP or DROWSY
  rises, and rises only after that tile's footer is on and VGND is back
  under 5% of VDD (after sleep: after the rewrite of case 3). Each tile has
  its own ISO_N; SLEEP never serves as the enable, because at wake-up VGND
  is still high and the clamp output would show a false 1 for 4.46 ns typ,
  7.61 ns slow (Design reviews, R2.2; a figure of the R2 round's own decks,
  which are not in the repository).
- **tesmo pg, rule PG.ISO** (Design reviews, case 1): Every net from a
  tile's gated output to a tile that can be in another mode, and every
  output of the routed block, passes tesmo_iso. PG.ISO: a net driven by a
  gated slice and read by a device outside its VGND island is read only by a
  tesmo_iso data input.
- **tesmo pg, rule PG.TRACK** (Design reviews, R3.2): PG.TRACK judges each
  tesmo instance's own shapes in that instance's frame, because the fabric's
  rows are flipped in turn and the router joins VGND pins with vertical
  Metal2 and with Metal3. VGND that the router draws is judged for no
  Metal1, no contact to a rail and the island's rule width, and the router's
  taper is reported as a length. The clean routed block and the fabric pass;
  a block VGND wire moved onto a Metal1 rail fails.
- **tesmo_rmux4_1** (Design reviews, case 2): D0..D3 connect only to
  transistor gates inside the mux: each data pin enters an input stage on
  VGND before any pass device; no source or drain of any device is on a data
  pin.
- **the ratio (tesmo leak; the tile bench)** (Design reviews, case 2): In
  sleep and drowsy the measured current of a gated slice is its VDD current
  plus the current entering it through every signal pin driven from outside
  its tile. States include unequal data on the mux's inputs (at least the
  selected and one unselected input at opposite values, and the complement).
- **PG.SNEAK** (Design reviews, case 2): Under the sleep and drowsy modes
  every gated net is X. Besides VDD-to-VSS paths, a path between two signal
  pins, or from a signal pin to VDD or VSS, through devices that an X gate
  can turn on is a finding.
- **tesmo_rmux4_1, the datasheet and the study** (Design reviews, case 3):
  Sleep erases the stored bits: after a sleep the tile is rewritten (a full
  frame write) before its outputs are used, and its isolation (case 1) stays
  on until then. Drowsy is the mode that keeps them.
- **Verilog model of tesmo_rmux4_1** (Design reviews, case 3; Design
  reviews, R2.5): As `tesmo_cfglat_1.v`: the bits are kept while VGND is 0
  or z, set to x while VGND is x, and kept x until the next write (G = 1);
  outputs are x whenever VGND is not 0. The multimodal footers' models drive
  VGND 1'bz in drowsy.
- **the retention bench (tesmo_footmm_* and tesmo_cfglat_1)** (Design
  reviews, case 4): The bench hangs the full rated tile (every gated slice
  of one tile, extracted) on VGND, holds D opposite to the stored bit, and
  tests both bits at each corner. It first measures the drowsy VGND
  operating point (a long drowsy interval, or .op with the latch state set
  by .nodeset) and prints it; it wakes only after VGND has reached 99% of
  that value, and prints the VGND at wake and the settle time. The footer's
  rated load is stated with its Liberty entries, and the VGND under ten
  times that load is printed beside.
- **the drowsy view** (Design reviews, case 5; Design reviews, R2.3): The
  multimodal footers add a drowsy view per corner. In it a gated slice
  carries only the current that bypasses the footer and each footer slice
  its own drowsy current at the rated load; the sum check covers a tile of
  each footer kind (case 5's split of the sleeping tile: slices 38.87 pA +
  footer 0.04 pA typ, 95.6 + 8.0 pA slow).
- **tesmo_footmm_hv** (Design reviews, R2.1): In sleep VG is pulled to VSS,
  so that MS is off as well as MD. The lead paper's wiring, where MS2 holds
  VG at VGND in sleep and MS stays on, is drawn beside it for the study
  only: at equal bounce (MD and MS each twice the plain footer's width) its
  sleeping rated tile leaks 1.95 times the plain footer's, ratio 0.221 at
  slow. Both variants are benched at slow.
- **tesmo_footmm_hv, its gates, and PG.SRC per mode** (Design reviews,
  R3.1): MS2's gate is SLEEP and DROWSY, and the VG pull-down MP's gate is
  SLEEP and not DROWSY, both from an always-on gate in the footer slice
  drawn with hv devices. With MS2 on SLEEP alone, MS2 and MP would both
  conduct in sleep and tie VGND to VSS past the footer. tesmo pg judges
  PG.SRC in each mode with a switch-level evaluator: in sleep no path of
  conducting devices joins VGND to VSS, and in active and drowsy only a path
  through MS, MD or a plain footer's device does. The clean multimodal
  footer passes PG.SRC, and a deliberate test patch with MS2's gate on SLEEP
  alone fails it.
- **the user's-block flow (tesmo/flow) and the island's bounce** (Design
  reviews, R3.5): The flow Tcl assigns each VGND island its routing rule.
  The flow mode of tesmo routed extracts each island's resistance and fails
  a bounce at slow above 5% of VDD, footer and wire together; an island
  spread over a region too large for it fails.
