# Design review findings and what answers them

The first design review of the plan (one round, three readers) raised DR1 to
DR14. Each row names the test or run that answers the finding in this
repository now, or the step of the plan (section 11) that will. "Answered"
stands only where that test or run exists and passes in CI.

| id | finding, in short | answered by | state |
|---|---|---|---|
| DR1 | a full-width Metal2 VGND pin shorts two islands where slices on different VGND nets abut | template `vgnd.side_gap` = 0.12 um (the loader refuses 0); `tests/test_writer.py::test_vgnd_track_stops_short`; VGND is not in `library.joined` of `signoff/tesmo.toml`. The routed block with two VGND nets and fabric LVS against the 16-island CDL come with steps 2 and 3 | track: answered; block and fabric: open (`tesmo:routed`, `plan:part:fabric`) |
| DR2 | the kit's `.spiceinit` reads `$PDK`, which is `sky130A` here | `tesmo/spice.py` writes the project's spiceinit per run folder; `tests/test_spice.py` runs one operating point with an empty HOME and `PDK=sky130A` in the environment; Makefile and `.ci/run` export `PDK=ihp-sg13g2` | answered |
| DR3 | hv ThickGateOx at the cell edge breaks TGO.b/TGO.e beside the kit's fill, decap and tie cells | footer profile in `template/sg13g2.yaml` (ThickGateOx 0.43 um inside all four edges; hv fingers 0.92 um from a side; NWell strip from 3.39); `library.abuts` lists `sg13g2_fill_1`, `sg13g2_decap_4`, `sg13g2_tiehi`; `signoff run signoff/tesmo.toml` items drc/tesmo_foot1_hv and abutment (every pair and flip of the three slices and the three kit cells) pass | answered |
| DR4 | a pin moved by one site stays on the track grid, so a grid-only pitch check misses it | every pin of every slice is in `template/sg13g2.yaml` (`cells.*.pins`); `tesmo pitch` and the pin-moved fault come with step 3 | pins recorded; check open (`plan:part:tesmo_pitch`, `plan:fault:pin_moved_one_site`) |
| DR5 | no Liberty figure carries a gated slice's sleep or drowsy leakage | footer `leakage_power` per mode with a rated load, step 2; see also the second review's case 5 in `doc/design_review.rst` | open (`tesmo:liberty`, `plan:part:tesmo_char`) |
| DR6 | Magic's `ptap`/`ntap` types grow nBuLay over the NWell; NBL.e then fails every NMOS | the writer refuses `ptap`, `ntap`, `ptapc`, `ntapc` (`tests/test_writer.py::test_tap_types_refused_dr6`); `tests/test_build.py::test_no_nbulay_dr6` reads every built slice GDS; `tesmo build` fails on a GDS that holds 32/0 (`test_nbulay_refused`) | answered |
| DR7 | the kit's lv NMOS leaks more at long L | `tesmo ioff` (`tesmo/ioff.py`, `benches/ioff_l.sp`): Ioff(L) and Ron(L), typ and slow; `tests/test_ioff.py` compares its 27 C values at L = 0.13 and 0.5 um and hv L = 0.45 um with DR7's within a factor of 1.5 (ratios 1.01, 1.00, 1.11). The sweep chose lv L = 0.13 um (not a long L) and hv L = 0.60 um; `docs/footers.md` | answered; the lv ratio rows stay listed (`tesmo:spec:tile_lv_ratio`, `tesmo:spec:foot1_lv_ioff`) |
| DR8 | the MS2-cut fault in a footer the fabric lacks leaves `tesmo pg` clean | fabric rows use the hv footers; the fault targets `tesmo_footmm_hv`, step 6 and 7 | open (`plan:fault:ms2_cut`) |
| DR9 | PG.TRACK as written fails every clean footer | the rule's allowance for via stacks to named footer terminals and seam stitches, with its two tests, step 7 | open (`plan:part:tesmo_pg`) |
| DR10 | an lv always-on driver leaks a quarter of a small slice's twin | both footers' drivers are `sg13_hv_pmos` 0.50/0.45 and `sg13_hv_nmos` 0.43/0.45 (`slices/tesmo_foot1_*/tesmo_foot1_*.cdl`, LVS in signoff); bench `foot_hv` prints the 8 drivers' sleep current (`ivdd_pa`: 0.29 pA typ, 64 pA slow) and the tile ratio that includes them (`tile_ratio`) | answered for the drivers; the tile ratio misses at slow (`tesmo:spec:tile_hv_ratio`) |
| DR11 | holding the gated buffer within 15% of `sg13g2_buf_4` needs 24 to 44 um of hv footer | footer sized to the 5% VGND bounce at slow (`python3 -m tesmo.footsize --flavour hv`: 8 slices, 248 um); spec rows `foot1_hv_bounce` (4.43% at slow) and `rbuf_4_twin_delay` (twin 1.040 of `sg13g2_buf_4` at typ, bench `rbuf_twin`); the gated penalty is printed by bench `foot_hv` (`penalty_pct`, row `rbuf_4_gated_penalty`: 2.0% typ, 3.1% slow) | answered |
| DR12 | kit-sized characterisation does not fit CI's hour | 5 x 5 grids, 1-D constraints, secant search, one session per arc (step 2); `make lib` time in CI's log | open (`plan:spec:make_lib_time`) |
| DR13 | a latch's `.op` can settle on a metastable point | states set by a write transient or `.nodeset`; a storage node between 10% and 90% of VDD rejects the result (step 4, with its test) | open (`plan:cell:tesmo_cfglat_1`) |
| DR14 | a per-slice ratio with a whole footer overstates the slice's share | per-slice ratio from the slice's own VDD current in the sleeping tile; tile ratio beside it (step 7) | open (`plan:spec:ratio_gated_slices`) |
