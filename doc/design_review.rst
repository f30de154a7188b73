Design review record
====================

Each finding of the design review of the first release's plan (DR-1 to DR-10), each case of the second
review of the plan (R2-1, R2-2), each case of the third review, of the schematic as built (R3-1 to R3-4), and each
case of the fourth review (R4-1 to R4-6, with the test gaps of its mutation draw) and each case of the
review of the bootswitch and phases layouts (L-1 to L-7) and of the sampler layout (S-1 to S-11) is listed with its failing case, its severity, the fix or the reason for none, the test or run that covers it and its
state. High severity marks a case that would fail a binding row or let a
planted fault through. A finding whose part is not built yet is open, and its part stands as a row of
signoff/pending, which is named in the state column. The figures of the schematic in the state column come from
``.ci/run`` on a clean clone of commit e83b8df (short form), unless another run is named.

Findings of the reviews
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 14

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - DR-1
     - At a mid-rail common mode S2 and S3 cannot switch. With the gate at 1.08 V and the channel at 0.6 V an
       nfet_01v8_lvt measures 0.5 Gohm.um at ss and -40 C, so track_bw, sfdr and droop fail at ss_cold and
       sf_cold.
     - high
     - A low common mode (about 0.2 to 0.3 V) chosen by the sizing, with boosted S2 and S3 as the fallback.
       Every switch is sized at its own Vgs and Vsb at ss and sf, 1.08 V, -40 C.
     - Test sizing-second-ron: the Ron of S1, S2 and S3 from the sizing against a DC sweep of the extracted
       dnwtub_mid and switch_mid and of the emitted S3, each at its own bias, at ss and sf, -40 C, within
       25 % (doc/sizing.rst). The track and sfdr benches at ss_cold and sf_cold on the extracted netlist.
     - sizing done (vcm 0.2 V, every switch at its own bias). On the schematic the track and sfdr benches meet
       their rows at ss_cold and sf_cold (track_bw 1.71 and 4.27 GHz, sfdr 77.1 and 78.4 dB); the
       extracted netlist is open (todo:sampler:layout)
   * - DR-2
     - An honest droop of a few microvolts is printed as droop_mv = 0.005, which signoff reads as a missing unit
       prefix. The operating point of a floating held node nets the leakage to zero, and the default gmin is as
       large as the leakage.
     - high
     - The droop bench declares ``as_printed = ["droop_mv"]``, and ``[spice] options`` set gmin at or below
       1e-15 with a tight reltol and vntol. The cross-check holds b and t with DC sources and reads their
       currents.
     - The droop bench at the five 85 C corners, and its cross-check against I_leak t / C (test
       droop-crosscheck: at sf, 85 C the forced held nodes leak 32.7 and -3.6 pA, which gives 10.8 uV by hand
       against 10 uV from the bench). Tests droop-read-* print 0.99 and 1.01 mV on either side of the row.
     - done; droop on the schematic is 0.0099 mV at most (sf_cold, 85 C)
   * - DR-3
     - One ``signoff sim --samples 500`` keeps no per-sample figures of sfdr and droop, only mean and 3 sigma of
       the pedestal, and runs droop at 27 C, so the yield cannot be computed and would be optimistic.
     - medium
     - One ``signoff sim`` per bench and chunk of 50 seeds, droop at 85 C, samples paired by seed.
     - A test that one seed is one mismatch draw in every deck. Tests of the yield tool on a chunk with a
       failing sample in both orders and on a missing run folder.
     - open (todo:yield:500)
   * - DR-4
     - The boot capacitor swings by (1 - r)(vdd + vin) every half cycle, so a reading that must stay within 1 %
       of its final value never settles and t_boot reports the end of the run.
     - medium
     - The voltage is read at one phase point a cycle (now S1's gate-source voltage at the end of each track
       phase, W-23), and t_boot is the first cycle after which every reading lies within 1 % of the last.
     - A startup test with a slow ramp whose settling cycle is known (tests startup-*: a 100 ns time constant
       gives 460 ns from the supply's end, worked out by hand, and two unequal sides in both orders give the
       slower).
     - done; t_boot_ns is 20 at every short-form corner
   * - DR-5
     - ngspice gives the supply current as negative, so an idd of the wrong sign passes supply_current. A noise
       figure taken as the rms of the held samples includes the held DC and offset.
     - high
     - idd_ua = -mean(i(vdd)) x 1e6. vn is the standard deviation about the fitted mean and known input,
       referred to the input by the gain measured in the same run (R3-4), printed with its interval.
     - idd against f C V of the switched nodes by hand at tt, sign included. vn against the .noise static case.
     - done. idd: test crosscheck-idd-fcv gives 8.53 uA simulated against 7.66 uA by hand at tt. vn: the
       standard deviation about the mean with its 95 % interval (tests noise-*), and the static trnoise check
       against the .noise integral
   * - DR-6
     - A skew read against a fixed Vt is read hundreds of ps late, because S1's body sits at its input and S2's
       source at vcm, so a swapped phase order could print a positive skew.
     - medium
     - A switch is off when its gate minus the lower of drain and source falls below its Vt at its body bias at
       that corner.
     - A copy of the schematic with the phases swapped must print a negative skew_ps (test
       sampler-skew-order, which also requires a positive one from the schematic as drawn). sfdr.tcl takes Vt
       from tests/cases/devices.txt at the lower terminal's vsb (tests sfdr-skew-*).
     - done; skew_ps on the schematic lies between 172 ps (ff_cold) and 471 ps (ss_hot)
   * - DR-7
     - A fault with no build entry is judged on the clean build and reported as not caught, and
       ``build = "make"`` recurses into signoff. A dummy_removed fault that takes out the vcm-side dummy changes
       nothing, because vcm is stiff.
     - high
     - Every fault has ``build = "make views"``. The switch takes its dummies per side, and the fault removes
       the b-side dummy of S2+.
     - Tests switch-check-dummy-2, switch-check-dummy-2-other-side, switch-check-dummy-one-count and
       switch-netlist-* for the per-side dummies. signoff's faults check for gate_via_open.
     - per-side dummies, gate_via_open and dummy_removed done (dummy_removed leaves a pedestal of -32.2 mV as
       mean -/+ 3 sigma over 40 samples, and spec:pedestal/schematic catches it); boot_cap_fifth runs and is not
       caught (DR-10); guard_ring_deleted open (todo:fault:guard_ring_deleted)
   * - DR-8
     - A pedestal met in the short form but missed at a corner of the full form only leaves a row keyed
       sampler:spec:pedestal with nothing failing under it in the short run, and deleting the row hides an
       unmet binding row.
     - high
     - A row unmet only in the full form is keyed sampler-full:spec:ROW, and .ci/run prints signoff/pending
       whole.
     - The pending rows of the first full-form run.
     - .ci/run prints the whole list; the keying is open until the first full-form run (todo:run:full_form)
   * - DR-9
     - The first CI budget left out the two spec faults' re-runs, their rebuilds, the LVS of every cell for
       gate_via_open, the KLayout deck, the project's tests and the noise bench. Recounted, CI takes 70 to 90
       core-minutes.
     - medium
     - The budget was recounted. Cost is cut inside the benches (step, warm-up, parasitics "c"), never by
       dropping corners, samples or rows, and test decks load the combined model library.
     - Every issue times .ci/run and ``signoff run -j 2`` and gives the minutes in its closing note.
     - recorded for each landing so far; repeats with every issue
   * - DR-10
     - With a boot capacitor about 10 times S1's gate load, cutting it to a fifth still gave 54.7 dB at
       ss_cold, so boot_cap_fifth would not fail spec:sfdr.
     - high
     - The ratio is chosen by the sizing from Ron at 1.08 V, the stress bound at 1.32 V, area and supply
       current, never with the fault in mind. A fault that survives stays in signoff/pending with the SFDR it
       left.
     - signoff's faults check on boot_cap_fifth at every short-form corner.
     - ratio chosen as the least that meets S1's resistance at 1.08 V (C_B / C_P = 7.69, doc/sizing.rst). The
       fault is not caught: the schematic with a fifth of the boot capacitor still gives 71.1 dB (ss_cold) to
       96.9 dB (ff_cold), and it stands as a listed miss (sampler:faults:boot_cap_fifth)
   * - R2-1
     - 60 fF from each output to vss halves the held gain and crossed outputs give +1, yet SFDR, droop,
       pedestal, noise and track bandwidth all pass.
     - high
     - The sfdr bench prints the signed held gain at every corner, and the project's row held_gain bounds it
       to -1.00 to -0.75.
     - tests/cases/review2_held_gain.sp with ideal switches gives -0.5 with the parasitic and -1 without, as
       -C_H / (C_H + C_P) says (tests review2-case1-*). The held_gain row at every corner. Tests
       sfdr-held-gain-* (+1 and -0.5 read outside the row, -0.9 inside).
     - done; held_gain on the schematic lies between -0.870 (ff_hot) and -0.908 (ss_cold)
   * - R2-2
     - A sample read 19 ns into hold passes an S3 whose time constant is 3 ns (0.18 % residue), while a
       comparator latching at 5 ns sees 19 % of the step missing.
     - high
     - The outputs are valid from 5 ns into hold. The sfdr bench reads every sample at 5 ns and at 19 ns and
       reports the worse SFDR.
     - tests/cases/review2_settling.sp gives -0.1217 V at 5 ns against -0.1497 V at 19 ns, as
       1 - exp(-t / 3 ns) says (test review2-case2-read-at-5ns). The sfdr bench's two reads, and the tests of
       sfdr.tcl that pick the worse set in both orders.
     - done; sfdr_db is the worse of the two reads at every corner
   * - R3-1
     - At ff the kit's low MIM corner makes each holding capacitor 49.8 fF while wiring does not scale. With only
       the holding array's extracted parasitics added (2.61 fF between the bottom plates, which counts twice), the
       sfdr bench gave held_gain -0.746 at ff_hot and -0.749 at ff_cold, outside the row's -0.75.
     - high
     - caparray separates the lanes and trunks of different capacitors by a shield on dum and keeps each
       capacitor's units together in a row. In caparray_mid the bottom plates now couple by 0.73 fF (2.61 fF
       before) and the top plates by 0.98 fF (3.20 fF), while each bottom plate's load to dum and the substrate
       rose from 2.73 to 4.15 fF. The sizing sizes the held gain at ff with the kit's low MIM corner, the
       extracted array and a routing allowance of 2.5 fF (sizing/hold.tcl), and re-picked S2's share of the
       resistance (0.8), S1 (8.0 um), S2 (4.52 um) and the boot capacitor (166 fF) at vcm 0.2 V.
     - Tests heldgain-extracted-array-ff_hot and -ff_cold (the sfdr bench on the schematic with the extracted
       array, at the low resistor and capacitor corner), heldgain-hand-* (the hand figure against that bench
       within 0.02), hold-* and hold-extracted-shield.
     - fixed on the schematic with the extracted array: held_gain -0.7904 at ff_hot and -0.7924 at ff_cold,
       margins 0.040 and 0.042 before routing. The same tests on a copy of 23e6d03, with the former array and
       sizes, gave -0.7463 and -0.7489. On the extracted sampler the row is missed at ff (-0.7350 at ff_hot,
       ``signoff sim signoff/sampler.toml sfdr --corner fs_cold,ff_hot,ss_cold``, commit 9788298), because S2's
       own lines and the routing add 4.3 fF to each output (S-1): open (sampler:spec:held_gain)
   * - R3-2
     - Every transient bench read its stress probes with ``source benches/stress.inc``. signoff maps schematic
       probe names onto the extracted netlist in the deck's own text only, so every run on the extracted sampler
       would be voided.
     - high
     - The probes are generated into each deck by benches/stress.tcl (``make stress``), between two comment lines,
       one vector element a pair with the pair named in a comment line above it. No deck reads another file.
     - Tests stress-decks-current (every committed deck equals a fresh generation), stress-decks-stale-edit and
       -stale-netlist, stress-no-sourced-probes over every deck, stress-reads-planted. One run of each bench at
       tt on the schematic gave the same figures before and after the move (vn_uv apart, which follows the
       trnoise draw).
     - fixed: test probes-resolve-extracted finds every probe of every deck in signoff's extraction of the
       sampler, and every transient bench prints vstress_v at every short-form corner after extraction
   * - R3-3
     - Under a layout fault signoff maps only nets labelled in the top cell, and the stress pairs probe 11 nets
       inside the clock-phase gates, so runs under dummy_removed and boot_cap_fifth would be voided and a fault
       caught today would count as a miss.
     - medium
     - ``make probes`` writes sampler/probed.txt from the decks, and the sampler's layout labels each entry in its
       top cell, a net inside a block on a patch of its own metal over the block's label.
     - Tests probes-list-current, probes-labelled-in-sampler, probes-magic-names (Magic's own flat extraction,
       without LVS names, names every probed net) and probes-magic-names-dummy-removed (the same under the
       fault); the spec faults judged after extraction.
     - fixed
   * - R3-4
     - vn_uv was the output noise, scaled by the held gain, while the stretch row compares it with 2kT/C, an
       input figure. A layout that lowered the gain would print less noise with no better signal-to-noise ratio.
     - low
     - The noise bench adds a known input of +/-10 mV a side, alternating from sample to sample, and noise.tcl
       fits the held gain against it, removes it with the mean and divides the rest by the gain's magnitude.
       The 95 % interval has N - 2 degrees of freedom and is widened by the gain's own error.
     - Tests noise-post-* on synthetic samples with known gains (-0.86, -0.5 and +0.86) and known noise, and on
       an input that does not alternate, moves in track or is missing.
     - fixed; vn_uv 347.6 uV referred to the input (95 % interval 319.9 to 380.8 uV), noise_gain -0.888,
       against 2kT/C = 365.3 uV at tt, 16.85 C

