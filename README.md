# Edels

Edels is a library of parameterised Magic Tcl layout primitives for SKY130 (sky130A). Each primitive draws its
layout from layers and writes its SPICE subcircuit from the same parameters, so that the layout and the netlist
always describe the same devices. The library is proved on one block, the differential, bottom-plate sampled,
bootstrapped sample-and-hold (`sampler`) of a sub-sampling receiver at 1.2 V.

## Getting started

Two commands run the project from its root:

| command | what it does | time here |
|---|---|---|
| `make` | the main job: builds every netlist and layout (`make views`), then runs `signoff run signoff/sampler.toml`, whose last line is the verdict | 31 minutes with `-j 6` |
| `make test` | the project's own tests (`tclsh tests/run.tcl`, last line `N passed, N failed`), then `make ringcheck`, `make primcheck`, `make symmetry` and `make` | 34 minutes with `-j 6` |

Both need Magic 8.3, netgen, ngspice, openvaf, tclsh 8.6 with tcllib, the sky130A PDK under `$PDK_ROOT` and
`signoff` on the PATH (see Tools). signoff uses the cores that `SIGNOFF_FLAGS` gives it (for example
`make SIGNOFF_FLAGS="-j 8"`). Only a last line `SIGNOFF PASS` is signed off, and `signoff/pending` lists what is
still unmet. The times were taken within `taskset -c 2-7 .ci/run` (6 cores of an 8-core machine; `.ci/run` passes
`-j` with the cores it may use) on a clean clone of commit 398b6e5, while another run used the other two cores.
signoff's spec took 938 s and its faults 916 s, because every bench runs on the sampler's R+C extraction. The
longest single bench run is the noise bench, 677 s, and one sfdr run takes about 120 s.

## Primitives

Every primitive lives in one file, `prims/NAME.tcl`, in the namespace `prim::NAME`. It provides `defaults`,
`check` (which refuses an illegal parameter set with a clear error), `netlist` (pure Tcl) and `draw` (Magic
commands into the current cell). Every device and contact is painted from layers, and no device generator or cell
of the kit is used. The sky130 numbers that the generators need are kept in `prims/rules.tcl` under the names of
their rules.

| primitive | what it draws | ports, in order |
|---|---|---|
| `switch` | nfet_01v8_lvt, or pfet_01v8_lvt at L of 0.35 um or more, with a half-size charge-injection dummy on either side | `a b g gn body` |
| `caparray` | cap_mim_m3_1 units of at least 2 x 2 um, one or more capacitors in common centroid, in a ring of dummy units | `t1 b1 ... tN bN dum` |
| `pair` | matched differential pair, interleaved in common centroid, common source, end dummies | `g1 g2 d1 d2 s body` |
| `mirror` | current mirror with an integer ratio, diode-connected reference, interleaved in common centroid, end dummies | `ref out s body` |
| `pring` | closed P+ tap ring, strapped on li and metal1 | `d g s body`, or `body` with no device |
| `nring` | closed N+ tap ring in an n-well that also covers its opening, strapped on li and metal1 | `d g s body`, or `body` with no device |
| `dnwtub` | deep n-well tub with its n-well ring and N+ tap, and an isolated p-well with its P+ tap | `d g s pwell ring`, or `pwell ring` with no device |

MOS devices are drawn with a gate length of an even number of 5 nm grid steps, because each gate contact is
centred on its finger. Every emitted MOS line carries `ad`, `as`, `pd` and `ps` (um^2 and um) of the diffusion as
drawn: a region between two fingers goes half to each, and the perimeter includes the gate edge, as the kit's
models take it (permod 1) and as Magic extracts it.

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
| `caps` | | number of capacitors, 1 or more |
| `units` | | units per capacitor, even |
| `w`, `l` | um | side of one unit's capm |

Each unit and its image through the array's centre belong to one capacitor, so every capacitor has its centroid
at the centre of the array. Rows come in pairs around a routing channel. Each capacitor has its own lane in every
channel, with its top plate on metal4 over its bottom plate on metal2. A shield lane on `dum` on metal2 and metal4
separates the lanes of two capacitors, and a shield trunk their trunks, because the coupling between two bottom
plates counts twice in a differential held gain while the coupling to the shield counts once. In a row that holds
every capacitor equally often, each capacitor's units stand together, so that two capacitors' bottom plates meet
once a row. The dummy units have both plates tied to `dum`.

### pair and mirror

