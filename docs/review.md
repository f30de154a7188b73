# Design review: findings and what covers each

The first review's findings (DR-1 to DR-10) are those of the design review of the first release's plan; the
second review's cases (R2-1, R2-2) came with issue 6, found by reading the plan and the specification. Each row
names the test or run that covers the finding and its state now. "Open" means the part is not built yet; its
row stands in signoff/pending.

| id | finding, in short | test or run that covers it | state |
|---|---|---|---|
| DR-1 | At a mid-rail common mode S2 and S3 cannot switch; every switch must be sized at its own Vgs and Vsb at ss/sf, 1.08 V, -40 C | ron.tcl's per-switch Ron against an ngspice DC sweep of each drawn switch at its own bias; track and sfdr benches at ss_cold and sf_cold after extraction | open (issue 4; todo:sizing:ron, todo:bench:track, todo:bench:sfdr) |
| DR-2 | Honest droop of microvolts reads as a missing unit prefix; a floating node's operating point nets leakage to zero; default gmin is as large as the leakage | droop bench with `as_printed = ["droop_mv"]`, gmin <= 1e-15; cross-check with b and t held by DC sources | open (todo:bench:droop) |
| DR-3 | One `signoff sim --samples 500` cannot give a per-sample yield, and runs droop at 27 C | `make yield` per bench and chunk of 50 seeds, paired by seed; its tests on a planted failing sample in both orders and a missing run folder | open (todo:yield:500) |
| DR-4 | The boot capacitor swings every half cycle, so "within 1 % of final" never holds | startup bench reads one phase point a cycle; a test with a planted slow ramp | open (todo:bench:startup) |
| DR-5 | idd from ngspice is negative and a wrong sign passes; vn as rms includes DC and offset | idd_ua = -mean(i(vdd)) x 1e6 against f C V by hand; vn as standard deviation against .noise | open (todo:bench:sfdr, todo:bench:noise) |
| DR-6 | A fixed-Vt skew reads late and a swapped phase order could print positive skew | skew from each switch's Vt at its body bias; a test with phases swapped on purpose must print negative skew | open (todo:bench:sfdr) |
| DR-7 | Faults without a build entry test the old layout; `build = "make"` recurses; `dummy_removed` needs per-side dummies | `switch` takes dummies per side (`dummies {a N b N}`, each 0 or 1): tests switch-check-dummy-2, switch-check-dummy-2-other-side, switch-check-dummy-one-count, switch-netlist-* (each side's dummy at exactly half the width, drain and source on its side, gate on gn); every [[fault]] has `build = "make views"` (gate_via_open now) | per-side dummies: done (tests/switch.test); faults check: gate_via_open in signoff/sampler.toml, the other three open (todo:fault:*) |
| DR-8 | A row unmet only in the full form, keyed sampler:spec:ROW, makes the short run fail | full-form-only rows keyed `sampler-full:spec:ROW`; .ci/run prints the whole pending file | open until the first full-form run (todo:run:full_form); .ci/run prints signoff/pending whole: done |
| DR-9 | The CI budget left out the fault re-runs, rebuilds, LVS of every cell, the KLayout deck and the tests; recounted 70 to 90 core-minutes | each issue times `.ci/run` and `signoff run -j 2` and records the minutes in its closing note | done for issue 2 (minutes in its closing note); repeats with every issue |
| DR-10 | A large boot-cap ratio hides the planted `boot_cap_fifth` fault | boot-cap ratio from bootcap.tcl's own criteria; signoff's faults check on boot_cap_fifth at every short-form corner | open (issue 4; todo:sizing:bootcap, todo:fault:boot_cap_fifth) |
| R2-1 | No row or bench checks that the held output equals the sampled input: 60 fF of parasitic on each output halves the gain, and crossed outputs pass every row | tests/cases/review2_held_gain.sp (ideal switches): held gain -0.5 with 60 fF on each output, -1 without (tests review2-case1-*); the rule for sfdr.tcl (signed held gain, printed at every corner, bounded) in benches/README.md | case holds for the plan; fix open with the sfdr bench (todo:bench:held_gain) |
| R2-2 | SFDR read 19 ns into hold never checks the planned 5 ns settling of S3 | tests/cases/review2_settling.sp (ideal switches, S3 time constant 3 ns): -0.1217 V at 5 ns against -0.1497 V at 19 ns, as exp(-t/3 ns) says (test review2-case2-read-at-5ns); the rule (outputs valid from 5 ns; read at 5 and 19 ns; the worse SFDR reported) in benches/README.md | case holds for the plan; fix open with the sfdr bench (todo:bench:sfdr_5ns) |

## Weaknesses found while building, not findings of a review

| what | seen in | state |
|---|---|---|
| Magic's extraction of a MIM unit counts the metal4 pad over the metal3 plate straight through the capm: about 2.3 fF of the 4.1 fF that the `c` extraction of caparray_mid puts between t1 and b1, so a simulation of the extracted netlist sees each 60 fF capacitor about 7 % larger. The kit's MIM generator draws the same full contact, so this is the kit's extraction, not the layout. | `signoff extract` of caparray_mid, read by the helper that drew caparray | open: to be weighed when the sampler's benches run on the extracted netlist (todo:bench:track, todo:bench:sfdr) |
| Coupling between the two holding capacitors of caparray_mid in that extraction: 2.6 fF b1-b2 and 3.2 fF t1-t2 (neighbouring lanes and plates). Differential, so it scales the held gain rather than adding distortion; wider lane spacing would cut it at some area. | the same extraction | open: the held-gain bound of the sfdr bench (R2-1) will show it |
| LVS drops a capacitor whose two plates share one net, so it checks neither the count nor the wiring of caparray's dummies. | a copy of the project with dummies removed from the schematic still matched | covered by the project's own tests caparray-drawn-devices-* (every extracted unit, dummies included, against the netlist, plates and sizes) |
| caparray's check sets no upper bound on the unit side (no design rule found behind the kit generator's 30 um). | reading of the check | open, no rule to hold it to |
