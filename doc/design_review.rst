=========================================================================
Design reviews: DR1 to DR14, R2.1 to R2.5, R3.1 to R3.5, and cases 1 to 6
=========================================================================

The design review of tesmo has four rounds. Each round is named here by
its findings, and the project's documents use these names:

.. list-table::
   :header-rows: 1

   * - round
     - what it read
     - findings
     - where its figures come from
   * - the DR round
     - the whole design, with three readers, each looking for one kind of
       fault (ordinary operation; limits, errors and mode changes; the
       budgets)
     - DR1 to DR14
     - the round's own ngspice runs on the kit's models (tt, 27 C unless
       said)
   * - the R2 round
     - the parts that had changed since the DR round, with one reader
     - R2.1 to R2.5
     - the round's own schematic-level decks on the project's CDL, which
       first reproduced the rated tile as the footer sizing run gives it
       (slow sleep ratio 0.131, bounce 48.4 mV)
   * - the R3 round
     - the parts planned or changed after the R2 round (``tesmo pg`` on the
       slices, the fabric and the routed block, the characteriser's run
       time, the budgets, and the flow for a user's block), with one reader
     - R3.1 to R3.5
     - the round's own arithmetic on the design's figures; it ran no
       simulation
   * - the case round
     - the slices, the ratio and the power-gating checks
     - cases 1 to 6
     - the decks under ``benches/review/``, one schematic-level ngspice run
       for each case (How the case round's runs were made)

The runs of the DR and R2 rounds are not in the repository, so their
figures are restated as the rounds gave them.

Every finding of every round is one row of the table below: the case that
fails, its severity, the fix now in the design, and what covers it. A
finding is covered by a test or run only where that test or run exists and
passes; until then the row of ``signoff/pending`` that stands for it is
named.

Severity is graded from the failing case alone:

.. list-table::
   :header-rows: 1

   * - severity
     - the failing case shows that
   * - high
     - as designed, the silicon would not work or the sign-off could not pass
   * - medium
     - a check or a figure is wrong or missing, while the sign-off can pass
   * - low
     - a document or a budget (area, run time) is wrong

Findings
========

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 26 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A full-width Metal2 VGND pin shorts two tiles' islands wherever two
       slices on different VGND nets abut: in the routed block and in the
       fabric (four tiles a row).
     - high
     - The VGND track stops 0.12 um short of each side; the tiler stitches
       the seams inside a tile and the router joins the pins in a routed
       block; VGND is not in ``library.joined``.
     - Track: template ``vgnd.side_gap`` 0.12 um, refused at 0
       (``tests/test_template_kit.py::test_refused``,
       ``side_gap_zero.yaml``);
       ``tests/test_writer.py::test_vgnd_track_stops_short``;
       VGND is not in ``library.joined`` of ``signoff/tesmo.toml``. The
       routed block (``make block``) has two VGND islands; signoff's routed
       check passes its DRC and LVS, and ``tesmo routed`` holds each
       instance's VGND net to the source netlist (``tests/test_routed.py``:
       one buffer moved to the other island fails). The fabric
       (``tesmo_fabric``) passes LVS against a hierarchical schematic in
       which each of its 16 tiles has its own VGND.
   * - DR2
     - The kit's ngspice ``.spiceinit`` builds its paths from ``$PDK``,
       which is ``sky130A`` on these machines, so the OSDI models fail to
       load.
     - high
     - Makefile and ``.ci/run`` export ``PDK=ihp-sg13g2``; every ngspice
       run folder gets the project's own spiceinit with absolute kit paths
       (``tesmo.spice``).
     - ``tests/test_spice.py::test_op_empty_home``: one operating point
       with an empty HOME and ``PDK=sky130A``.
   * - DR3
     - hv ThickGateOx at the cell edge breaks TGO.b and TGO.e beside the
       kit's fill, decap and tie cells, whose Activ reaches the side; in
       the standard profile a hv finger is at most 0.44 um wide.
     - high
     - Footer profile: ThickGateOx 0.43 um inside all four edges, hv
       fingers 0.92 um from a side, NWell a strip from y = 3.39 over the
       well tie; ``library.abuts`` adds ``sg13g2_fill_1``,
       ``sg13g2_decap_4`` and ``sg13g2_tiehi``.
     - ``signoff run signoff/tesmo.toml``: drc on ``tesmo_foot1_hv`` and
       abutment (every pair and flip of the three slices and the three kit
       cells) pass; signoff's routed check passes the kit's DRC on the
       routed block, where the footers sit beside the kit's cells (Routed
       block, Checks).
   * - DR4
     - A pin moved by one site stays on the Metal1 track grid (0.48 um
       pitch), so a pitch check on the grid alone misses it.
     - medium
     - Every pin of every slice is recorded in the template;
       ``tesmo pitch`` compares each LEF pin with it.
     - Pins recorded in ``template/sg13g2.yaml`` (``cells.*.pins``);
       ``tesmo pitch`` in ``make test`` (``tests/test_pitch.py``: a pin one
       site off and one grid step off both fail); the fault
       ``rbuf_pin_moved`` (X of ``tesmo_rbuf_4`` one site right) is caught
       by it.
   * - DR5
     - No Liberty figure carries a gated slice's sleep or drowsy leakage:
       gated slices have no SLEEP pin and are characterised active.
     - medium
     - Leakage per mode in Liberty, measured in the rated tile; one view
       per mode (case 5) with the footer-dependent part on the footers
       (R2.3).
     - The active and sleep views of both corners in ``lib/`` (Slices,
       Liberty), held to the tile bench by ``tesmo sumcheck``. Open:
       ``plan:part:liberty_per_mode``, for the drowsy view.
   * - DR6
     - Magic's ``ptap`` and ``ntap`` types grow nBuLay (32/0) over the
       whole NWell; NBL.e then fails every NMOS of every slice.
     - high
     - Taps are painted ``psd``/``nsd`` with ``psc``/``nsc``; no slice GDS
       may hold 32/0.
     - ``tests/test_writer.py::test_tap_types_refused_dr6``;
       ``tests/test_build.py::test_no_nbulay_dr6`` reads every built slice
       GDS; ``tests/test_build.py::test_nbulay_refused``.
   * - DR7
     - The kit's lv NMOS leaks more at long L (W = 1 um, Vds = 1.2 V:
       L 0.13 um 26 pA, L 0.5 um 243 pA; hv L 0.45 um 0.04 pA), so a
       long-L lv footer gives a ratio of 0.94 to 0.99.
     - high
     - hv is the fabric's footer kind; each flavour's L comes from the
       Ioff(L) study (lv 0.13 um, hv 0.60 um; Plain footers, The footers'
       L); the lv footers are kept as the comparison study.
     - ``tesmo ioff`` (``benches/ioff_l.sp``);
       ``tests/test_ioff.py::test_dr7_second_simulation`` holds the three
       DR7 figures within a factor of 1.5 (ratios 1.01, 1.00, 1.11). The lv
       rows stay listed: ``tesmo:spec:tile_lv_ratio``,
       ``tesmo:spec:foot1_lv_ioff``.
   * - DR8
     - The MS2-cut fault patched into a footer that the fabric does not
       contain leaves ``tesmo pg`` on the fabric clean, so sign-off's
       ``faults`` check fails.
     - high
     - Every fabric tile uses one hv footer kind; the fault targets
       ``tesmo_footmm_hv``.
     - Open: ``plan:fault:ms2_cut``.
   * - DR9
     - PG.TRACK as first written fails every clean footer: VGND reaches
       MD's drain and MS2's source through Metal1 and Via1.
     - high
     - Via stacks to the footer terminals named in the spec, and tile seam
       stitches, are allowed.
     - Open: ``plan:part:tesmo_pg`` (with its tests: a clean footer
       passes, a Metal1 VGND jog fails).
   * - DR10
     - An lv always-on gate driver alone leaks 0.22 to 0.29 of a small
       slice's twin (66 pA typ, 440 pA slow).
     - high
     - The footer drivers are drawn with ``sg13_hv_pmos`` and
       ``sg13_hv_nmos``.
     - Both footers' drivers are ``sg13_hv_pmos`` 0.50/0.45 and
       ``sg13_hv_nmos`` 0.43/0.45 (their CDL, LVS in sign-off); bench
       ``foot_hv`` prints the 8 drivers' sleep current (``ivdd_pa``:
       0.294 pA typ, 64.1 pA slow, ``signoff sim signoff/tesmo.toml foot_hv
       --corner typ,slow`` at 212ebaa) and the tile ratio that includes
       them (its slow miss: ``tesmo:spec:tile_hv_ratio``).
   * - DR11
     - Holding the gated buffer within 15% of ``sg13g2_buf_4`` needs 24 to
       44 um of hv footer, 53 to 98 um of row in the standard profile.
     - low
     - The footer is sized per tile to a VGND bounce of 5% of VDD at slow;
       the gated penalty is measured against the slice's own twin, and the
       twin against the kit's cell.
     - ``python3 -m tesmo.study.footsize --flavour hv`` (8 slices, 248.4 um);
       spec rows ``foot1_hv_bounce`` (4.43% at slow) and
       ``rbuf_4_twin_delay`` (1.040 at typ, bench ``rbuf_twin``); bench
       ``foot_hv`` prints the gated penalty (``rbuf_4_gated_penalty``:
       2.0% typ, 3.1% slow). The figures are from that command, ``signoff
       sim signoff/tesmo.toml foot_hv --corner typ,slow`` and ``signoff sim
       signoff/tesmo.toml rbuf_twin``, each at 212ebaa.
   * - DR12
     - Kit-sized characterisation (7 x 7 delay, 4 x 4 constraints, about
       10 runs a bisection) is about 5,200 transients, 35 min on 2 cores;
       CI would pass 60 min.
     - low
     - 5 x 5 delay tables and one ngspice session per arc with ``alter``;
       1-D constraints over 3 slews, each point searched by walking inward
       from the undisturbed side to a one-step bracket and narrowing it to
       5 ps with three offsets a run, in at most 20 runs a point, every
       point under way sharing each run's ngspice session (Slices,
       tesmo_cfglat_1 beside sg13g2_dlhq_1); a fault's build rebuilds one
       slice.
     - ``make lib`` prints its time on two workers, and CI prints it
       beside its budget row (R3.4).
   * - DR13
     - A latch's leakage by ``.op`` can settle on a metastable point
       (storage nodes both at 0.93 V, 52 nA against 0.28 nA resolved).
     - medium
     - A state is the inputs plus the stored bits, set by a write
       transient or ``.nodeset``; a storage node between 10% and 90% of
       VDD rejects the result.
     - ``tesmo char`` sets each state's bit by ``.nodeset`` and refuses a
       state whose storage node is between 10% and 90% of VDD, or holds the
       other bit (``tests/test_sequential.py``: 10.5% and 89.5% are
       refused, 9.5% and 90.5% pass, both bits are measured).
   * - DR14
     - With one footer per tile, a per-slice ratio measured with a whole
       footer overstates the slice's share; a tile ratio alone drops the
       per-slice target.
     - medium
     - The per-slice ratio is the slice's own VDD current in the sleeping
       tile over its twin's; the tile ratio is given beside it.
     - Bench ``foot_hv`` prints the tile ratio, and the per-slice ratio of
       ``tesmo_rbuf_4`` is worked from its figures (Plain footers, Per-slice
       ratio of tesmo_rbuf_4): missed at slow. Open:
       ``plan:spec:ratio_gated_slices``.
   * - R2.1
     - The multimodal footer as the lead paper wires it keeps MS on in
       sleep, because MS2 holds VG at VGND. At equal bounce (MD and MS
       each twice the plain footer's width) the sleeping rated tile leaks
       1.95 times the plain footer's: ratio 0.221 at slow (0.154 and 0.288
       by state).
     - high
     - The fabric's ``tesmo_footmm_hv`` pulls VG to VSS in sleep; the
       paper's wiring is kept for the study. The reason of
       ``tesmo:spec:tile_hv_ratio`` no longer counts on the multimodal
       footer.
     - Open: ``plan:review:R2.1``; comes with the multimodal footers, both
       variants benched at slow.
   * - R2.2
     - An isolation clamp enabled by SLEEP opens at wake-up while VGND is
       still high: a false 1 at the clamp output for 4.46 ns typ, 7.61 ns
       slow. After sleep the mux outputs are arbitrary until rewritten.
     - high
     - Each tile has its own isolation enable, ISO_N, asserted before
       SLEEP rises and released after VGND is under 5% of VDD and after
       the rewrite.
     - The routed block: each tile's ISO_N port enables its
       ``sg13g2_and2_1`` clamp, and ``block/tb_isolation.v`` (``tesmo
       isolation``, on the routed netlist in ``make block``) holds the
       clamp outputs at 0 through active, ISO_N low, SLEEP high, SLEEP low,
       ISO_N high; clamps on SLEEP and a missing clamp fail it
       (``tests/test_isolation.py``). Open: ``plan:review:R2.2``; the
       testbench has the kit's zero-delay models, so the wake-up pulse
       waits for the tile-to-tile bench (``plan:bench:tile_to_tile``),
       which wakes a tile with X = 0 and fails on any pulse at the clamp
       output.
   * - R2.3
     - A gated slice's own sleep current follows its tile's footer: one
       ``tesmo_rbuf_4`` at slow draws 81, 151 and 291 pA (A = 0) on 4, 8
       and 16 plain footer slices, so one sleep view is right only for the
       tile it was measured in.
     - medium
     - In the sleep and drowsy views a gated slice carries only the
       current that bypasses the footer, and each footer slice its own off
       current at VGND = VDD; the sum check runs on each footer kind and
       two footer sizes.
     - The characteriser's sleep views and ``tesmo sumcheck`` on the
       rated tile on 8 and 4 ``tesmo_foot1_hv`` slices, both corners.
       Open: ``plan:review:R2.3``, for the multimodal footer's kind.
   * - R2.4
     - The bounce bench joins the footer slices at one node. With the
       Metal2 track (0.40 um, slow sheet resistance) and the 8 footer
       slices in a row at one end of the tile, the bounce is 5.61% of VDD
       at slow against 4.48% lumped (the R2 round's schematic-level
       decks).
     - medium
     - Footers are placed on both sides of the gated slices; the bounce
       bench runs on the tiler's tile extracted with wire resistance; the
       routed block gives VGND a wide routing rule.
     - The fabric's tile has 4 footer slices on each side of its gated
       slices, and the bench ``tile_bounce`` on the tile as tiled,
       extracted with wire resistance, holds 5% at slow: 4.70%, against
       4.43% from the bench ``foot_hv`` with the slices joined at one node
       (Fabric, Bounce of the tile as tiled). The routed block's VGND rule,
       0.80 um on Metal2 to Metal5 (``block/pre_floorplan.tcl``);
       ``tesmo routed`` fails an island without it and reports the length
       at the rule's width. Open: ``plan:review:R2.4``; the router tapers
       to 0.20 um near pins, which is most of what it draws of each island
       in ``make block`` (Routed block, Figures).
   * - R2.5
     - "Bits go to x while VGND is not low" erases the bits in drowsy too,
       against retention in drowsy (case 4's runs keep the bit).
     - medium
     - The Verilog models erase the bits in sleep (VGND x) and keep them
       in drowsy (VGND z).
     - ``tesmo_cfglat_1.v`` and its testbench
       (``tests/test_cfglat_model.py``: write, drowsy, wake, read keeps the
       bit; write, sleep, wake, read gives x; a model that keeps the bit in
       sleep and one that loses it in drowsy both fail). Open:
       ``plan:review:R2.5`` for ``tesmo_rmux4_1``'s model.
   * - R3.1
     - The fabric's multimodal footer pulls VG to VSS in sleep through MP.
       With MS2's gate on SLEEP, MS2 and MP are both on in sleep and tie
       VGND to VSS past the footer. A structural PG.SRC flags the clean
       slice, or passes this bypass if MS2 is named a footer device, and
       PG.SNEAK (VDD to VSS) cannot see it.
     - high
     - MS2's gate is SLEEP and DROWSY, MP's is SLEEP and not DROWSY, both
       from an always-on gate in the footer slice. PG.SRC is judged in each
       mode with a switch-level evaluator: in sleep no path of conducting
       devices joins VGND to VSS, and in active and drowsy only a path
       through MS, MD or a plain footer's device does.
     - Open: ``plan:review:R3.1``. PG.SRC is judged in each mode by
       ``tesmo pg``'s switch-level evaluator (QA commands, ``tesmo pg``;
       ``tests/test_pg.py``: a plain footer whose gate is held on in sleep
       fails). The test that passes the clean multimodal footer and fails a
       deliberate test patch with MS2's gate on SLEEP alone comes with the
       multimodal footers.
   * - R3.2
     - The router joins VGND pins with vertical Metal2 and with Metal3, and
       the fabric's rows are flipped in turn (the track is at y 0.64 to
       1.04 um in row 0, 6.52 to 6.92 um in row 1), so a PG.TRACK with one
       band flags every clean island of the routed block and every second
       row of the fabric.
     - high
     - PG.TRACK judges each tesmo instance's own shapes in that instance's
       frame. VGND that the router draws is judged for no Metal1, no
       contact to a rail and the island's rule width; the router's taper is
       reported as a length.
     - ``tesmo pg``'s PG.TRACK (QA commands, ``tesmo pg``) and its tests in
       ``tests/test_pg.py``: the clean routed block and the fabric with its
       flipped rows pass, a block VGND wire moved onto a Metal1 rail fails
       PG.SRC, and Metal1 VGND drawn in the block fails PG.TRACK. The
       block's slices are fixed in one row per tile (Routed block), so the
       router's taper stays within three pitches of the pins.
   * - R3.3
     - A constraint search whose bracket is seeded from an earlier figure
       can spend four of the six runs it was then allowed finding the
       bracket and end 25 ps wide (``sg13g2_dlhq_1``'s setup moves from
       +46 ps to -72 ps over the slew range), and nothing said what is
       then written.
     - medium
     - Both ends of a seeded bracket are simulated first, and the bracket
       widens geometrically until it straddles the limit. The run count
       follows the bracket's width and the resolution. A search that misses
       its resolution, or a transient that ends unsettled, exits 2 and
       writes nothing.
     - ``tesmo char``'s latch search (Slices, tesmo_cfglat_1 beside
       sg13g2_dlhq_1) and its tests in ``tests/test_sequential.py``: seeds
       outside the contour give the unseeded search's figure, and a search
       that misses its resolution exits 2; ``tests/test_char_settings.py``
       holds an unsettled transient to exit 2.
   * - R3.4
     - The run-time budget summed to CI's 60 minutes for the first release
       alone, with no row for ``tesmo pg`` or for a user's block; ten slice
       kinds project to about 74 minutes on 2 cores.
     - low
     - The budget is sized for ten slice kinds with 10% margin (52 minutes
       in all) and has a row for the QA commands. CI prints each step's
       time beside its budget row, and a step over its row is a listed
       miss.
     - ``.ci/run`` prints each step of ``make test`` beside its row of
       ``.ci/budgets``; a step over its row stands in ``signoff/pending``
       as ``plan:budget:<step>`` with its figure.
   * - R3.5
     - The flow for a user's block set placement regions but no wide rule
       for VGND, and it only reported the island's bounce: 41 um of VGND at
       0.20 um is about 21 ohm, 25 mV (2.3% of VDD at slow) for five
       buffers, on top of a footer sized to fill the 5%.
     - medium
     - The flow's Tcl assigns each VGND island its routing rule. The flow
       mode of ``tesmo routed`` extracts each island's resistance and fails
       a bounce at slow above 5% of VDD, footer and wire together.
     - Open: ``plan:review:R3.5``; comes with ``tesmo/flow``, with its test:
       an island spread over a region too large for it fails.
   * - case 1
     - A sleeping tile's output drifts to a false 1 and a drowsy tile's low
       level is its VGND; awake logic reading it flips (after 160 us typ,
       16.3 us slow) and, held at 0.3 V, leaks 1810 times its figure at
       0 V (typ).
     - high
     - The always-on isolation slice ``tesmo_iso`` stands between every
       gated output and logic in another mode; PG.ISO in ``tesmo pg``; a
       tile-to-tile bench.
     - Open: ``plan:cell:tesmo_iso``, ``plan:part:pg_iso``,
       ``plan:bench:tile_to_tile``.
   * - case 2
     - A sleeping pass-gate mux joins two awake data drivers (101 uA typ,
       55.5 uA slow from D0 to D1), while its ratio of VDD currents passes
       (0.098 at slow).
     - high
     - Mux data pins reach transistor gates only; the ratio counts current
       entering through signal pins, with unequal data in the states;
       PG.SNEAK also finds pin-to-pin paths.
     - Open: ``plan:cell:tesmo_rmux4_1:data_pins``,
       ``plan:spec:ratio_pin_current``, ``plan:part:pg_sneak_pins``.
   * - case 3
     - Sleep erases the configuration bits (after wake each latch holds
       what its D line leaked in, typ and slow), and no model or procedure
       says so.
     - high
     - Sleep erases the bits in the descriptions, the datasheet and the
       Verilog models; a tile is rewritten after wake-up from sleep; a
       bench runs write, sleep, wake, rewrite, read.
     - The bench ``cfglat_sleep`` (rows ``cfglat_1_sleep_loss``,
       ``cfglat_1_rewrite_1``, ``cfglat_1_rewrite_0``,
       ``cfglat_1_wake_vgnd``), the latch's model, the datasheet (Slices,
       tesmo_cfglat_1) and the routed block's testbench, which rewrites the
       latch before ISO_N rises. Open: ``plan:part:verilog_sleep_x`` for
       ``tesmo_rmux4_1``.
   * - case 4
     - The retention bench can pass without reaching drowsy VGND: 50 ns
       after entry VGND is 53.9 mV against 334 mV at its operating point
       (typ), and 99% of it takes 48 us typ.
     - medium
     - The retention bench hangs the full rated tile on VGND, holds D
       opposite to the bit, tests both bits at each corner and wakes only
       after VGND has reached its drowsy operating point.
     - Open: ``plan:bench:retention_rated_tile``, ``plan:spec:retention``,
       ``plan:spec:drowsy_vgnd``.
   * - case 5
     - Liberty leakage double counts: a power tool sums 1041 pA in sleep
       against the tile's 38.9 pA (26.8 times) typ, 5735 against 104 pA
       (55.4 times) slow, and 2.0 times in active.
     - medium
     - One Liberty view per mode and corner; in each a gated slice carries
       its own current and a footer only its own; a sum check against the
       tile bench.
     - ``tesmo sumcheck`` holds the active and sleep views to the tile
       bench: the rated tile on 8 and on 4 ``tesmo_foot1_hv`` slices, both
       corners (Slices, Liberty). Open: ``plan:part:liberty_per_mode``, for
       the drowsy view and its sum.
   * - case 6
     - No lv footer reaches the 0.1 ratio within the 5% bounce (above 0.33
       typ and 0.48 slow at any width that holds it; rated tile 0.96 typ,
       0.98 slow), and both lv footers were in the first release, so no
       release could be cut.
     - high
     - The lv footers leave the release and the fabric and stay as the
       comparison study; every released tile is held to 0.1 at both
       corners; a footer's width lies between what the bounce needs and
       what the ratio allows.
     - ``tests/test_review.py::test_case6_lv_footer_cannot_reach_ratio_hv_can``
       keeps the deck's finding. Open:
       ``plan:release:lv_footers_study_only``,
       ``tesmo:spec:tile_lv_ratio``, ``tesmo:spec:foot1_lv_ioff``.