| parameter | unit | pair | mirror |
|---|---|---|---|
| `flavour` | | `nfet` or `pfet` | `nfet` or `pfet` |
| `w` | um | total width of each device | total width of the reference |
| `l` | um | channel length | channel length |
| `nf` | | fingers of each device, a multiple of 4 | fingers of the reference, even |
| `ratio` | | | output fingers over reference fingers, a whole number |

Both are drawn on one diffusion row. The fingers of each device come in groups of two around a shared drain, with
the common source on the regions between groups, and the order of the groups is symmetric about the middle of the
row, so that the devices share one centroid. The mirror needs nf/2 or the ratio to be even for such an order. An
end dummy at each end of the row has its gate and both diffusions on `s`, so that LVS drops it as a shorted
device. Each cell has its own body tap strip.

### pring, nring and dnwtub

| parameter | unit | meaning |
|---|---|---|
| `inner_width`, `inner_height` | um | clear opening inside the tap band (for dnwtub, inside the P+ loop) |
| `ring_width` | um | width of the tap band of pring and nring, at least 0.25 um |
| `device` | | `none`, or `{w W l L}` for one test transistor at the centre whose body is the ring or the p-well |

A ring or tub needs a device in its test cell because LVS compares devices. The test transistor has no tap of its
own, so the ring (or the p-well tap of the tub) ties its body. In the tub the n-well ring reaches 1.03 um inside
and 0.40 um outside the deep n-well edge. Each ring primitive also provides `around`, which draws the ring round a
given box with a clearance of 0.28 um (met1.3b, the wide-metal1 spacing), and the MOS test cells are built inside
such a ring.

### Parameter sets

Each primitive is built at three sets in `prims/sets.tcl`, and each set is a cell of `signoff/sampler.toml`.
The third column names the ring drawn round the test cell.

| set | parameters | ring |
|---|---|---|
| `switch_min` | nfet, w 0.84 um, l 0.15 um, 1 finger, a dummy on each side | pring |
| `switch_mid` | nfet, w 4.52 um, l 0.15 um, 4 fingers, a dummy on each side (S2 as sized) | pring |
| `switch_max` | pfet, w 16 um, l 0.35 um, 8 fingers, a dummy on side a only | nring |
| `caparray_min` | 1 capacitor of 2 units of 2.0 x 2.0 um | |
| `caparray_mid` | 2 capacitors of 4 units of 2.59 x 2.59 um, 60 fF each (the holding capacitors) | |
| `caparray_max` | 4 capacitors of 4 units of 4.0 x 4.0 um | |
| `pair_min` | nfet, w 1.68 um, l 0.15 um, 4 fingers a device | pring |
| `pair_mid` | pfet, w 4 um, l 0.35 um, 4 fingers a device (comparator preamp) | nring |
| `pair_max` | nfet, w 24 um, l 0.3 um, 16 fingers a device | pring |
| `mirror_min` | nfet, w 0.84 um, l 0.15 um, 2 fingers, ratio 2 | pring |
| `mirror_mid` | pfet, w 4 um, l 1 um, 4 fingers, ratio 2 (comparator tail) | nring |
| `mirror_max` | nfet, w 8 um, l 1 um, 8 fingers, ratio 4 | pring |
| `pring_min` | opening 1.325 x 2.74 um, band 0.25 um, nfet 0.42 / 0.15 um | |
| `pring_mid` | opening 20 x 12 um, band 0.5 um, nfet 1 / 0.15 um | |
| `pring_max` | opening 28 x 40 um, band 3.5 um, nfet 5 / 0.5 um | |
| `nring_min` | opening 1.525 x 2.74 um, band 0.25 um, pfet 0.42 / 0.35 um | |
| `nring_mid` | opening 16 x 10 um, band 0.5 um, pfet 2 / 0.35 um | |
| `nring_max` | opening 28 x 36 um, band 3.5 um, pfet 5 / 1 um | |
| `dnwtub_min` | opening 1.27 x 2.46 um, nfet 0.42 / 0.15 um | |
| `dnwtub_mid` | opening 1.27 x 10.04 um, nfet 8 / 0.15 um (S1 as sized, in its tub) | |
| `dnwtub_max` | opening 30.21 x 30.21 um, nfet 2 / 0.5 um | |

## Sampler sizes

The sizes of the sampler are set by hand sizing in Tcl (`sizing/`) and kept in `sampler/params.tcl`, which the
primitive netlists and the layout read. `doc/sizing.rst` gives every figure beside its second simulation and is
generated by `make sizing`.

