# Edels: Magic Tcl layout primitives, proved on a bootstrapped sampler

A library of parameterised Magic Tcl layout primitives for SKY130 (sky130A), each drawing its own layout from
layers and emitting its own SPICE subcircuit from the same parameters, so that receiver teams stop redrawing
switches, capacitor arrays, pairs, mirrors, guard rings and tubs. The library is proved on one real block: the
differential, bottom-plate-sampled, bootstrapped sample-and-hold (`sampler`) of a sub-sampling receiver at 1.2 V.

Built so far: `switch` (MOS switch with per-side half-size dummies) and `caparray` (common-centroid MIM array
with a dummy ring), three parameter sets each (`prims/sets.tcl`). Everything else the plan names is listed, a
row each, in `signoff/pending`.

## Commands

    make          # make views (every test cell's layout and netlist, from source), then signoff run signoff/sampler.toml
    make test     # the project's own tests (tclsh tests/run.tcl; last line `N passed, N failed`), then make

`make views` alone builds `build/mag/CELL.mag` (Magic in batch) and `build/spice/CELL.spice` (tclsh).
Nothing in build/ is committed.

## Tools the project needs

- `signoff`, the project's sign-off: `signoff run signoff/sampler.toml` judges DRC (Magic's full rules and the
  kit's KLayout deck), LVS (netgen), extraction and the specification. Only a last line `SIGNOFF PASS` is
  signed off; `SIGNOFF OPEN` means every failing item stands in `signoff/pending`, the one list of what is unmet.
- Magic 8.3, netgen, ngspice, openvaf, tclsh 8.6 with tcllib; the sky130A kit under `$PDK_ROOT`.
- `.ci/run` checks these, installs tcllib from Debian if it is absent, runs `make test` with an empty HOME and
  prints `signoff/pending` whole.

## Layout of the repository

    prims/     rules.tcl (sky130 numbers by rule name), paint.tcl, one file a primitive, sets.tcl, build.tcl, netlist.tcl
    signoff/   sampler.toml, the two locked limits files (copied unchanged), pending
    tests/     run.tcl (tcltest), *.test, cases/, fixtures/, faults/ (deliberate test bugs, as patches)
    docs/      review.md (design-review findings and what covers each), attempts/

The plan is the project's architecture document (sections 1 to 10); its design review is kept as docs/review.md.
