held_gain after extraction
==========================

The row asks for a held gain of -1.00 to -0.75 at every corner. On the schematic the least magnitude is 0.871
(ff_hot). After R+C extraction of the sampler it is missed at the two ff corners, where the kit's low MIM corner
makes each holding capacitor 49.8 fF while the wiring on the outputs does not scale.

Analysis
--------

In hold each output shares the charge of its holding capacitor C_H with everything else on it, C_bottom, so the
gain is -C_H / (C_H + C_bottom), and the coupling between the two outputs counts twice. The sizing
(doc/sizing.rst) finds that at ff 85 C and 1.32 V the held gain reaches -0.75 when the layout adds 3.43 fF to each
output beyond the holding array's own parasitics and S2's devices. ``signoff extract signoff/sampler.toml
sampler`` read by ``checks/parasitics.tcl`` gives what the layout adds to voutp:

.. list-table::
   :header-rows: 1

   * - part
     - to fixed nets (fF)
     - source
   * - S2's own wiring inside its primitive (b to a, gn, body and g)
     - 2.68
     - ``signoff extract`` of switch_mid, the same switch
   * - routing from the lane to S2 and to the port, first floorplan (commit ef01f91)
     - about 2.4
     - voutp to vss less the array's and S2's own
   * - routing, array turned a quarter (commit 9788298)
     - about 1.6
     - the same, with 0.24 fF more between the outputs, which counts twice

S2's own wiring alone spends most of the 3.43 fF, so no routing of the outputs can bring the gain back inside the
row at ff with the present sizes. The miss is not the extraction's: Magic gives S2's b-side dummy, whose drain and
source are both voutp, only its drain area under "rc" (0.49 of the drawn 0.98 um^2), which makes the extracted
gain 0.0055 larger in magnitude at tt than the drawn junctions would (``tclsh sizing/heldgain.tcl``).

Attempt 1: the array turned, S2 under it
----------------------------------------

The first floorplan ran each output 7.7 um on metal2 from its lane, under the array's dummy column, to S2 beside
the array, and then 13 um down a metal3 riser to the bottom edge. The holding array was turned a quarter to the
left, so that the bottom plates leave its lanes downwards, and both S2 were placed under it, each output running
from its lane to S2 and beside S2 to the bottom edge.

.. list-table::
   :header-rows: 1

   * - layout
     - held_gain ff_hot
     - held_gain ff_cold
     - run
   * - first floorplan
     - -0.7397
     - -0.7410
     - ``signoff run signoff/sampler.toml --only spec -j 6``, short form, commit ef01f91
   * - array turned, S2 under it
     - -0.7350
     - @FFCOLD@
     - @RUN1@

The routing to vss fell by about 0.9 fF, but the two outputs now leave the array 1.36 um apart, and their
coupling rose from 0.75 to 0.97 fF (counted twice), while S2's earlyb coupling rose by 0.2 fF. The gain moved by
-0.005. The turned array was kept, because it halves the difference between the two halves (voutp against voutn
1.10 % in place of 1.95 %, tp against tn 0.83 % in place of 1.34 %, ``make symmetry``).

A second drawing, S2 in two fingers in place of four, was extracted but not simulated: it lowers S2's wiring on
voutp by 0.16 fF and raises the junction that Magic counts on voutp from 1.15 to 1.31 um^2, so it was not taken.

Next attempt
------------

The sizing was run with the extracted output wiring in place of its 2.5 fF allowance: 4.3 fF, S2's own 2.7 fF and
the routing's 1.6 fF (``sizing::ron::choose`` after setting ``sizing::hold::route_bottom`` to 4.3e-15, at commit
d3548e0). It finds no common mode from 0.2 V up that gives a feasible design. At 0.2 V and S2's greatest share of
the track resistance (0.8) its held gain is 0.740 at ff 85 C, against -0.7350 from the sfdr bench on the extracted
sampler. The lever that the sizing has left is the architecture's fallback, S2's gate boosted from a
vcm-referenced booster, which shrinks S2 and its wiring for the same resistance. That changes the topology and is
reviewed before it is built.