| parameter | value | reason |
|---|---|---|
| `vcm` | 0.2 V | the highest common mode at which S2, with at most 0.8 of the track resistance, leaves a held gain of 0.76 at ff and the low MIM corner |
| `s1` | nfet 8.0 / 0.15 um, 1 finger, in its tub | its share of the track resistance at the boosted gate-source voltage, ss and fs, 1.08 V, -40 C |
| `s2` | nfet 4.52 / 0.15 um, 4 fingers, half-size dummies both sides | its share of the track resistance (0.8) at vdd - vcm with vsb = vcm |
| `s3` | nfet 1.0 / 0.15 um | six time constants of the top-plate reset between the reset phase's rise and the read 5 ns into hold, at ss and fs, -40 C, with the extracted top-plate wiring |
| `hold` | 2 x 4 units of 2.59 um, 60 fF a side | the kT/C budget |
| `boot` | 4 units of 7.0 um, 409 fF in each bootstrapped switch | the least ratio C_B / C_P at which S1 meets its resistance at 1.08 V, with C_P of the extracted bootswitch |
| `tub` | opening 1.27 x 10.04 um | S1 in its deep n-well tub |
| `precharge`, `pass` | pfet 14.0 / 0.5 um in 2 fingers and 2.0 / 0.35 um | the bootstrap loop, the precharge scaled with the boot capacitor |
| `pulldown`, `discharge`, `follow` | nfet 1.0, 4.5 and 1.0 / 0.15 um | the bootstrap loop, the pull-down scaled with S1's gate and the discharge with the boot capacitor |
| `inv_*`, `nor_*`, `drive_*` | nfet 1.5 or 3.0 / 0.15 um, pfet 4.5 or 9.0 / 0.35 um | the clock-phase gates, sized for the wiring of the drawn phase nets |

The sizing reads the device data in `tests/cases/devices.txt`, which `make devices` writes by running the
operating-point deck `tests/cases/devices.sp` at the five process corners. Each figure is the worst of ss and fs at
-40 C and 1.08 V, because the kit's fs section gives nfet_01v8_lvt its slowest threshold. The track bandwidth is
sized for 1.26 GHz, a margin of 1.26 on the specification, into the holding capacitor at each case's own MIM corner
(high at ss, nominal at fs). This is the former margin of 1.5 at the nominal MIM carried to the high corner. With
1.5 at the nominal MIM, fs would need a wider S2 and no common mode would leave a held gain of 0.76. The held gain
is sized at ff, -40 C and 85 C, where the kit's low MIM corner makes each holding capacitor 49.8 fF while the wiring
does not scale. The MIM model's parameters at each corner are read from the kit's library under `$PDK_ROOT`, and the
holding array's wiring from `signoff extract` of caparray_mid. `sizing/hold.tcl` adds a routing allowance of 2.5 fF
on each output for about 30 um of metal2 to S2 and the cell edge. The metal4 pad that Magic counts through the capm is taken off the extracted wiring between the plates,
because the MIM model already holds it. The held gain must reach 0.76, 0.01 over the project's held_gain row, and S2
takes the greatest share of the track resistance, up to 0.8, that meets it.

The output wiring budget is the greatest capacitance from each output to ground that the layout may add to the
holding array and S2 before the held gain falls to 0.75 at ff. `doc/sizing.rst` gives it at -40 C and 85 C (about
3.4 fF), and test `heldgain-budget-ff_hot` runs the sfdr bench at ff_hot with that capacitance on each output of
the schematic with the extracted holding array. In the extracted sampler S2's own metal2 lines put 2.7 fF on each
output and the routing about 1.6 fF, so the held gain misses its row at ff (doc/attempts/held_gain.rst). Magic gives
S2's b-side dummy, whose drain and source are one net, only its drain junction under "rc" (0.49 of the drawn
0.98 um^2), which makes the extracted held gain 0.0055 larger in magnitude at tt than the drawn junctions would
(`tclsh sizing/heldgain.tcl`).

## Sampler