How the case round's runs were made
===================================

The six cases were found by reading the design and its specification;
nothing was simulated then. Each case was checked here with the shortest
schematic-level ngspice run that would show it: one block, run at both
corners because each deck takes seconds (typ = ``mos_tt``, 1.20 V, 25 C;
slow = ``mos_ss``, 1.08 V, 125 C). Where a case is about leakage at 125 C,
the slow figure is the one that decides and is named so below.

* Decks: ``benches/review/``, one body per case (``caseN_body.inc``) and one
  deck per corner (``caseN_<name>_typ.sp``, ``caseN_<name>_slow.sp``): ngspice
  cannot load two ``.lib`` corners in one session. Each deck prints its
  figures as ``name = value``, the unit in the name (``_pa`` pA, ``_mv`` mV,
  ``_us`` us, ``_v`` V; ngspice prints vector names in lower case).
  One more deck, ``stack_boost_slow.sp`` (body ``stack_boost_body.inc``),
  runs at slow only and gives the two figures of the footer's slow ratio
  that R2.1 does not: the off current of two stacked ``sg13_hv_nmos``
  against one at equal on-resistance (0.922), and the on-resistance with
  2.5 V of gate drive against 1.08 V (3.78 times lower).
* Cells: ``benches/review/review_cells.inc``. ``rv_rbuf_4`` is
  ``slices/tesmo_rbuf_4/tesmo_rbuf_4.cdl`` device for device (ngspice cannot
  read that file's ``M`` lines: the kit's devices are subcircuits; an ``.op``
  run on the CDL stopped with "could not find a valid modelname"). The
  footers follow the foot1 description (one NMOS VGND to VSS, hv always-on
  driver); the latch core, the pass-gate muxes and the LPMS footer are
  stand-ins for parts not built, sized in the decks. Kit cells
  (``sg13g2_inv_1``) are read from the kit's ``sg13g2_stdcell.spice``.