Fourth review
-------------

The fourth review read the next release's plan (R4-1 to R4-5, for blocks not started) and found that the short
form missed the slowest nfet corner (R4-6). A seeded mutation draw of 24 one-line changes to the project's own
checks left six survivors (M-1 to M-6), each a missing test case, and a test file was found to pass only after
another had run (T-1). The output wiring budget (B-1) gives the layout its held-gain allowance as a sized figure.
The figures of this section come from the runs named in its state column.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 14

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - R4-1
     - 40 native follower pairs as planned (2/0.5 um, 2 uA) give abs(mean) + 3 sigma of 39.5 mV at the output,
       about 53 mV at the sampler input, against a draft row of 15 mV.
     - high
     - The offset row asks that the offset stays inside the planned trim, 60 mV at the quantizer input.
     - The offset bench over 40 samples, when built.
     - open (todo:next:native_follower)
   * - R4-2
     - The follower's gate adds 0.84 to 1.34 fF to each held output, which takes held_gain to -0.742 at ff
       with the sampler's wiring at its allowance.
     - high
     - The follower's load counts against the output wiring budget (B-1), and the sizing regains margin before
       the tile.
     - held_gain of each sampler in the tile, after extraction, when built.
     - open (todo:next:iq_tile)
   * - R4-3
     - The sink-left-on and shared-input-wire faults could not fail their rows.
     - high
     - A track_current row, and a tile_load fault on one sampler's top-plate wiring.
     - signoff's faults check on the quantizer and the tile, when built.
     - open (todo:next:held_cap_to_latch, todo:next:iq_tile)
   * - R4-4
     - t_decide read on the set-reset latch's outputs is 0 ns from the second compare on.
     - high
     - t_decide is read on the regenerative latch's own precharged outputs.
     - A test with a latch slowed on purpose, when built.
     - open (todo:next:held_cap_to_latch)
   * - R4-5
     - I and Q at 25 MHz, 180 degrees apart, sample 20 ns apart, 42 degrees of the input from in phase.
     - medium
     - clki and clkq at fs/2, 180 degrees apart.
     - The tile's timing bench, when built.
     - open (todo:next:iq_tile)
   * - R4-6
     - The kit's fs section gives nfet_01v8_lvt its slowest threshold (+27 mV), yet the short form ran fs only at
       1.32 V and 85 C and the sizing sized the switches at ss and sf.
     - medium
     - fs_cold (1.08 V, -40 C) is in the locked short form, and the sizing sizes every switch at ss and fs,
       -40 C. Sized at the nominal MIM with the former margin of 1.5, fs needs S2 at 5.13 um and no common mode
       from 0.2 V leaves a held gain of 0.76 at ff. The bandwidth is now sized at each case's own MIM corner
       (high at ss, nominal at fs) with that margin carried to the high corner, 1.26. S1, S2 and S3 keep their
       widths (6.94, 4.46 and 0.42 um needed), and the boot capacitor grows from 4 units of 4.41 um to 4.42 um,
       because the least ratio at fs rose from 7.67 to 7.70.
     - doc/sizing.rst, tests sizing-params-*, the short form at eight corners.
     - fixed on the schematic; at fs_cold track_bw 1.78 GHz, sfdr 77.7 dB, held_gain -0.899, idd 7.5 uA, skew
       370 ps, vstress_v at most 1.42 V (``signoff run`` short form at cb1595e). The boot capacitor at 4.41 um
       units gave 75.4 dB there (``signoff sim`` at fs_cold), so fs_cold is the corner where the ratio binds
   * - B-1
     - With the holding array's extracted netlist the held gain leaves its row at about 3.7 fF of extra
       capacitance on each output at ff_hot, and the sizing gave the layout no such figure.
     - medium
     - sizing/hold.tcl computes the greatest extra capacitance per output at which the held gain falls to 0.75
       at ff, MIM low, -40 C and 85 C, and doc/sizing.rst gives it beside the routing allowance.
     - Tests hold-budget-* (by hand, lesser side in both orders, at and just past the bound, a garbled bound)
       and heldgain-budget-ff_hot (the sfdr bench with the budget on each output, within 0.005 of -0.75).
     - done; 3.43 fF at 85 C and 3.52 fF at -40 C against 3.65 and 3.82 fF simulated (the sfdr bench at two
       capacitances, interpolated in 1 / held gain, at commit cb1595e); the bench at the budget gives -0.7523 at
       ff_hot
   * - M-1
     - sfdr.tcl: the spur search stopping short of bin samples / 2 went unseen. The case showed a fault: a tone at
       fs/2 stands whole in that bin while every other bin holds half its tone's power, so a spur there read
       3 dB too large (51.99 dB for a spur 55 dB down).
     - low
     - sfdr_db halves the power of bin samples / 2.
     - sfdr-spur-nyquist (a bin-15 tone with a spur 55 dB down in bin 32 gives 55 dB within 0.1 dB).
     - fixed
   * - M-2
     - noise.tcl: the least-deviation rule with <= in place of < went unseen, because no case sat at its limit.
     - low
     - None needed. A deviation equal to the limit passes, as the least sample count does.
     - noise-post-least-deviation-limit (at the limit and one step of the floating-point grid either side).
     - done
   * - M-3
     - noise.tcl: deleting the error for a clock that rises again before the read point went unseen.
     - low
     - None needed in the script, which has the error.
     - noise-post-short-hold (fails with that message).
     - done
   * - M-4
     - hold.tcl: deleting the error that names ``signoff extract`` for a missing extraction went unseen, because a
       generic read error followed.
     - low
     - None needed in the script.
     - hold-extraction-missing (the message names the command).
     - done
   * - M-5
     - ringcheck.tcl: halving the 100 tries for a scratch folder, and deleting the error when all were taken, went
       unseen.
     - low
     - The hand-made loop is replaced by tcllib's fileutil::maketempdir, loaded inside the caught run, because
       tcllib is already needed and Magic loads it. Its tries are tcllib's and are not tested here.
     - ringcheck-no-tcllib (a Magic without tcllib exits 2), ringcheck-scratch-removed.
     - done
   * - M-6
     - bootcap.tcl: a least ratio far off its figure was caught only by the regenerated sizing document.
     - low
     - None needed in the script.
     - sizing-bootcap-least-hand (7.49 at ss, -40 C, 1.08 V, vin 0.35 V, by hand from one row of the device
       data, within 2 %). It does not reach the interpolation between rows.
     - done
   * - T-1
     - tests/sizing.test failed four tests when run alone after ``make views``, because the extraction of
       caparray_mid was made only by other test files.
     - low
     - The shared test helper ``extracted`` makes the extractions a test needs when they are missing or older
       than the cell's layout or netlist, under a lock file in build/, because test files now run in parallel
       and ``signoff extract`` rewrites build/extracted.
     - Each test file run alone on a fresh clone after ``make views``.
     - fixed; every test file passed alone on a fresh clone at a093f30 after ``make views`` (tests/run.tcl
       with the file's name)

Review of the bootswitch and phases layouts
-------------------------------------------

One reviewer who had no part in the change read the requirements, the plan (sections 3, 5, 7 and 9), the third
review and the change at commit 734cb32: phases split out of the sampler's schematic, bootswitch and phases drawn
by sampler/layout.tcl, and the boot capacitor resized on the extraction (then 444 fF). The reviewer ran
``signoff sim ... --schematic`` on a copy, and the same run decks with the subcircuits bootswitch and phases
replaced by their ``signoff extract`` netlists. The lead re-ran L-1 on the kept sizes before and after its fix.
No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 14

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - L-1
     - With the drawn bootswitch and phases in the sampler's schematic, SFDR at ss_cold fell to 38.6 dB at the
       read 5 ns into hold (79.6 dB on the schematic), and at fs_cold from 71.2 to 56.5 dB. Each phase net
       carries 7 to 17 fF of wiring against about 1.5 fF of gate load, so the reset phase reached S3 4.25 ns
       after the clock edge instead of 1.80 ns, and the top plates had not settled at the read.
     - high
     - The clock-phase gates are three times their first widths. On the kept sizes the same splice gives 76.7
       dB at ss_cold and 71.4 dB at fs_cold, against 38.0 and 56.3 dB before the change.
     - The splice of signoff's sfdr run deck (doc/layout.rst). The sampler's own extraction, in the next
       issue, judges it.
     - fixed: on the extracted sampler, with S3 at 1.0 um, the read 5 ns into hold gives 81.9 dB at ss_cold and
       fs_cold (``signoff sim signoff/sampler.toml sfdr --corner fs_cold,ff_hot,ss_cold``, commit 9788298)
   * - L-2
     - The boot_cap_fifth patch still named 4.42 um units after the resize, so it no longer applied, and its
       pending row gave figures of the former capacitor.
     - high
     - The patch cuts the kept capacitor to a fifth (408.98 to 81.72 fF), and the pending row gives the
       fault's figures from the run that judged it.
     - test sampler-boot-cap-fifth; signoff's faults check in ``.ci/run``.
     - fixed
   * - L-3
     - The C_P read-back left coupling to in out of C_P, taking in as a net that follows the input. Added to a
       schematic loop, 20 fF from g to in lowers vgs exactly as 20 fF to vss does (0.9997 V, slope C_P 39.48
       fF), because the charge on it changes by vgs + vin either way.
     - medium
     - sizing/boosted.tcl classes each far net by what it does from hold to track: in, vss, vdd and hold are
       fixed, out and cb rise with the input, and ct to cb adds to C_B.
     - test boosted-wiring-split; boosted-slope-second-simulation (30.2 fF by the slope against 33.0 fF read
       back).
     - fixed
   * - L-4
     - sizing/boosted.tcl and the whole-netlist loop bench had no caller and no test, and the sizing comment
       still gave 8.2 fF of devices and 2 fF of wiring.
     - medium
     - sizing/report.tcl runs the loop on both netlists and doc/sizing.rst prints it; the comment gives the
       extracted figures.
     - tests boosted-* in tests/layout.test; sizing-doc-current.
     - fixed
   * - L-5
     - make test failed at the review's commit on bootloop-settled-ss (5.67 mV), bootloop-vin-slope-ss and
       sizing-doc-current, none of them listed.
     - medium
     - Precharge and discharge resized (W-31), the slope and vgs tests run on the extracted loop, doc/sizing.rst
       regenerated, and tests/misses.txt gives the present gaps of bootloop-vgs-ss and -tt.
     - ``.ci/run`` on a clean clone.
     - fixed
   * - L-6
     - README, params.tcl, signoff/pending and tests/caparray.test still described the former capacitor and the
       former state of the layout and of guard_ring_deleted.
     - low
     - Each is updated, and guard_ring_deleted is a fault entry now.
     - reading; signoff's faults check.
     - fixed
   * - L-7
     - Every switch without dummies leaves its gn line floating (W-32).
     - low
     - As W-32.
     - As W-32.
     - open

The reviewer also found sound: the stress pairs of the six decks unchanged by the split apart from the
``xdut.xphases.`` prefix; DRC, LVS, ringcheck and primcheck of both cells; ports at the cell edges and no li or
device paint in either top cell; g and ct away from the output (0.18 fF); supply current, stress, start-up time,
the precharge's settling, track bandwidth and droop with both drawn cells spliced in, all within their rows. Not
checked: the full form, the pedestal Monte Carlo and the noise bench with the drawn cells, sfdr at tt, ss_hot and
sf_cold with them, and CI time.

Review of the sampler layout
----------------------------

One reviewer who had no part in the change read the requirements, the plan (sections 2, 3, 5, 6 and 7), the third
review and the change from dfb6da3 to d3548e0: the sampler drawn whole by sampler/layout.tcl, the phase outputs
moved to the bottom edge of phases, S3 widened after its sizing rule was corrected, and the benches run on the
sampler's R+C extraction. The reviewer ran ``signoff sim`` on a copy at fs_cold, ff_hot and ss_cold, the pedestal
over 40 samples, copies under the dummy_removed fault, and read the extracted netlist. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 14

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - S-1
     - held_gain -0.7350 at ff_hot on the extracted sampler. Each output carries 5.25 fF that the layout adds to
       the holding array and S2's devices: 2.68 fF of S2's own metal2 lines (switch_mid's extraction: b to a
       0.87, gn 0.83, body 0.78, g 0.20 fF) and 2.56 fF of routing, against the sizing's budget of 3.43 fF at
       ff 85 C.
     - high
     - None in the layout: S2's own lines spend most of the budget. Turning the array shortened the routing to
       vss by 0.9 fF and raised the coupling between the outputs, with no net gain. The sizing with the extracted
       wiring finds no feasible design; the architecture's fallback, a boosted S2 gate, changes the topology and
       is reviewed before it is built.
     - doc/attempts/held_gain.rst; the sfdr bench at ff_hot and ff_cold; ``sizing::ron::choose`` with
       route_bottom 4.3 fF.
     - open (sampler:spec:held_gain)
   * - S-2
     - Under "rc" Magic gives S2's b-side dummy only its drain junction: 1.147 um^2 and 9.94 um on each output
       against 1.638 um^2 and 14.2 um drawn. With the drawn areas in the run deck, held_gain at ff_hot is -0.7298
       against -0.7350 extracted, so the extracted figure is optimistic, the other way from the tool notes'
       figure for "c".
     - medium
     - None: the extraction is signoff's. The hand figure counts the junctions as drawn and prints the
       difference; the held_gain row is missed either way.
     - ``tclsh sizing/heldgain.tcl`` (0.605 fF, 0.0055 in gain at tt); tests ``heldgain-*``.
     - open, named in the held_gain row of signoff/pending
   * - S-3
     - Under dummy_removed S2+ is narrower, and the output's metal2 down to the bottom edge, placed from S2's
       bounding box, overlapped the early drop placed from the gate pin: voutp was shorted to early, LVS failed
       and the pedestal fault was caught by the short (-210.9 mV) rather than by the missing dummy (-47.7 mV
       drawn correctly).
     - medium
     - The output column keeps 0.5 um from the early drop whatever S2's width, and the script fails if no room
       is left.
     - Test probes-magic-names-dummy-removed: Magic's flat extraction of the fault's copy names every probed net
       on its own node.
     - fixed
   * - S-4
     - At fs_cold the top plate is 2.04 mV from vcm 5 ns into hold and swings by about 2 mV at the input
       frequency all through hold: the input feeds tp through S1's off junction and the 2.9 fF from vinp to tp
       into S3. held_gain reads -0.762 at 5 ns and -0.743 at 19 ns. SFDR is not affected, because the error is
       linear.
     - medium
     - None yet. S3's rule counts settling only; a feedthrough term R_S3 C_ft 2 pi f_in, or a shorter input
       wire beside S1's output in bootswitch, would bound it.
     - The sfdr run deck's waveforms at fs_cold.
     - open
   * - S-5
     - signoff/pending still said that the sampler was not drawn, and the pedestal row had nothing failing under
       it after extraction (1.133 mV over 40 samples).
     - medium
     - The rows were rewritten from the extracted short form.
     - .ci/run prints signoff/pending.
     - fixed
   * - S-6
     - dummy_removed.patch still showed S3 at 0.42 um in its context and applied only with fuzz.
     - low
     - Every patch in tests/faults/ takes the present line numbers and context.
     - patch -p1 -F0 --dry-run of each patch on a clean archive.
     - fixed
   * - S-7
     - The script checked the nets of the primitive instances only: a schematic with xbootn's hold on reset, or
       with early and earlyb swapped on xphases, gave the same sampler.mag and exit 0.
     - low
     - The script compares the nets of xbootp, xbootn and xphases too, and refuses an instance it does not place.
     - The script's own check; tests ``layout-ports-*``.
     - fixed
   * - S-8
     - earlyb reaches S2+'s dummies 1.2 ps later than S2-'s at fs_cold (Elmore delay 6.14 against 4.99 ps),
       because Magic's resistor network for earlyb is not a mirror image although the drawing is. The pedestal
       without mismatch at tt is +0.348 mV with "rc" and -0.040 mV with "c". The row is met.
     - low
     - None yet. An extraction of a copy flipped left to right would tell whether it is physical.
     - The reviewer's Elmore sums of the extracted earlyb; the pedestal bench with "rc" and "c".
     - open
   * - S-9
     - reset_delay (2.5 ns) was taken at fs_cold; at ss_cold reset crosses vdd / 2 at 2.41 ns and 90 % at
       2.79 ns.
     - low
     - reset_delay is 2.8 ns, from ss_cold. S3 needs 0.90 um and has 1.0 um (doc/sizing.rst).
     - Test sizing-params-cases.
     - fixed
   * - S-10
     - doc/sizing.rst was generated before S3 changed, README gave S3 at 0.42 um, checks/symmetry.tcl said the
       sampler had no layout, and route_top's comment gave an older figure.
     - low
     - Regenerated and reworded; route_top is 8.4 fF from tn's 13.15 fF.
     - Test sizing-doc-current.
     - fixed
   * - S-11
     - The centring term of test layout-sampler-centre was always true.
     - low
     - The test finds the two lanes' x in the top cell and asks that they lie within one grid step of a mirror
       image about x = 0.
     - Test layout-sampler-centre.
     - fixed

The reviewer also found sound: early, hold and reset reach both halves with no difference in delay and S1's gates
within 0.2 ps at fs_cold; no full-swing net couples onto an output or a top plate more on one side than the other
(within 0.1 aF), the only unequal couplings being the holding array's own; ringcheck sees a deleted S2 or S3 ring;
every probed net resolves under boot_cap_fifth. Not checked by the reviewer: droop, startup and noise after
extraction, KLU against ngspice's default solver, the gate_via_open, device_in_top and guard_ring_deleted faults on
the new layout, and CI time.

Weaknesses found while building
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 14

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - W-1
     - Magic's extraction of a MIM unit counts the metal4 pad over the metal3 plate through the capm. That is
       about 2.3 fF of the 4.1 fF that the ``c`` extraction of caparray_mid adds between t1 and b1, so each
       60 fF capacitor simulates about 7 % larger after extraction.
     - medium
     - None in the layout: the kit's own MIM generator draws the same full contact, so the figure is the
       extraction's and not the layout's. The sizing takes the pad, read as the metal4 over metal3 overlap of
       Magic's tech file (2.25 fF on caparray_mid), off the extracted wiring between the plates.
     - Test hold-pad-count. ``signoff extract`` of caparray_mid. sizing/heldgain.tcl takes the pad off the
       extracted coupling between tp and voutp (2.255 of 4.51 fF at tt).
     - the extracted sampler carries the pad, as signoff simulates it; the hand figure of the held gain leaves it
       out and agrees with the bench within 0.8 % at tt (test heldgain-bench-tt)
   * - W-2
     - The same extraction puts 2.6 fF between b1 and b2 and 3.2 fF between t1 and t2 of caparray_mid. The
       coupling is differential, so it scales the held gain rather than adding distortion.
     - medium
     - The third review showed its cost (R3-1). Shield lanes on dum and grouped units cut it to 0.73 fF between
       the bottom plates and 0.98 fF between the top plates.
     - Test hold-extracted-shield, and the held_gain row on the extracted sampler.
     - fixed in caparray; in the extracted sampler the outputs couple by 0.97 fF, 0.24 fF of it from the
       routing below the array (S-1)
   * - W-3
     - LVS drops a capacitor whose two plates share one net, so it checks neither the count nor the wiring of
       caparray's dummies. A copy with the dummies removed from the schematic still matched.
     - medium
     - The project's own tests compare every extracted unit, dummies included, with the netlist, plates and
       sizes.
     - tests caparray-drawn-devices-*
     - covered
   * - W-4
     - caparray's check sets no upper bound on the unit side.
     - low
     - None: no design rule was found that bounds it.
     - none
     - open
   * - W-5
     - prims/switch.tcl kept two identical via procs so that the gate_via_open fault could remove one, a switch
       in the product kept for a test bug.
     - low
     - One via proc. The fault's patch removes the via at the switch's own gate pads, the call site.
     - signoff's faults check for gate_via_open (caught by lvs), and tests fault-gate_via_open-*.
     - fixed
   * - W-6
     - tests/run.tcl renamed tcltest's ``test`` after importing it, and the import followed the rename, so no
       failing test was recorded and the runner exited 0 whatever failed.
     - high
     - The wrapper is imported again after it is defined.
     - tests runner-unlisted-failure, runner-listed-miss, runner-broken-file and runner-no-test, each on a copy
       of the runner.
     - fixed
   * - W-7
     - The switch accepted a gate length of an odd number of 5 nm steps, which puts each gate contact off the
       grid. A switch at l 0.155 um with 2 fingers gave four Magic DRC errors (licon.8a and li.5).
     - low
     - The switch's check refuses such a length, and pair and mirror take the check from it.
     - tests switch-check-l-odd-grid and switch-check-l-even-grid.
     - fixed
   * - W-8
     - ringcheck passes a device that lies inside any closed ring, however far away. A ring round a whole
       block hides a deleted inner ring, so guard_ring_deleted could pass unseen.
     - high
     - The check asks for the innermost ring. Round each nfet outside a tub it must be a P+ ring, round each
       pfet an N+ ring, and it must hold no device of the other kind.
     - Tests ringcheck-inner-deleted, ringcheck-nring-in-pring, ringcheck-mixed and the nested, ladder and
       crossing cases among ringcheck-geometry-*. The guard_ring_deleted fault deletes the P+ ring round the
       nfets of phases, and ``make ringcheck`` names the 15 nfets.
     - fixed
   * - W-9
     - pair draws its body tap and its s bus on one side only. In the extraction of pair_mid the wiring of d1
       is about 3.01 fF against 2.79 fF for d2, and each drain bus runs beside the other device's gate line
       (about 0.87 fF).
     - medium
     - None yet. It is a systematic offset for the next release's comparator preamp, to be weighed there.
     - ``signoff extract`` of pair_mid.
     - open
   * - W-10
     - Magic extracts no junction device for the tub. The p-well to deep n-well and deep n-well to substrate
       junctions appear only as capacitance, and signoff's LVS refuses a diode for them in the schematic, so
       neither their leakage nor a forward bias while vdd ramps is simulated.
     - medium
     - None in the extracted netlist. The droop cross-check and the startup bench must estimate the junctions
       by hand.
     - the droop and startup benches, once built.
     - open (todo:bench:droop, todo:bench:startup)
   * - W-11
     - The ring and tub generators restate the extent of their test transistor from the switch's island by
       hand, so a change to the island must be followed in both.
     - low
     - None in the generators. The layout script places each primitive by the bounding box and the port lines
       that the drawn cell reports, not by a restated extent.
     - Tests ring-clearance-SET and dnwtub-clearance-CELL compare the restated extent with the drawn device for
       the least, middle and greatest set of pring, nring and dnwtub and for the sampler's S1 tub (sampler_s1).
       In a probe on uncommitted copies, raising the top of device_box by 0.005 um failed the six ring tests and
       widening the width of extent by 0.01 um failed the four tub tests.
     - open
   * - W-12
     - The gate capacitance cgg that BSIM4 reports at an operating point leaves out the overlap and fringe:
       0.91 fF/um against 1.39 fF/um from a 1 MHz ac run of a 1 um nfet at ss, -40 C. C_P, the held gain and
       the gate-drive current were underestimated with it.
     - medium
     - The device data reads both gate capacitances from an ac run.
     - tests/cases/devices.txt, and test bootloop-cgate-s1-against-data.
     - fixed
   * - W-13
     - The bootstrap loop built from the primitives boosts S1's gate 0.090 V over r vdd - (1 - r) vin at ss,
       -40 C, because its precharge pfet adds charge from vdd while its gate is still low at the start of
       track. The formula is conservative for S1's resistance but is not a bound on the boosted node's stress.
     - medium
     - None in the sizing. The stress of the drawn bootstrap is taken from the benches, and a precharge phase
       that ends before the pass device turns on would remove the effect.
     - tests bootloop-vgs-ss, bootloop-vgs-tt, bootloop-vgs-ss-wrong-sign and bootloop-vin-slope-ss, listed
       misses.
     - open (todo:sampler:schematic)
   * - W-14
     - Threshold and conductance of nfet_01v8_lvt depend on the finger width (at ss, -40 C, vt is 0.761 V at
       0.42 um and 0.712 V at 5 um), so device data from one width misjudged S1 and S3 by up to 40 %.
     - medium
     - The device data holds fingers of 0.42, 1, 2.5 and 5 um, and the sizing interpolates in the finger width.
     - test sizing-second-ron.
     - fixed
   * - W-15
     - ngspice writes its messages to stderr, which landed inside the device-data rows when both streams were
       read together, cutting a row short.
     - low
     - The device-data runner reads stderr apart and refuses a row with the wrong field count.
     - test sizing-devices-short-row.
     - fixed
   * - W-16
     - With S3 joining the two top plates in hold, the charge of S1's falling gate lowered both top plates, and
       the held common mode with them, from 0.2 V to about 0.05 to 0.11 V. At ff_hot and fs_hot the bottom plates
       reached -0.08 V, which forward-biases S2's drain and raises its leakage. Seen in a probe: benches/sfdr.sp
       on the schematic of commit ee844ae, run by ngspice directly at the processes, temperatures and supplies
       of the seven short-form corners (typical resistors and capacitors, default reltol).
     - high
     - S3 is two switches, each from a top plate to vcm, so the held common mode is vcm. The same probe then gave
       top plates within 0.5 mV of 0.2 V and bottom plates no lower than 0.066 V.
     - The sfdr bench's samples; no test holds the common mode yet.
     - fixed
   * - W-17
     - Every transient bench read benches/stress.inc with ngspice's ``source``. signoff maps schematic probe
       names onto the extracted netlist in the deck's own text only, so the stress probes would fail on the
       extracted sampler or under a layout fault (shown by the third review, R3-2). A probe that finds no vector
       prints no vstress_v, so the run fails rather than passes.
     - medium
     - The probes stand in each deck's own text (R3-2).
     - tests stress-include-missing-vector (no vstress_v printed when a vector is missing) and
       stress-no-sourced-probes.
     - fixed: every transient bench prints vstress_v at every short-form corner on the extracted sampler
   * - W-18
     - ngspice's default reltol sets a numerical floor under the SFDR. The same probe as W-16, after the fix,
       gave 64.7 dB at ff 85 C 1.32 V with the default reltol, while signoff's run with reltol 1e-4 gave 87.5 dB
       at ff_hot.
     - medium
     - ``[spice] options`` set reltol 1e-4 for every bench. A linear deck that shows the floor with these
       options is not written yet.
     - None yet.
     - open
   * - W-19
     - sfdr.tcl takes S1 and S2 as off only after the clock's falling edge, and fails if either is already off
       there. It does not check the clock period or the input frequency, so a deck with another input frequency
       shows a low SFDR rather than an error.
     - low
     - The deck writes its input frequency to sfdr_fin.txt, and sfdr.tcl takes the alias bin from it and the
       clock rate measured from the 64 falling edges. It fails when the frequency is missing or garbled, falls
       off a bin, aliases to DC or fs/2, or when another bin holds as much power as the alias bin. The clock
       period is measured but not held to an expected value.
     - tests sfdr-fin-* (a tone in bin 16 fails, the right tone passes, each read once; the alias in each of the
       first four Nyquist zones against a hand value), sfdr-edge-overdrive-zero and -under, sfdr-already-off.
     - fixed
   * - W-20
     - The hand figure of the supply current agrees with the sfdr bench within 6 % at tt, but parts of it err in
       opposite senses: the precharge pfet's gate is counted at the per-um figure of a 0.35 um gate, and the
       whole of it in C_P, while crowbar current and the precharge pfet's charge at the start of track are left
       out.
     - low
     - None: the check is held to a factor that catches 2x (0.6 to 1.6).
     - test crosscheck-idd-fcv.
     - open
   * - W-21
     - The primitives' subcircuits gave each MOS device only w and l. With no ad, as, pd and ps the kit's BSIM4
       models give a device no drain or source junction, so every schematic run left out the junction
       capacitance on the plates and the junction leakage that sets the droop at 85 C.
     - high
     - Every emitted MOS line carries the area and perimeter of the diffusion that the primitive draws, a
       region shared by two fingers split half to each. The held gain at tt moved from -0.890 to -0.861.
     - tests switch-junction-*, pair-junction-*, mirror-junction-*, ring-junction-area-* and
       dnwtub-junction-area-*, against the drawn regions and against Magic's extraction.
     - fixed
   * - W-22
     - trnoise joins its samples with straight lines, so at a 50 ps step its density falls as sinc^4(f T) and
       carries about 0.6 of the noise that the track bandwidth passes. A source sized from the density alone gave
       211 uV on the noise bench, and the static trnoise check failed by far.
     - medium
     - The noise bench raises the source's power by noise_shape, the .noise integral over the sinc^4 weighted
       one, which tests/noise.test recomputes (1.719 at the sizes of R3-1).
     - the static trnoise check in tests/noise.test (variance ratios of 0.958 to 0.994 in eight draws, band
       +/- 7.07 %, 5 sigma of the estimator).
     - fixed; the static check sits about 3 sigma inside its band, so about one run in a thousand fails it
   * - W-23
     - t_boot_ns reads 120 at every corner. The precharge pfet recharges the boot capacitor in every precharge,
       so the figure follows the supply ramp and says nothing of the loop's own settling.
     - low
     - The startup bench reads S1's gate-source voltage 1 ns before each falling clock edge, at the end of each
       track phase, and counts t_boot from the moment the supply reaches its final value, which the deck
       measures. The loop settles within the first track phase after the supply, so the figure reads 20 ns at
       every corner, and it resolves whole cycles only.
     - Tests startup-* (a 100 ns exponential gives 460 ns by hand, readings before the supply settles do not
       count), startup-bench-tt, and the startup bench at the seven short-form corners.
     - fixed
   * - W-24
     - startup.tcl takes a run as settled when its last five readings lie within 0.1 % of the last. A drift with a
       4 us time constant, still 2 % under its final value, passes that rule and prints t_boot_ns = 14080.
     - low
     - startup.tcl also fails a run whose last five readings still drift: their least-squares slope, over the
       readings after the supply, must stay within 1 % of the last.
     - test startup-unsettled-slow (passes now), and the drift cases at 0.99 and 1.01 times the limit, rising
       and falling.
     - fixed
   * - W-25
     - Half the channel charge of S2 over C_H, the hand estimate of the pedestal without the b-side dummy, gives
       about 6 mV against the simulated -38 mV. The gate-drain overlap couples the gate's fall below S2's
       threshold onto the floating plate, and at these sizes that is the larger part.
     - medium
     - The hand estimate counts the overlap and the plate's junction and overlap capacitance: -28.6 mV against
       -31.2 mV simulated at tt, 1.08 V.
     - tests pedestal-by-hand and pedestal-by-hand-channel-only.
     - fixed
   * - W-26
     - vn_uv holds only the track-phase noise of S1 and S2, injected at the inputs. The reset noise of S3 and the
       noise of the bootstrap loops during hold are not in it, though a comparator reading 5 ns into hold would
       see S3's.
     - low
     - None: the row is a stretch row, compared with 2kT/C.
     - The noise bench at tt, 16.85 C.
     - open
   * - W-27
     - tests/bench.tcl loads the combined library at the process alone, with typical resistors and capacitors,
       while signoff's ss and ff corners take the high and low ones. A test at ss or ff would not repeat
       signoff's figure.
     - low
     - tests/bench.tcl can include the kit's models with the low, typical or high resistors and capacitors of a
       corner, as signoff does (corner_models). The held-gain tests of R3-1 run at ff with the low corner. Other
       tests still load a process section with typical resistors and capacitors.
     - Tests heldgain-extracted-array-*.
     - open for the other tests
   * - W-28
     - The droop figure moves by about 10 % with the solver's tolerance and with no trend: 0.0099, 0.0089 and
       0.0105 mV at reltol 1e-4, 1e-5 and 1e-6 (sf, 85 C, 1.08 V), and vntol 1e-9 does not settle it. Test
       droop-reltol asks for 10 %, and fails at the boot capacitor of 4.42 um units (ratio 0.899).
     - low
     - None yet. The figure is good to about 1.5 uV of its 10 uV, against the row's 1 mV.
     - droop-reltol, a listed miss in tests/misses.txt.
     - open
   * - W-29
     - Parallel test files shared build/extracted and could run ``signoff extract`` together. A run killed during
       an extraction leaves the lock file build/extract.lock, which must then be removed by hand, and an
       extraction made in the same second as a rebuilt layout counts as fresh.
     - low
     - The lock fails at once, naming the file, when its holder has ended, rather than taking it over.
     - runner-* tests of the helper and the lock.
     - open
   * - W-30
     - The first layout of bootswitch (commit 218d862) extracted to C_P = 50.9 fF at ss -40 C by the slope of
       vgs against vin, against the sizing's estimate of 21.6 fF: 14 fF of n-well on ct and about 20 fF of
       wiring to vss, vdd and hold. With C_B = 167.08 fF the ratio was 3.3 against the least 7.70, and S1's
       vgs fell from 0.985 V to 0.896 V.
     - high
     - The sizing takes the extracted wiring (c_gate_wiring 40 fF) and C_B is the least whole size for the
       ratio, 4 units of 7.0 um (408.98 fF). The extracted C_P is then 50.9 fF, a ratio of 8.04.
     - Tests boosted-sizing-covers, boosted-slope-second-simulation, boosted-vgs-extracted and bootloop-vin-slope-ss
       on the extracted loop; doc/layout.rst.
     - fixed
   * - W-31
     - With C_B at 444 fF and the former precharge (11.5 / 1.0 um) and discharge (1.5 um), C_B moved 5.7 mV
       over the last 14 ns of hold at ss -40 C, so it did not settle in hold. A precharge of 28 / 1.0 um settled
       it but put 28 um^2 of gate on g, raised the extracted C_P to 62.8 fF and the supply current at tt from
       7.7 to 13.4 uA.
     - medium
     - Precharge 14 / 0.5 um in 2 fingers, the same W / L with a quarter of the gate, and discharge 4.5 um:
       0.016 mV with C_B at 408.98 fF.
     - Test bootloop-settled-ss.
     - fixed
   * - W-32
     - The switches without dummies leave their gn line unconnected in bootswitch and phases: 35 floating stubs
       of metal2 of about 0.07 fF each. LVS ignores them, and no bench sees them.
     - low
     - None yet. A layout that ties each stub to vss, as the schematic does, would remove them.
     - signoff extract of bootswitch and phases (nets net_*_m2).
     - open
   * - W-33
     - SFDR on the schematic moves by several dB with the bootstrap's sizes, and at fs_cold its late read (1 ns
       before track) sets it. From ``signoff sim signoff/sampler.toml sfdr --corner C --schematic`` (tt / fs_cold,
       dB): C_B 167 fF with precharge 11.5 / 1.0 and discharge 1.5 (commit 4d17f7e), 88.1 / 77.7; on copies of
       commit 734cb32, 505 fF with 28 / 1.0 and 4.5, 82.7 / 73.9; 505 fF with 14 / 0.5 and 4.5, 85.7 / 76.0; 505 fF with
       14 / 0.5 and 1.5, 91.1 / 73.3; 505 fF with 11.5 / 1.0 and 1.5, 91.0 / 71.6; 409 fF with 14 / 0.5 and 4.5,
       82.1 / 69.8 (early read 73.1). With the clock-phase gates three times wider (L-1), the short form of
       ``.ci/run`` on a clean clone of commit 3e672b9 gives 83.8 / 75.4, and C_B cut to a fifth 86.1 / 75.3. The
       boost therefore does not limit SFDR at fs_cold, and no mechanism was found. Every value meets the 50 dB
       row and the 60 dB stretch row.
     - medium
     - The hold-phase path from the input to the held outputs: the input feeds the top plate through S1's off
       junction and, after extraction, 2.9 fF of wiring, and S3 at 0.42 um held the top plate weakly (S-4). S3's
       sizing rule halved the top plate's capacitance, from the time when one S3 joined the two plates, counted
       settling from the clock edge rather than from the reset phase, and took a 2 fF top-plate allowance
       against 8.4 fF extracted. With the rule corrected S3 is 1.0 um.
     - The sfdr bench at fs_cold on the extracted sampler: 49.3 dB (early read; late 72.4) with S3 at 0.42 um,
       commit ef01f91; 80.6 dB (early 81.9) with 1.0 um, commit 9788298.
     - fixed
   * - W-34
     - On the R+C extraction of the sampler (4275 resistors) ngspice's default sparse solver ran 200 ns of the sfdr
       deck at tt in 92.9 s, so one sfdr run took about 21 minutes and the short form would not fit CI.
     - medium
     - signoff/sampler.toml selects KLU in [spice] options: the same 200 ns in 12.7 s. Against the default solver
       it gave idd_ua 23.428 against 23.426 and vstress_v 1.5536 against 1.5542, and the waveforms within 0.5 mV.
       ngspice's noise analysis refuses KLU, so the test cases that run one leave it out (tests/bench.tcl).
     - The two 200 ns runs, commit ef01f91; tests noise-integral-ngspice, noise-density, noise-trnoise-static.
     - fixed
   * - W-35
     - On the extracted sampler the noise bench did not end within signoff's 30 minutes at tt, so the ktc_noise
       row was not measured, and the short form's benches took 46 core-minutes besides. With the noise source
       written after its square wave, ngspice's gmin and source stepping failed under KLU and every time point took
       dozens of iterations; each trnoise sample, every 50 ps, is also a breakpoint.
     - medium
     - Each noise source is written before its square wave. The bench runs 4 + 128 cycles with trnoise and the
       time step at 100 ps, noise_shape 2.596 from the static case. sfdr's time step is 100 ps, startup's 200 ps,
       and track's 100 ps with breakpoints 4 ps apart for 1 ns after the step. Each cut was measured at tt and
       fs_cold against the former settings on the extracted sampler.
     - Tests noise-density and noise-trnoise-static (the static case at 100 ps within 0.5 % of the .noise
       integral); the short form in .ci/run at commit 398b6e5: noise 677 s, sfdr 120 s a run, 37.5 core-minutes
       for the benches.
     - fixed