The sampler is drawn as a schematic first, in hand-written SPICE: `sampler/sampler.spice`,
`sampler/bootswitch.spice` and `sampler/phases.spice`. Every device in them is an instance of a subcircuit that a
primitive writes from the sizes in `sampler/params.tcl` (`sampler_s1`, `sampler_s2`, `sampler_hold`, `sampler_boot`
and so on), so that a layout built from the same primitives can match it in LVS. `make views` writes
`build/spice/sampler.spice`, `build/spice/bootswitch.spice` and `build/spice/phases.spice`, each holding those
subcircuits and the schematics (`sampler/netlist.tcl`). No cell holds a source, a controlled source or a
behavioural element.

| port | function |
|---|---|
| `vinp`, `vinn` | differential input, common mode at `vcm`, 0.6 Vppd full scale |
| `vcm` | common mode of the input and of the bottom plates, driven from outside at 0.2 V |
| `clk` | rail-to-rail clock: high tracks, the falling edge samples, low holds |
| `voutp`, `voutn` | the bottom plates of the holding capacitors; in hold `voutp - voutn` is the negated input sample times C_H / (C_H + C_bottom) |
| `vdd`, `vss` | 1.08 to 1.32 V supply, and ground (also the substrate) |

Each side has a bootstrapped input switch S1 (`bootswitch`) from its input to the top plate of its holding
capacitor, a bottom-plate switch S2 from the bottom plate to `vcm`, and a top-plate reset S3 from the top plate to
`vcm`. The two holding capacitors share one common-centroid array. S2's half-size dummies take the complement of
its gate phase. S3 ties each top plate to `vcm` in hold, which sets the held common mode. Joining the two top
plates to each other instead leaves the common mode to the charge that S1's falling gate puts on them, which lowered
it well below `vcm` (design review record, W-16).

`bootswitch` holds S1 in its deep n-well tub with the p-well at the input, its boot capacitor (a one-capacitor
`caparray`) and the loop that precharges the capacitor to `vdd` in hold and puts it between S1's input and gate in
track. The loop's pfets sit with their bodies on the capacitor's top plate.

All phases are made inside the block from `clk` by static CMOS gates built from `switch` instances without
dummies, in the subcircuit `phases` (ports `clk`, `early`, `earlyb`, `hold`, `reset`, `vdd`, `vss`), which the
sampler instances once.

| net | high during | made by | drives |
|---|---|---|---|
| `clkb` | hold | inverter from `clk` | the track gate |
| `track` | track, once `resetd` has fallen | NOR of `clkb` and `resetd` | the delay line `track1`, `track2` |
| `early` | track, falling two stages after `track` | driver from `track1` | S2's gates |
| `earlyb` | hold | driver from `early` | S2's dummies |
| `hold` | hold, rising one stage after `early` falls | driver from `track2` | both bootstrap loops |
| `reset` | hold, once `track5` has fallen | NOR of `clk` and `track5`, three stages after `hold` | S3's gates |
| `resetd` | `reset` two stages later | inverters from `reset` | the track gate |

At the falling clock edge S2 opens first, S1 second (its gate is pulled down through the loop, which is slower
than an inverter stage) and S3 closes last. At the rising edge S3 opens before S2 and S1 close.

## Layout

`sampler/layout.tcl` (Magic Tcl) draws `bootswitch`, `phases` and `sampler`. Each device is a subcell that its
primitive's own draw procedure writes from `sampler/params.tcl`, under the name of its subcircuit (`sampler_s1`,
`sampler_precharge` and so on), and each guard ring is a subcell drawn by the ring's `around` procedure. The script
reads the instances and nets from the cell's schematic and adds only wires, vias and labels. Signal wiring runs on
metal2 and above: metal2 from each port line of a switch to its riser, metal3 risers and metal4 trunks. Body taps
are joined on metal1 to their ring. The ports are labelled on metal at the cell edge in the order of the
subcircuit.

| cell | plan | ports |
|---|---|---|
| `bootswitch` | boot capacitor on the left, its lanes at the height of `ct`; precharge and pass pfets in an nring on `ct`; pulldown, discharge and follow nfets in a pring on `vss`; S1 in its tub on the right; a channel of trunks above the row | `in` on the top edge, `out` on the right edge at S1's source, `hold`, `vdd` and `vss` on the right edge |
| `phases` | pfets in an nring on `vdd` over a channel of trunks, nfets in a pring on `vss` below it, each gate's pfet over its nfet, in the order of the delay line, with a gap in both rows near the middle | `clk` on the left edge, `early`, `earlyb`, `hold` and `reset` on the bottom edge in the gap, `vdd` on the top edge, `vss` on the bottom edge |
| `sampler` | `phases` on the vertical centre line with a bootswitch on each side; the holding array turned a quarter to the left under `phases`, so that its two lanes run down the centre line, the top plates leaving upwards and the bottom plates downwards; both S2 under the array in one pring; each S3 in its own pring beside its top plate's wire | `vinp`, `vinn`, `clk` and `vdd` on the top edge, `voutp`, `voutn`, `vcm` and `vss` on the bottom edge |

