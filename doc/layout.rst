Layout of the bootstrapped switch and the clock phases
=====================================================

``bootswitch`` and ``phases`` are drawn by ``sampler/layout.tcl`` from primitive instances, ring instances, wires,
vias and labels (README, section Layout). Both pass signoff's drc (Magic's full rules and the kit's KLayout deck),
lvs and pex with parasitics "rc", ``make ringcheck`` and ``make primcheck``. The figures on this page come from
runs on commit 41503c8, whose layouts are those of the later commits on this page's history:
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
     - 65.06 x 39.64
     - 2579
     - 25 (6 transistors, 4 MIM units and 12 dummy units, 3 more in the 4-finger precharge)
     - 115.7 fF, 357 resistors
   * - phases
     - 51.74 x 17.59
     - 916
     - 30 transistors
     - 150.7 fF, 1464 resistors

Boosted node
------------

C_P is the capacitance of the boosted node (S1's gate ``g`` and the boot capacitor's top plate ``ct``, one node
while S1 tracks) to nets that stay put in track. Coupling to ``in``, ``out`` and ``cb`` moves with the input and
loads nothing; coupling between ``g`` and ``ct`` is inside the node. The extraction gives the boosted node's
wiring to fixed nets as follows.

.. list-table::
   :header-rows: 1

   * - other net
     - capacitance from g and ct (fF)
   * - vss (the n-well on ct, 118.9 um^2 at 120 aF/um^2, is 14.3 fF of it)
     - 25.3
   * - vdd
     - 8.9
   * - hold
     - 4.3
   * - the switches' unconnected gn stubs (4 of the 5 touch g or ct)
     - 0.1
   * - total to fixed nets
     - 38.6
   * - in, out and cb (following the input, not counted)
     - 26.5

The slope of S1's vgs against vin between full scale (0.35 V) and 0.05 V gives the C_P of the hand formula,
with C_B at the kit's model. The schematic holds the devices' own capacitance, the extraction adds the wiring:
the difference at ss -40 C is 37.1 fF against the 38.6 fF read back, which test boosted-slope-second-simulation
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
     - 25.6
     - 62.8
     - 8.06
     - 1.043
     - 1.003
   * - tt 27 C 1.2 V
     - 28.9
     - 66.0
     - 7.67
     - 1.151
     - 1.113

The sizing's least ratio is 7.70 at ss -40 C and 1.08 V, where S1 meets its resistance. Its former C_P estimate
(S1's gate and 10 fF for the loop and its wiring, 21.6 fF) gave C_B = 167.08 fF a ratio of 7.72. The first layout
(commit 218d862, that capacitor) extracted to C_P = 50.9 fF by the slope, a ratio of 3.3, and vgs fell from 0.985
to 0.896 V at ss -40 C. The sizing now takes c_gate_wiring = 52 fF from the extraction, C_B is 4 units of 7.8 um
(505.62 fF, ratio 7.95 on the sizing's C_P of 63.6 fF), and the precharge (28 / 1.0 um in 4 fingers) and discharge
(4.5 um) grew with it so that C_B still settles within 1 mV over the last 14 ns of hold at ss -40 C (test
bootloop-settled-ss). The ratio at tt is under 7.70, which the sizing does not ask for: the least ratio holds at
the case where S1's resistance binds.

Phase nets
----------

Each figure is the net's whole extracted capacitance to every other net of ``phases``.

.. list-table::
   :header-rows: 1

   * - net
     - wiring (fF)
   * - clk (port)
     - 14.0
   * - early (port)
     - 15.9
   * - earlyb (port)
     - 11.4
   * - hold (port)
     - 13.1
   * - reset (port)
     - 10.0
   * - clkb, track, tracka
     - 7.1, 8.7, 2.8
   * - track1 to track5
     - 11.2, 6.9, 7.1, 6.7, 8.2
   * - reseta, reset1, resetd
     - 2.8, 7.0, 16.7

The switches without dummies leave their ``gn`` line unconnected in both cells, so each is a floating stub of
metal2 of about 0.07 fF. LVS ignores them.
