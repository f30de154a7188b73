Layout of the bootstrapped switch and the clock phases
=====================================================

``bootswitch`` and ``phases`` are drawn by ``sampler/layout.tcl`` from primitive instances, ring instances, wires,
vias and labels (README, section Layout). Both pass signoff's drc (Magic's full rules and the kit's KLayout deck),
lvs and pex with parasitics "rc", ``make ringcheck`` and ``make primcheck``. The figures on this page come from
runs on commit 423cfc0 for bootswitch and on the commit that widened the phase gates for phases:
``signoff run signoff/sampler.toml --only drc,lvs,pex -j 4 -v`` for sizes, device counts and wiring,
``signoff extract signoff/sampler.toml bootswitch phases`` read by ``sizing/boosted.tcl`` for the capacitances, and
``sizing::bootloop::netlist_run`` (sizing/bootloop.tcl) for S1's gate-source voltage. ``doc/sizing.rst`` gives the
same vgs and C_P figures from ``make sizing``.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - bounding box (um)
     - area by signoff (um^2)
     - devices matched by LVS
     - extracted wiring
   * - bootswitch
     - 58.28 x 36.44
     - 2124
     - 23 (6 transistors and a second finger of the precharge, 4 MIM units and 12 dummy units)
     - 99.5 fF, 198 resistors
   * - phases
     - 51.74 x 25.59
     - 1330
     - 30 transistors
     - 218.4 fF, 1300 resistors

Boosted node
------------

C_P is the capacitance of the boosted node (S1's gate ``g`` and the boot capacitor's top plate ``ct``, one node
while S1 tracks) to nets that stay put in track. Coupling to ``in``, ``out`` and ``cb`` moves with the input and
loads nothing; coupling between ``g`` and ``ct`` is inside the node. The extraction gives the boosted node's
wiring to fixed nets as follows.

.. list-table::
   :header-rows: 1

   * - far end
     - capacitance from g and ct (fF)
   * - vss (the n-well on ct, 78.4 um^2 at 120 aF/um^2, is 9.4 fF of it)
     - 20.3
   * - vdd
     - 6.6
   * - hold
     - 4.3
   * - in
     - 1.8
   * - the switches' unconnected gn stubs (4 of the 5 touch g or ct)
     - 0.1
   * - total to nets that keep their level or move by a constant from hold to track
     - 33.0
   * - out, and cb from g (these rise with the input, and the slope does not see them)
     - 0.8
   * - ct to cb (adds to C_B)
     - 19.6

A net that keeps its level, such as vss, or moves by a constant, such as hold and in, takes charge from the
boost as ground would: the charge on its coupling changes by vgs + vin either way.

The slope of S1's vgs against vin between full scale (0.35 V) and 0.05 V gives the C_P of the hand formula,
with C_B at the kit's model. The schematic holds the devices' own capacitance, the extraction adds the wiring:
the difference at ss -40 C is 30.2 fF against the 33.0 fF read back, which test boosted-slope-second-simulation
holds within 15 %.

.. list-table::
   :header-rows: 1

   * - case
     - C_P schematic (fF)
     - C_P extracted (fF)
     - C_B / C_P extracted
     - S1 vgs schematic (V)
     - S1 vgs extracted (V)
   * - ss -40 C 1.08 V
     - 20.7
     - 50.9
     - 8.04
     - 1.042
     - 1.001
   * - tt 27 C 1.2 V
     - 23.2
     - 53.3
     - 7.68
     - 1.156
     - 1.116

The sizing's least ratio is 7.70 at ss -40 C and 1.08 V, where S1 meets its resistance. Its former C_P estimate
(S1's gate and 10 fF for the loop and its wiring, 21.6 fF) gave C_B = 167.08 fF a ratio of 7.72. The first layout
(commit 218d862, that capacitor) extracted to C_P = 50.9 fF by the slope, a ratio of 3.3, and vgs fell from 0.985
to 0.896 V at ss -40 C. The sizing now takes c_gate_wiring = 40 fF from the extraction, so its C_P is 51.6 fF, and
C_B is the least whole size for the ratio, 4 units of 7.0 um (408.98 fF, 7.92 on the sizing's C_P). The precharge
(14 / 0.5 um in 2 fingers) and discharge (4.5 um) are sized so that C_B settles within 1 mV over the last 14 ns
of hold at ss -40 C (test bootloop-settled-ss, 0.016 mV). A precharge of 28 / 1.0 um, tried on the way, settled C_B
as well but put 28 um^2 of gate on g and raised C_P to 62.8 fF (design review W-31). The ratio at tt is under 7.70,
which the sizing does not ask for: the least ratio holds at the case where S1's resistance binds.

Phase nets
----------

Each figure is the net's whole extracted capacitance to every other net of ``phases``, which the gate that drives
it must charge besides the gates it drives. The gates are three times their first widths (README, Sampler sizes):
with the first widths, a copy of signoff's sfdr run deck at ss_cold (``signoff sim signoff/sampler.toml sfdr
--corner ss_cold --schematic``, commit ce85a1a) with the subcircuits bootswitch and phases replaced by their
``signoff extract`` netlists gave 38.0 dB at the read 5 ns into hold, because the reset phase reached S3 4.25 ns
after the clock edge (design review L-1). With the present widths the same splice gives 76.7 dB (early read 80.7,
late read 76.7). The sampler's own extraction is the next issue's.

.. list-table::
   :header-rows: 1

   * - net
     - wiring (fF)
   * - clk (port)
     - 16.1
   * - early (port)
     - 18.8
   * - earlyb (port)
     - 13.4
   * - hold (port)
     - 15.7
   * - reset (port)
     - 12.9
   * - clkb, track, tracka
     - 9.8, 11.5, 6.2
   * - track1 to track5
     - 13.9, 9.0, 8.7, 8.4, 10.5
   * - reseta, reset1, resetd
     - 6.2, 8.7, 19.0

The switches without dummies leave their ``gn`` line unconnected in both cells, so each is a floating stub of
metal2 of about 0.07 fF. LVS ignores them.