The sampler measures 178.96 x 72.60 um (12992 um^2 by signoff, commit 8ef0437), of which the two bootswitches take
2124 um^2 each and phases 1352 um^2. The two halves of the sampler are drawn by one procedure, the right half through a mirror about the centre line,
so that the bootswitches, S2, S3 and every wire of a differential pair are mirror images on the same layers.
The four phase nets leave `phases` on its bottom edge within 1.05 um of the centre line and split there into
mirror-image trunks. The supply rails and `hold` run straight between the bootswitches' inner pins, under `phases`.
Each output runs on metal2 from its lane to S2 and down beside S2 to the bottom edge, and no phase net crosses it.
`vcm` crosses between the halves above the array, under the reset trunk.

Every net that a deck probes is labelled in the sampler's top cell, because under a layout fault signoff maps only
top-cell labels. `make probes` writes the list, `sampler/probed.txt`, from the decks (`benches/probes.tcl`), and
the layout labels each entry: a net of the sampler on its own wire, a net inside a block (`xbootp.g`) as
`xbootp_g` on a patch of metal over the block's label.

`make views` writes `build/mag/bootswitch.mag`, `phases.mag` and `sampler.mag` with their subcells. A layout is
opened in Magic with the kit's set-up, from the repository's root:

```
magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc -d XR build/mag/sampler.mag
```

A cell is drawn alone with `CELL=phases OUT=build/mag magic -dnull -noconsole -rcfile
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc sampler/layout.tcl </dev/null`; the sampler reads the two blocks
from `build/mag`, so they are drawn first. The script refuses a cell it does not draw. The three cells are judged by
signoff's drc, lvs and pex with parasitics "rc", by `make ringcheck` and by `make primcheck`. `make symmetry` runs
`checks/symmetry.tcl` on signoff's extraction of the sampler: it prints the wiring capacitance of each differential
pair of nets and the coupling of each phase net onto each output side by side, and fails when the two sides of a
pair differ by more than 2 %. `doc/layout.rst` gives the sizes and the figures read back from the extractions.

## Benches

The benches in `benches/` are plain ngspice decks that instantiate `sampler` as
`xdut vinp vinn vcm clk voutp voutn vdd 0 sampler`, are fed from `{vdd}` and print each figure as `name = number`.
signoff supplies the models, the temperature and the netlist. The control block of every transient bench ends with
its stress probes, generated from the sampler's netlist by `make stress` (`benches/stress.tcl`, committed with its
output) and placed between two comment lines that are not edited by hand. They measure the greatest voltage over
the run across each pair of terminals of every device, each pair in one element of a vector and named in a
comment line above it, and print the greatest as `vstress_v` with the number of its pair. The probes stand in
the deck's own text because signoff maps schematic net names onto the extracted netlist only there. A probe that
finds no vector prints `stress: error` lines in place of `vstress_v`.

| bench | stimulus | prints |
|---|---|---|
| `track` | four clock cycles, then clk held high and a 10 mV differential step at 170 ns | `bw_hz` = 0.35 / t_10-90 of the differential voltage across the holding capacitors, `vstress_v` |
| `sfdr` | 4 + 64 cycles at 25 MHz, 0.6 Vppd at 44.140625 MHz (113/64 fs) | `idd_ua`, `vstress_v`; its post script `sfdr.tcl` prints `sfdr_db`, `sfdr_early_db`, `sfdr_late_db`, `held_gain` and `skew_ps` |
| `startup` | vdd ramped from 0 in 100 ns with clk running, both inputs at vcm, 20 cycles from 0 V (uic) | `vstress_v`; its post script `startup.tcl` prints `t_boot_ns` |
| `droop` | +full scale sampled at 140 ns, the input stepped to -full scale 2 ns later | `droop_mv`, the change of `voutp - voutn` from 6 ns to 26 ns into hold, and `vstress_v` |
| `pedestal` | both inputs at vcm | `ped_mv`, `voutp - voutn` 5 ns into the second hold, and `vstress_v` |
| `noise` | a trnoise source in series with each input, both at vcm, and a 20 mV differential square wave at fs/2, 4 + 128 cycles | `vstress_v`; its post script `noise.tcl` prints `vn_uv` (referred to the input) with `vn_low_uv` and `vn_high_uv`, `vn_output_uv` and `noise_gain` |

