# Edels

Edels is a library of parameterised Magic Tcl layout primitives for SKY130 (sky130A). Each primitive draws its
layout from layers and writes its SPICE subcircuit from the same parameters, so that the layout and the netlist
always describe the same devices. The library is proved on one block, the differential, bottom-plate sampled,
bootstrapped sample-and-hold (`sampler`) of a sub-sampling receiver at 1.2 V.

## Primitives

Every primitive lives in one file, `prims/NAME.tcl`, in the namespace `prim::NAME`. It provides `defaults`,
`check` (which refuses an illegal parameter set with a clear error), `netlist` (pure Tcl) and `draw` (Magic
commands into the current cell). Every device and contact is painted from layers, and no device generator or cell
of the kit is used. The sky130 numbers that the generators need are kept in `prims/rules.tcl` under the names of
their rules.

| primitive | device | ports, in order |
|---|---|---|
| `switch` | nfet_01v8_lvt, or pfet_01v8_lvt at L of 0.35 um or more, with a half-size charge-injection dummy on either side | `a b g gn body` |
| `caparray` | cap_mim_m3_1 units of at least 2 x 2 um, two or more capacitors in common centroid, in a ring of dummy units | `t1 b1 ... tN bN dum` |

### switch

| parameter | unit | meaning |
|---|---|---|
| `flavour` | | `nfet` or `pfet` |
| `w` | um | total channel width, each finger w/nf wide |
| `l` | um | channel length |
| `nf` | | number of gate fingers |
| `dummies` | | `{a N b N}`, a half-size dummy on side a and on side b, N = 0 or 1 |

A dummy has half the width and the full length of the switch. Its drain and source are tied to its side's node
and its gate to `gn`, the complementary phase, so that it takes back the channel charge that the switch leaves on
that side as it opens. The dummies are given per side because only the dummy on the high-impedance side matters
for charge injection. The buses of nodes a and b, the gate line and the gn line run on metal2, and the body tap
strip runs along the bottom of the cell.

### caparray

| parameter | unit | meaning |
|---|---|---|
| `caps` | | number of capacitors, 2 or more |
| `units` | | units per capacitor, even |
| `w`, `l` | um | side of one unit's capm |

Each unit and its image through the array's centre belong to one capacitor, so every capacitor has its centroid
at the centre of the array. Rows come in pairs around a routing channel. Each capacitor has its own lane in every
channel, with its top plate on metal4 over its bottom plate on metal2. The dummy units have both plates tied to
`dum`.

### Parameter sets

Each primitive is built at three sets in `prims/sets.tcl`, and each set is a cell of `signoff/sampler.toml`.

| set | parameters |
|---|---|
| `switch_min` | nfet, w 0.84 um, l 0.15 um, 1 finger, a dummy on each side |
| `switch_mid` | nfet, w 6 um, l 0.15 um, 4 fingers, a dummy on each side (about the size of S2) |
| `switch_max` | pfet, w 16 um, l 0.35 um, 8 fingers, a dummy on side a only |
| `caparray_min` | 2 capacitors of 2 units of 2.0 x 2.0 um |
| `caparray_mid` | 2 capacitors of 4 units of 2.59 x 2.59 um, 60 fF each (the holding capacitors) |
| `caparray_max` | 4 capacitors of 4 units of 4.0 x 4.0 um |

## Commands

| command | what it does |
|---|---|
| `make views` | builds `build/mag/CELL.mag` (Magic in batch) and `build/spice/CELL.spice` (tclsh) for every set |
| `make` | `make views`, then `signoff run signoff/sampler.toml` |
| `make test` | the project's tests (`tclsh tests/run.tcl`, last line `N passed, N failed`), then `make` |

Nothing in `build/` is committed. `.ci/run` checks the tools, installs tcllib from Debian when it is absent, runs
`make test` with an empty HOME and prints `signoff/pending` whole.

## Tools

The project needs Magic 8.3, netgen, ngspice, openvaf, tclsh 8.6 with tcllib, the sky130A kit under `$PDK_ROOT`,
and `signoff`, the sign-off tool. `signoff run signoff/sampler.toml` judges DRC (Magic's full rules and the kit's
KLayout deck), LVS (netgen), extraction and the specification. Only a last line `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, the one list of what is unmet.

## Repository

| folder | contents |
|---|---|
| `prims/` | the primitives, `rules.tcl`, `sets.tcl`, and the build scripts `build.tcl` and `netlist.tcl` |
| `signoff/` | `sampler.toml`, the two locked limits files (copied unchanged) and `pending` |
| `benches/` | the sampler's benches (rules in `benches/README.md`) |
| `tests/` | `run.tcl` (tcltest), `*.test`, `cases/`, `fixtures/`, and `faults/` (deliberate test bugs as patches) |
| `doc/` | `design_review.rst` (the design-review record) and `attempts/` |
