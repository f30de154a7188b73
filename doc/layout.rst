Layout of the sampler
=====================

``sampler``, ``bootswitch`` and ``phases`` are drawn by ``sampler/layout.tcl`` from primitive instances, ring
instances, wires, vias and labels (README, section Layout). The three cells pass signoff's drc (Magic's full rules
and the kit's KLayout deck), lvs and pex with parasitics "rc", ``make ringcheck``, ``make primcheck`` and
``make symmetry``. Unless a section names another run, the figures on this page come from
``signoff run signoff/sampler.toml -j 6 -v`` (short form, commit 8ef0437) for sizes, device counts and wiring, and
from ``signoff extract signoff/sampler.toml sampler phases`` at commit 1d43204 read by ``checks/parasitics.tcl``
for the capacitances of single nets.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - bounding box (um)
     - area by signoff (um^2)
     - devices matched by LVS
     - extracted wiring
   * - sampler
     - 178.96 x 72.60
     - 12992
     - 118
     - 551.1 fF, 4275 resistors
   * - bootswitch
     - 58.28 x 36.44
     - 2124
     - 23 (6 transistors and a second finger of the precharge, 4 MIM units and 12 dummy units)
     - 99.5 fF, 198 resistors
   * - phases
     - 54.04 x 24.89
     - 1352
     - 30 transistors
     - 218.2 fF, 1355 resistors

Sampler
-------

The two halves are mirror images about the vertical centre line, the right half drawn by the left half's code
through the mirror. ``make symmetry`` compares the extracted wiring of each differential pair and the coupling of
each phase net onto the two outputs:

.. list-table::
   :header-rows: 1

   * - pair
     - left (fF)
     - right (fF)
     - difference
   * - vinp / vinn
     - 14.13
     - 14.13
     - 0.05 %
   * - tp / tn
     - 17.30
     - 17.45
     - 0.83 %
   * - voutp / voutn
     - 14.89
     - 14.72
     - 1.10 %
   * - g of xbootp / xbootn
     - 14.13
     - 14.13
     - 0.00 %
   * - ct of xbootp / xbootn
     - 44.20
     - 44.20
     - 0.00 %
   * - early onto voutp / voutn
     - 0.214
     - 0.214
     - 0.00 %
   * - earlyb onto voutp / voutn
     - 1.106
     - 1.106
     - 0.00 %

hold, reset and clk do not couple onto either output. The differences of tp / tn and voutp / voutn are the
holding array's own: it couples tn onto voutp by 0.649 fF and tp onto voutn by 0.384 fF, as caparray_mid does
alone.

Each output carries the following extracted wiring. The coupling to tp lies in parallel with the holding
capacitor, and that to voutn counts twice in the differential gain.

.. list-table::
   :header-rows: 1

   * - far end
     - voutp (fF)
     - of it, the holding array alone (fF)
   * - vss (the array's dummies and the substrate included)
     - 6.72
     - 4.15
   * - tp
     - 4.35
     - 4.34
   * - earlyb (S2's dummies' gate line beside b)
     - 1.11
     - 0
   * - voutn
     - 0.97
     - 0.73
   * - vcm
     - 0.88
     - 0
   * - tn
     - 0.65
     - 0.65
   * - early
     - 0.21
     - 0

S2's own lines give 2.68 fF of it (the extraction of switch_mid, the same switch: b to a 0.87, gn 0.83, body 0.78
and g 0.20 fF), the routing below the array about 1.6 fF. With these the held gain misses its row at ff
(doc/attempts/held_gain.rst). ``tclsh sizing/heldgain.tcl`` sums the bottom plate's load by hand from this
extraction and S2's capacitances at the operating point, and gives -0.762 at tt against -0.768 from the sfdr
bench (commit ef01f91, test heldgain-bench-tt holds them within 5 %).

The phase nets carry the following wiring in the sampler, phases' own included. Each is driven by one gate of
phases.

.. list-table::
   :header-rows: 1

   * - net
     - wiring (fF)
   * - clk
     - 18.8
   * - early
     - 40.5
   * - earlyb
     - 43.1
   * - hold
     - 43.3
   * - reset
     - 27.3

The supply current rose with them from 8.5 uA at tt on the schematic to 23.4 uA after extraction, and to 42.3 uA at
fs_hot, against the row's 50 uA.

Bootstrapped switch
-------------------

The boosted-node figures below come from runs on commit 423cfc0: ``signoff extract signoff/sampler.toml
bootswitch`` read by ``sizing/boosted.tcl`` and ``sizing::bootloop::netlist_run`` (sizing/bootloop.tcl) for S1's
gate-source voltage. ``doc/sizing.rst`` gives the same vgs and C_P figures from ``make sizing``.

Boosted node
~~~~~~~~~~~~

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
late read 76.7). The outputs now leave phases on its bottom edge near the middle, so the table below is from the
extraction at commit 1d43204. On the sampler's own extraction the read 5 ns into hold gives 81.9 dB at ss_cold and
fs_cold (design review L-1).

.. list-table::
   :header-rows: 1

   * - net
     - wiring (fF)
   * - clk (port)
     - 16.3
   * - early (port)
     - 14.2
   * - earlyb (port)
     - 9.6
   * - hold (port)
     - 11.4
   * - reset (port)
     - 16.8
   * - clkb, track, tracka
     - 9.7, 11.3, 6.2
   * - track1 to track5
     - 13.6, 9.2, 8.1, 8.7, 9.5
   * - reseta, reset1, resetd
     - 6.2, 8.1, 18.6

The switches without dummies leave their ``gn`` line unconnected in the three cells, so each is a floating stub of
metal2 of about 0.07 fF. LVS ignores them.