`sfdr.tcl` reads the waveforms that the deck writes to `sfdr.txt` in the run folder, and the input frequency that
the deck prints from its source to `sfdr_fin.txt` as `fin_hz`. It reads each held sample 5 ns after the falling edge
and 1 ns before the next rising edge, takes the SFDR of each set of 64 from a 64-point DFT (DC left out) and prints
the worse as `sfdr_db`. The bin at fs/2 holds the whole power of its tone, unlike the others, so its power is
halved. The fundamental's bin is the alias of the input frequency at the rate of the measured falling edges, bin 15
for 113/64 fs. The script fails if the frequency is missing or garbled, if its alias lies more than 1e-4 of a bin
from a bin (the tone would leak) or on DC or fs/2, and if another bin of either set holds as much power as the
fundamental's. `held_gain` is the least-squares slope of the 5 ns samples against the input difference at the
falling edge. `skew_ps` is the least, over the 64 edges and both sides, of the time at which S1 turns off minus the
time at which S2 turns off. A switch is off once its gate minus the lower of its drain and source falls below its
threshold at its body bias, read from `tests/cases/devices.txt` at the run's process and temperature. The project's
own row `held_gain` in `signoff/sampler.toml` bounds the held gain to -1.00 to -0.75.

`startup.tcl` reads S1's gate-source voltage on both sides (`v(xdut.xbootp.g) - v(vinp)` and the n side's) 1 ns
before each falling clock edge, at the end of a track phase, together with the time at which vdd reaches its final
value, which the deck measures and writes on every row. Only the readings taken after that time count. A cycle
starts at its rising edge, and `t_boot_ns` is the time from the supply's end to the start of the first cycle from
which every reading lies within 1 % of the last, the later of the two sides (0 where that cycle began on the ramp).
The script fails on fewer than five readings after the supply settles, on a last reading that is not positive, on a
run whose last five readings are not within 0.1 % of the last, and on a run that is still drifting. A run is taken
as drifting when the least-squares slope of its last five readings, carried on for as many cycles as the run has
after the supply settled, would move the reading by more than 1 % of the last.

The boot capacitor is recharged to vdd within each hold phase, so the gate reaches its final level in the first
track phase after the supply settles. `t_boot_ns` reads 20.000 (the rising edge at 120 ns) at each of the seven
short-form corners on the schematic (`signoff sim signoff/sampler.toml startup --schematic`, short form, commit
a5d01d7), with every reading after the supply within 0.06 % of the last. The figure resolves settling in whole
cycles only. Test `startup-bench-tt` compares it at tt with a hand estimate of the precharge and the final readings
with S1's boosted level in the track bench.

The droop window starts 1 ns after the held outputs become valid, 5 ns into hold, so that the top plates'
settling to vcm is not read as droop, and the hold of the bench lasts 27 ns to hold the 20 ns window. The bench
declares `as_printed = ["droop_mv"]` because honest droop is microvolts, and `[spice] options` set gmin to 1e-15
with reltol 1e-4 and vntol 1e-7 for every bench.

The pedestal row runs its bench over 40 fixed-seed mismatch samples at tt and 1.08 V. With no mismatch the
schematic gives no pedestal, because both sides are alike.

The noise bench stands in for the switches' thermal noise, which a transient does not simulate. Each trnoise source
has the density of the switches' noise in track referred to its input, 7.8447e-18 V^2/Hz, from a `.noise` run of
the static track case at tt and 16.85 C (`tests/cases/noise_static.sp`). trnoise joins its samples with straight
lines, so its density falls as sinc^4(f T) with its 100 ps step T and carries only 0.39 of the noise that the
track bandwidth passes. The factor `noise_shape` (2.596) raises its power to the `.noise` integral, and
`tests/noise.test` recomputes both numbers. A known input of +/-10 mV on each side, whose sign changes from one
sample to the next, is added to vcm, and its edges fall 10 ns after each read. `noise.tcl` reads the held
differential samples 5 ns into each hold and the known input at each falling edge. It fits the held gain and the
mean by least squares against the known input, and prints the gain as `noise_gain` and the standard deviation of
what remains as `vn_output_uv`. `vn_uv` is that deviation divided by the magnitude of the gain, so it is referred
to the input and compares directly with 2kT/C. Its 95 % interval comes from the chi-square distribution with
N - 2 degrees of freedom, because the mean and the gain are fitted, and is widened by the gain's own error, which
is about 0.1 % of the gain. The script fails when the known input does not alternate, moves during a track phase
or leaves the gain's standard error above a tenth of the gain. Only the track-phase noise of S1 and S2 is
modelled. The reset noise of S3 and the noise of the bootstrap loops during hold are left out.

