# Benches (none built yet)

The benches of the plan (architecture section 6) are not written yet; each stands in signoff/pending as a
`todo:bench:*` row. Rules they must keep, beyond the plan's table, from the second review of the plan (issue 6):

- **Held gain** (second review, case 1). `sfdr.tcl` computes the signed held gain: held `voutp - voutn`
  against `vinp - vinn` at the sampling instant (the falling clock edge), over the 64 samples, and prints
  `held_gain` at every corner. It exits non-zero when the gain lies outside a written bound around
  `-C_H / (C_H + C_bottom)` of the drawn sampler (the bound is written with the bench, from the extracted
  bottom-plate capacitance; the sign is the ports' promise, architecture section 2). The datasheet and the
  Verilog-A view take their gain from this figure. Why: SFDR, droop, pedestal and noise are ratios or get
  smaller, so a 60 fF parasitic on each output (gain -0.5) or crossed outputs (gain +1) pass every row; the
  ideal-switch deck tests/cases/review2_held_gain.sp shows -0.5 against -1 (test review2-case1-*).
- **Outputs valid 5 ns into hold** (second review, case 2). The outputs are valid from 5 ns after the falling
  edge. The sfdr bench reads every held sample at 5 ns and at 19 ns into hold, computes SFDR from both sets and
  reports the worse as `sfdr_db`. Why: a top-plate reset S3 with a 3 ns time constant leaves 19 % of the step
  at 5 ns and 0.18 % at 19 ns, so a read at 19 ns alone passes a block whose comparator latches a wrong sample;
  tests/cases/review2_settling.sp shows -0.1217 V at 5 ns against -0.1497 V at 19 ns (test review2-case2-*).