* Pre-layout only: no extracted parasitics. Capacitances that set a time are
  stated in each deck (20 fF on VGND, 5 fF on a tile output).
* Command line (all decks; 84 s in sequence at 212ebaa)::

      sh benches/review/run.sh
      sh benches/review/run.sh benches/review/case6_footer_ratio_slow.sp

  Each deck runs in ``build/review/<deck>/`` with the project's ``.spiceinit``
  (``tesmo.spice``) that the runner writes there (absolute kit paths; ``$PDK``
  is not ``ihp-sg13g2`` on these machines, DR2), ``PDK=ihp-sg13g2``,
  ``OMP_NUM_THREADS=1``, ngspice-45 with the kit's PSP models. The figures are
  copied to ``build/review/<deck>/figures.txt``, and the runner exits 2
  when a deck stops with an error or prints no figure. Every figure below
  comes from those files as ``sh benches/review/run.sh`` wrote them at
  212ebaa; the deck is named with each.

All six cases held. One carried a figure that the runs do not bear out
(case 6's "VGND about 20 mV at equal width"; noted there); its conclusion
still stands. Every case touches a part that is not built, so each
entry ends with the rule for that part's description and its pending rows:
the rules stand in Slices (Parts built to the reviews' rules, and
Descriptions of parts not built yet), the rows in ``signoff/pending``
(under ``plan:``).

Case 1: no isolation between a sleeping or drowsy tile and awake logic
======================================================================

**The case.** A gated slice's output low level is its VGND. When the tile
goes drowsy that level is VGND's operating point, not 0; when it sleeps the
output is held by nothing and drifts up. Logic that stays awake reads it.
Nothing in the design clamps such an output, the tile bench holds one tile,
and PG.SNEAK looks inside one slice. *Power Reduction In Logic Circuits
Using Power Gating For Deep Sub-Micron CMOS VLSI* (section III) names the
same need: the outputs of a powered-off block float and induce crowbar
current in the block they feed, so they are isolated.

**Runs.** ``case1_isolation_typ.sp`` and ``case1_isolation_slow.sp``, in
two parts. Part a: an awake ``sg13g2_inv_1`` (the size of
``tesmo_rbuf_4``'s first stage) with its input held at 0 to 0.3 V. Part b:
``rv_rbuf_4`` with A = 0 (X = 0) on a 2 um hv footer, SLEEP rising at 10 ns,
X driving an awake ``sg13g2_inv_1``.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
   * - a: VDD current, input 0 V
     - 33.9 pA
     - 123 pA
   * - a: input 0.1 / 0.2 / 0.3 V, over input 0 V
     - 7.5 / 113 / 1810
     - 9.3 / 93 / 942
   * - a: VDD current, input 0.3 V
     - 61.3 nA
     - 116 nA
   * - b: X passes 10 / 50 / 90 % of VDD after SLEEP
     - 23 / 157 / 375 us
     - 3.1 / 16 / 33 us
   * - b: awake inverter's output flips (reads a 1)
     - 160 us
     - 16.3 us
   * - b: awake inverter's VDD current, peak on the way
     - 13.5 uA
     - 6.2 uA
   * - b: X and VGND at the end of the run
     - 1.187 V, 1.145 V
     - 1.079 V, 1.029 V

The input of an awake tile held at a drowsy tile's low level leaks 1810
times (typ) its figure at 0 V when that level is 0.3 V; case 4's drowsy
VGND is 0.33 V. A sleeping tile's output rises through mid-supply, where
the reader draws microamperes, and stays at a false 1.

**What the project does.** An isolation slice, always on, between every gated
output and any logic that can be in another mode; asserted before the tile
goes drowsy or to sleep, released after its footer is on again (and, after
sleep, after the rewrite of case 3). A tesmo pg rule that finds a gated net
read across an island boundary without it, and a bench with a sleeping or
drowsy tile driving an awake one. Rows: ``signoff/pending`` (the case round's
block); rule: Slices, Descriptions of parts not built yet.

Case 2: a sleeping pass-gate mux shorts its awake data drivers
==============================================================

**The case.** If the mux's data pins reach pass devices, the select line
that should be 0 is held at VGND by the sleeping tile and rises with it; the
unselected pass gate turns on, and two awake drivers at different levels
are joined through the mux. The current flows pin to pin, so a ratio of VDD
currents does not see it, and PG.SNEAK, which looks for VDD-to-VSS paths
inside one slice, does not either.

**Runs.** ``case2_mux_sleep_typ.sp`` and ``case2_mux_sleep_slow.sp``: the
first level of a 4:1 mux (the level that shows the short), D0 = 1 and D1 = 0
from awake ``sg13g2_inv_1`` drivers, bit selecting D0, the select chain on
VGND, 2 um hv footer, each beside its ungated twin. Three topologies: NMOS
pass gates (n), transmission gates (t), and data pins into gated input
inverters with the pass gates behind them (b).

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
   * - VGND; the unselected select line S0 (should be 0)
     - 1.160 V; 1.185 V
     - 1.024 V; 1.079 V
   * - n: current from D0 through the mux to D1
     - 101 uA
     - 55.5 uA
   * - n: ratio of VDD currents only
     - 0.125
     - 0.098
   * - n: ratio counting the current into the D0 pin
     - 3.96e5
     - 3.55e4
   * - t: current from D0 to D1
     - 100 uA
     - 55.5 uA
   * - b: current into the D0 pin
     - 0.0004 pA
     - 0.0003 pA
   * - b: ratio counting pin current
     - 0.054
     - 0.015

At the slow corner the NMOS pass-gate mux passes the 0.1 ratio (0.098)
while it draws 55 uA from the data drivers. With the data pins on gates
only, the pin current is gone and the ratio with pins counted is 0.054 and
0.015.

**What the project does.** ``tesmo_rmux4_1``'s description: D0..D3 reach
transistor gates only. The ratio (``tesmo leak``, the tile bench) counts
current entering through signal pins, with unequal data in the states.
PG.SNEAK also looks for paths between pins of a sleeping or drowsy slice, with
every gated net at X. Rows: ``signoff/pending`` (the case round's block); rule:
Slices, Descriptions of parts not built yet.

Case 3: sleep erases the configuration bits, and nothing says so
================================================================

**The case.** In a sleeping foot1 tile the latches' ground rises towards
VDD; the bit is not held, while the design's models and procedures treated the
tile as configured on wake. The lead paper, *Low leakage power gating
technique for subnanometer CMOS circuits*, calls plain power gating state
destructive (section 1) and keeps data only in the drowsy mode (section 3);
*Comparative Study of Different Modes for Reducing Leakage and Dynamic Power
through Layout Implementation* (section III) says the same of the sleep
approach.

**Runs.** ``case3_latch_sleep_typ.sp`` (sleep 2 ms) and
``case3_latch_sleep_slow.sp`` (200 us): gated latch cores (cross-coupled
pair, transmission-gate write, output inverter) on a 2 um hv footer, 20 fF on
VGND. Each core starts holding the opposite bit, is written at 2 ns, then
sleeps; D is held opposite to the bit (two cores) or at the bit (two more);
one core on real VSS stays awake.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
   * - written 1, D then 0: Q / QN 1 ns before wake
     - 1.015 / 1.200 V
     - 0.907 / 1.080 V
   * - written 0, D then 1: Q / QN 1 ns before wake
     - 1.198 / 1.200 V
     - 1.079 / 1.079 V
   * - read after wake (written 1 / written 0, D opposite)
     - 0 / 1
     - 0 / 1
   * - D kept at the bit: nodes before wake (bit 1: Q / QN)
     - 1.198 / 1.200 V
     - 1.079 / 1.079 V
   * - D kept at the bit: read after wake (bit 1 / bit 0)
     - 1 / 0
     - 1 / 0
   * - awake reference, written 1, D then 0
     - 1
     - 1

Both bits are lost at both corners. After wake each latch holds what its
data line leaked into it: the stored value only where D still carried it.
Even then the latch held nothing during sleep: for bit 1 the two storage
nodes sat within 1.2 mV (typ) and 0.6 mV (slow) of each other, for bit 0 the
low node sat at 85% (typ) and 84% (slow) of VDD, and by DR13's
rule a storage node between 10% and 90% of VDD is no stored bit.

**What the project does.** ``tesmo_cfglat_1``'s datasheet states that
sleep loses the bit and the tile is rewritten after it; its Verilog model
makes the bit x in sleep; the bench ``benches/cfglat_sleep.sp`` runs write,
sleep, wake, read, rewrite and read in the rated tile. In that bench the
drawn latch does not hold what its D line leaked in: after 2 ms of sleep
both storage nodes sit above 90% of VDD whichever bit was written, and the
value it wakes to changed with the integration settings, so the bench judges
the storage pair at the end of sleep and the rewrite, not the value read
after wake (Slices, tesmo_cfglat_1). ``tesmo_rmux4_1`` keeps the same rules
when it is drawn (``signoff/pending``, the case round's block).

Case 4: the retention bench can pass without reaching drowsy VGND
=================================================================

**The case.** In drowsy mode the LPMS footer's MS works as a diode-connected
clamp, and VGND climbs to where the gated logic's leakage meets the clamp's
current. How high, and how fast, depend on the load hung on VGND. The
retention bench as first described does not fix the load, the D input or the
interval, so a short interval or a light load tests a VGND far below the real
one. The lead paper estimates drowsy power over 50 ns after the switch
(section 5.3).

**Runs.** ``case4_drowsy_settle_typ.sp`` (drowsy 10 ms) and
``case4_drowsy_settle_slow.sp`` (1 ms): ``rv_footmm_hv`` (MD, MS 4 um hv,
MS1, MS2; a stand-in) under four ``rv_rbuf_4`` and two latch cores (bits 1
and 0, D opposite), 20 fF on VGND; the same footer under ten times the
buffer load beside it.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
   * - VGND 50 ns after entering drowsy
     - 53.9 mV
     - 51.0 mV
   * - VGND at the end of the interval (its operating point)
     - 334 mV
     - 325 mV
   * - time to 50 / 90 / 99 % of it
     - 12 / 33 / 48 us
     - 1.9 / 4.8 / 7.2 us
   * - VGND under ten times the load; shift
     - 402 mV; +68 mV
     - 420 mV; +95 mV
   * - bits after wake, both loads
     - kept
     - kept

A wake-up 50 ns after entry tests VGND at one sixth of its operating value;
the settle is slowest at typ, not at slow; a tenfold load moves VGND by 95
mV at 125 C (the case said at least 79 mV). The stand-in latch kept its bits
here; that says nothing yet about the drawn latch under the rated tile.

**What the project does.** The retention bench's description fixes the full
rated tile on VGND, D held opposite to the stored bit, both bits at each
corner, and a wake-up only after VGND has reached its drowsy operating point
(measured by the bench and printed with the VGND at wake). Rows:
``signoff/pending`` (the case round's block); rule: Slices, Descriptions of
parts not built yet.

Case 5: Liberty leakage double counts in every mode
===================================================

**The case.** The Liberty convention written after DR5 gives gated slices
their active leakage and puts a tile's sleep and drowsy figures on its footer,
measured with the tile's slices attached. Gated slices have no SLEEP pin, so
a power tool adds their active figure in every mode; in active mode the
footer's own entry, measured with the slices attached, adds the slices once
more.

**Runs.** ``case5_liberty_sum_typ.sp`` and ``case5_liberty_sum_slow.sp``:
four ``rv_rbuf_4`` on one 24 um hv footer, each buffer and the driver on its
own VDD source, active and sleeping.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
   * - tile, sleeping (the footer's sleep entry as first proposed)
     - 38.9 pA
     - 104 pA
   * - what a tool sums in sleep (slices active + footer)
     - 1041 pA (26.8x)
     - 5735 pA (55.4x)
   * - tile, active; what a tool sums in active
     - 1002 pA; 2004 pA (2.0x)
     - 5634 pA; 11265 pA (2.0x)
   * - per-mode view, sleep: slices' own + footer's own
     - 38.87 + 0.04 pA
     - 95.6 + 8.0 pA

**What the project does.** One Liberty view per mode and corner; in each, a
gated slice carries its own current in that mode, measured in the rated tile,
and a footer only its own. R2.3 narrowed this for the sleep and drowsy
views, because a gated slice's sleep current follows its tile's footer: there
a gated slice carries only the current that bypasses the footer, and each
footer slice its own off current at VGND = VDD. Rows: ``signoff/pending``
(the case round's block); rule: Slices, Descriptions of parts not built yet.

Case 6: the lv footers cannot reach 0.1, so the first release cannot be cut
===========================================================================

**The case.** The lowest lv NMOS leakage per um is at the shortest L, which
is the gated pull-downs' own device; longer L leaks more (DR7). A footer
that holds VGND bounce to 5% must conduct about as well as the pull-downs,
so it leaks about as much as they do, and the ratio cannot fall near 0.1;
both lv footers are in the first release and in the fabric, and no release
is cut while a ratio row is pending. The lead paper shows the sleep
transistor's threshold as the lever (section 5.7); SG13G2 offers no higher
threshold lv device, only ``sg13_hv_nmos``.

**Runs.** ``case6_footer_ratio_typ.sp`` and ``case6_footer_ratio_slow.sp``:
device figures per um; one ``rv_rbuf_4`` (pull-down width 3.70 um) on each
footer, sleeping, ratio = VDD current over the ungated twin's, mean of A = 0
and A = 1 (worst state beside), footer driver included; the active VGND
bounce of the same buffer with X falling into 20 fF; and a rated tile of
four buffers on the footer widths the foot1 schematics carried in the work
tree at this run (hv 30.26 um, lv 69.3 um at L 0.13 um).

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
   * - Ioff per um: lv L 0.13 / lv L 0.5 / hv L 0.45 um
     - 23.9 / 219 / 0.038 pA
     - 176 / 3080 / 4.3 pA
   * - Ioff over on-conductance: lv L 0.13 / 0.25 / 0.5 / 5 um
     - 0.017 / 0.11 / 0.38 / 2.1 pA/uS
     - 0.20 / 2.4 / 9.6 / 57 pA/uS
   * - Ioff over on-conductance: hv L 0.45 um
     - 0.00018 pA/uS
     - 0.045 pA/uS
   * - ratio, lv L 0.13: 3.70 um / 7.40 um
     - 0.33 / 0.55
     - 0.48 / 0.77
   * - ratio, lv L 0.5: 3.70 um / 7.40 um
     - 0.94 / 0.98
     - 0.99 / 1.00
   * - ratio, hv L 0.45: 3.70 / 24 / 48 um
     - 0.033 / 0.034 / 0.035
     - 0.022 / 0.065 / 0.106
   * - ratio, worst state, hv 24 / 48 um
     - 0.065 / 0.066
     - 0.084 / 0.139
   * - bounce, % of VDD: lv L 0.13 at 3.70 / 7.40 um
     - 7.1 / 3.7
     - 6.8 / 3.5
   * - bounce, % of VDD: hv at 3.70 / 24 / 48 um
     - 27.7 / 7.8 / 4.3
     - 30.3 / 9.6 / 5.4
   * - rated tile of four buffers: hv 30.26 um / lv 69.3 um
     - 0.033 / 0.96
     - 0.023 / 0.98

The best lv footer (L 0.13 um) needs more than 3.70 um to hold the bounce
under 5%; at 7.40 um, which holds it, it gives 0.55 (typ) and 0.77 (slow),
and between the two widths the ratio lies between those figures and 0.33 and
0.48. Long L is worse at every width; the lv footer of the rated tile gives
0.96 and 0.98. The case's
"VGND about 20 mV at equal width" holds for L 0.5 um (16 to 24 mV typ), not
for L 0.13 um, where VGND rises to 0.31 to 0.78 V because only part of the
pull-down width is off; the ratio there is 0.33 and 0.48, and the
conclusion stands. The hv footer meets 0.1 at every width to 24 um; at
48 um, the width one buffer switching alone needs to come near 5% at slow,
it misses (0.106, worst state 0.139). At typ the hv ratio has a floor of
about 0.03 that no footer removes: 19.1 of the 19.3 pA the sleeping buffer
draws with A = 0 leaves by the A pin (gate current of the first stage's
PMOS, held on by A = 0).

**What the project does.** Decided: ``tesmo_foot1_lv`` and ``tesmo_footmm_lv``
leave the released library and the fabric and stay as the comparison study
(their benches and the study); each tile of the fabric uses one hv footer
kind, today ``tesmo_foot1_hv`` (Fabric, The tile); every released tile is
held to 0.1 at both corners. The release's cell list is not built yet, so
until then the lv ratio rows stay on ``signoff/pending`` as expected misses,
and so does ``plan:release:lv_footers_study_only``: the case is still
open. And a footer's
width is at least what the tile's worst switching event needs for the bounce
and at most what the ratio allows, the tile bench showing both at slow; a tile
where the two cross is split or its switching bounded. Rows:
``signoff/pending`` (the case round's block); rule: Slices, Descriptions of
parts not built yet.