## Guard-ring rule

Extraction cannot see a missing guard ring, because the other taps still tie the substrate and the wells.
`checks/ringcheck.tcl` (Magic Tcl) reads a flattened layout and requires the innermost closed loop of tap round
every nfet outside a deep n-well tub to be P+ tap and the innermost round every pfet to be N+ tap. That loop must
hold no device of the other kind, and an nfet in a tub counts as such a device. An nfet wholly over a tub is exempt
from the rule for itself, and the isolated p-well of every tub must lie inside a closed loop of N+ tap. A loop is
one opening of one connected shape of tap, so a ring with a bar across it forms two loops. It is closed when no path
through area free of that shape, including a gap of one grid step or a join at a corner only, leads from the device
to the outside of the layout. The innermost loop is the one of least area. A ring round a whole block therefore
cannot stand in for a deleted inner ring, because an nfet left in an outer P+ ring that also holds a pfet is a miss
on the nfet. Two loops that both enclose a device are nested unless P+ and N+ paint overlap, which Magic cannot save
because both lie on its active plane, and loops of equal least area must then all be right. On a miss it prints
`ringcheck: guard ring missing around DEVICE` with the device type and its lower-left corner in um, for every miss,
and exits 1. It exits 2 on a missing, empty, garbled or unreadable layout. It saves the flattened layout in a folder
that tcllib's `fileutil::maketempdir` makes, and exits 2 when Magic cannot load tcllib. It does not check that a
ring is tied to a net, and the p-well of a tub is satisfied by any enclosing N+ loop, however far away.

## Primitive rule

A block is drawn from primitive instances, wires and labels only. `checks/primcheck.tcl` (Magic Tcl, run with
`MAG=path/to/cell.mag` like the ring check) reads the saved layout of the block and its subcells. The top cell may
hold paint on poly, li, metal1 to metal5, their contacts and vias, fill and marks that draw no mask. Any other
type of the kit is a device layer: diffusion and tap of every kind with their contacts, transistors and
varactors (poly across diffusion is saved as a transistor), resistors, diodes, MIM layers and their contacts, and
every well including n-well and deep n-well. The check prints one line for each connected shape of a device layer
in the top cell, `primcheck: device layer LAYER painted in the top cell of CELL at (x, y) um`, where the point is
the lower-left corner of the shape's bounding box and the lines are sorted by x, then y, then layer. A top cell
without a subcell gives `primcheck: CELL has no subcell and is not built from primitives`. A subcell is taken as a
primitive when its own top holds device paint. A subcell without any is taken as a block and judged the same way
in turn, and one that holds neither devices nor subcells gives `primcheck: subcell CHILD of CELL is not a primitive
(no device and no subcell)`. Any of these exits 1. A pass prints `primcheck: CELL passed (N subcells)`, counting
the uses in the top cell, and exits 0. A missing, empty or garbled file, a missing or garbled subcell, a layer that
the kit does not have, or MAG unset exits 2 with `primcheck: cannot read ...`. The check does not look inside a
primitive, so a device painted in a subcell of its own making, or a kit cell placed as a subcell, passes it.

## Commands

