# tesmo

tesmo is a cell library and a set of power-gating QA decks for IHP SG13G2.
It draws pitch-matched, power-gated slices for eFPGA fabric (routing
buffers, configuration latches, routing muxes, and the footers that gate
them) on the kit's `CoreSite` rows, and it ships the checks that such a
fabric needs beside the kit's own: net-aware power-gating rules, pitch
checks, LVS and leakage. Layout is Magic Tcl written by Python and run with
`magic -dnull -noconsole`.

## Two commands

On a fresh machine with the tools below, from the repository's root:

    make          # set-up, every slice through Magic (GDS, LEF), Liberty, and signoff run
    make test     # set-up, build, Liberty, the project's tests and checks, and signoff run, whole

Both install the Python packages tesmo imports (PyYAML, klayout, pytest)
first and run tesmo from the checkout (`PYTHONPATH`); `pip install .` gives
the `tesmo` command for use elsewhere. CI runs `.ci/run`, which checks the
tools, installs the Python packages and calls `make test`.

`make lib` characterises the extracted cells at typ and slow on two
workers and prints its time; `make lib-commit` copies the Liberty files to
`lib/` and rewrites the models' `specify` delays after a change that moves
them.

## Tools it needs

- Magic 8.3 (layout, GDS, LEF, extraction), Netgen (LVS), KLayout 0.30
  (DRC, the implant step, the template's measuring script), ngspice 45 with
  the kit's OSDI models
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

    template/sg13g2.yaml   the row template: rails, taps, wells, the VGND track, every pin
    tesmo/                 the package: cli, template, magic/ (Tcl writer, footer drawing), build,
                           spice (the ngspice runner), ioff (the Ioff(L) study), footsize (footer sizing),
                           char/ (characteriser, Liberty writer and reader, sum check, specify writer)
    slices/<cell>/         layout.py (generator), <cell>.cdl (schematic), <cell>.v (model)
    benches/               ngspice decks: footer benches, the twin against sg13g2_buf_4, Ioff(L),
                           footer sizing, the tile in each mode (sum check); benches/review/ the
                           review decks
    lef/                   committed LEF, as `tesmo build` writes it (signoff compares it with build/)
    lib/                   committed Liberty, active and sleep views per corner, as `tesmo char` writes it
    signoff/               tesmo.toml, tesmo.limits.toml, pending
    tests/                 pytest; cases/ (inputs written here), fixtures/, faults/
    doc/                   template.md, slices.md (datasheet), footers.md, design_review.rst (the
                           review findings, their severity and what covers each)

Other commands: `tesmo char` (Liberty; see Slices, section Liberty),
`tesmo sumcheck` (one tile's cells summed in each mode view against the tile
bench), `tesmo specify` (the models' delays from Liberty), `tesmo ioff` (the
Ioff(L) study that chooses the footers' L), `python3 -m tesmo.footsize
--flavour hv` (the footer sizing run), `sh benches/review/run.sh` (the review
decks).

`tesmo build slices/` writes `build/tcl/<cell>.tcl`, runs Magic per slice
in its own run folder, and leaves `build/gds/<cell>.gds`,
`build/mag/<cell>.mag` and `build/lef/<cell>.lef`. GDS, extraction output
and waveforms are never committed.
