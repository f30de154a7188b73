# Benches

The benches of the sampler are plain ngspice decks that instantiate `sampler` by its ports and print each figure
as `name = number`, with its unit in its name. Those not written yet stand in `signoff/pending` as `todo:bench:*`
rows. The two rules below come from the second review of the plan and bind the sfdr bench and its post script
`sfdr.tcl`.

## Held gain

The held gain is held `voutp - voutn` against `vinp - vinn` at the sampling instant (the falling clock edge),
fitted over the 64 samples read 5 ns into hold. `sfdr.tcl` prints it, signed, as `held_gain` at every corner, and
the project's row `held_gain` in `signoff/sampler.toml` bounds it to -1.00 to -0.75, around
`-C_H / (C_H + C_bottom)`. The script does not exit non-zero on the figure, so that the row judges it with the
other figures of the run. The datasheet and the Verilog-A view take their gain from this figure.

The figure is needed because SFDR, droop, pedestal and noise are ratios or shrink with the gain. A 60 fF
parasitic on each output (gain -0.5) or crossed outputs (gain +1) would pass every other row. The ideal-switch
deck `tests/cases/review2_held_gain.sp` shows a gain of -0.5 against -1 (tests `review2-case1-*`).

## Outputs valid 5 ns into hold

The outputs are valid from 5 ns after the falling edge. The sfdr bench reads every held sample at 5 ns and at
19 ns into hold (1 ns before the next rising edge), computes SFDR from both sets and reports the worse as
`sfdr_db`.

A read at 19 ns alone would pass a top-plate reset S3 with a 3 ns time constant, which leaves 19 % of the step
at 5 ns and 0.18 % at 19 ns, while a comparator latching at 5 ns would see a wrong sample. The deck
`tests/cases/review2_settling.sp` gives -0.1217 V at 5 ns against -0.1497 V at 19 ns (test
`review2-case2-read-at-5ns`).