| command | what it does |
|---|---|
| `make views` | builds `build/mag/CELL.mag` (Magic in batch) and `build/spice/CELL.spice` (tclsh) for every set, the netlists of `sampler`, `bootswitch` and `phases`, and the layouts `build/mag/bootswitch.mag`, `phases.mag` and `sampler.mag` with their subcells |
| `make stress` | writes the stress probes into every deck of `benches/` from the sampler's netlist |
| `make probes` | writes `sampler/probed.txt`, the nets that the decks probe, which the sampler's layout labels in its top cell |
| `make symmetry` | extracts the sampler with signoff and runs `checks/symmetry.tcl` on it |
| `make ringcheck` | runs `checks/ringcheck.tcl` on every primitive test cell and on the bootswitch, phases and sampler layouts (`make ringcheck RINGCHECK_CELLS=pring_mid` runs it on the cells named) |
| `make primcheck` | runs `checks/primcheck.tcl` on the bootswitch, phases and sampler layouts in `build/mag/` and exits with the worst status |
| `make sizing` | extracts switch_mid, dnwtub_mid, caparray_mid and bootswitch, runs the hand sizing and its second simulations, and writes `doc/sizing.rst` |
| `make devices` | runs the device-data deck at the five corners and writes `tests/cases/devices.txt` |
| `make` | `make views`, then `signoff run signoff/sampler.toml` |
| `make test` | `make views`, the project's tests (`tclsh tests/run.tcl`, last line `N passed, N failed`), then `make ringcheck`, `make primcheck`, `make symmetry` and `make` |
| `tclsh tests/run.tcl tests/NAME.test` | runs one test file (several may be named, and any argument that does not end in `.test` is a pattern of test names, as in `tclsh tests/run.tcl 'sizing-*' tests/sizing.test`) |

`tests/run.tcl` runs as many test files at once as `nproc` gives, or as `TEST_JOBS` sets (`TEST_JOBS=2`), each
in a separate tclsh process with a scratch folder under `$TMPDIR`, which `KEEP_TEST_DIR` keeps. The output of a
file is printed as one block when the file ends, followed by a line with its counts and its time in seconds. Each
file passes when run alone after `make views`. A test that reads signoff's extraction of a cell calls
`extracted CELL` (`tests/helpers.tcl`), which runs `signoff extract` when `build/extracted/CELL.spice` is missing
or older than the cell's layout or netlist. The files share the lock file `build/extract.lock` for that, so that
no two of them extract at the same time. A lock left by a process that has ended fails the test that finds it,
and the file must then be removed by hand. On the 8-core machine the tests alone took 88 s with `TEST_JOBS=4`,
and 184 s with `TEST_JOBS=2` under `taskset -c 0,1`, on a clean clone of commit a093f30 after `make views`.

A failing test whose name stands in `tests/misses.txt` is printed as a listed miss and does not fail the run.
A listed name that did not fail is noted only in a run of every file without a pattern. Any other failure, a test
file that does not load or whose process ends without its result line, or a run with no test makes
`tests/run.tcl` exit non-zero. Nothing in `build/` is committed. `.ci/run` checks the tools, installs tcllib
from Debian when it is absent, runs `make test` with an empty HOME and prints `signoff/pending` whole.

## Tools

The project needs Magic 8.3, netgen, ngspice, openvaf, tclsh 8.6 with tcllib, the sky130A kit under `$PDK_ROOT`,
and `signoff`, the sign-off tool. `signoff run signoff/sampler.toml` judges DRC (Magic's full rules and the kit's
KLayout deck), LVS (netgen), extraction and the specification. Only a last line `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, the one list of what is unmet.

## Repository

| folder | contents |
|---|---|
| `prims/` | the primitives, their shared code (`mosrow.tcl`, `guardring.tcl`), `rules.tcl`, `sets.tcl`, and the build scripts `build.tcl` and `netlist.tcl` |
| `checks/` | `ringcheck.tcl`, `primcheck.tcl`, `symmetry.tcl`, and `parasitics.tcl` (the reader of extracted capacitors that symmetry and the sizing share) |
| `sizing/` | the hand sizing (`ron.tcl`, `bootcap.tcl`, `ktc.tcl`), the device model, the second simulations, the read-back of the extracted bootswitch (`boosted.tcl`) and `report.tcl` |
| `sampler/` | `params.tcl` (the chosen sizes), the schematics `sampler.spice`, `bootswitch.spice` and `phases.spice`, `netlist.tcl`, `layout.tcl` (the layouts of bootswitch, phases and sampler) and `probed.txt` (generated by `make probes`) |
| `signoff/` | `sampler.toml`, the two locked limits files (copied unchanged) and `pending` |
| `benches/` | the sampler's benches, their post scripts, the generator of their stress probes (rules in `benches/README.md`) and `probes.tcl`, which lists the nets they probe |
| `tests/` | `run.tcl` (tcltest), `*.test`, `cases/`, `fixtures/`, and `faults/` (deliberate test bugs as patches) |
| `doc/` | `design_review.rst` (the design-review record), `sizing.rst` (generated), `layout.rst` (the layouts' figures) and `attempts/` |
