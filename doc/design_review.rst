Design review findings
======================

Two reviews of the plan raised the cases below. The first looked at ordinary
operation, limits and budgets, with small schematic-level ngspice decks. The
second read the plan and the specification for cases that a row could pass
while the circuit fails; its cases were then run here on the bias cell where
they apply. This table keeps each finding that held, what was done about it,
and which test or run covers it now. "Later" means that the part is not built yet; such items
stand in signoff/pending under a ``plan:`` key.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A single pair driven at L0 puts its tail NMOS at VCC - VBE, 1.38 V to
       1.80 V over the corners, above the 1.32 V of an lv device, and the
       extra VDS raises the mirror current by about 30%.
     - high
     - An rppd degeneration resistor of about 300 ohm between the common
       emitter and the tail drain of every pair driven at L0.
     - Now: buffer_vds (at most 1.20 V) and buffer_supply (at most
       2.37 mA) at every corner, supply and temperature end, and the fault
       buffer_no_degeneration, which the sign-off catches on buffer_vds.
   * - 2
     - A tail reference taken from (VCC - VGS)/R spreads by about 25% and
       starves the divider at the slow corner.
     - high
     - requal_bias is a current-mode bandgap: each branch carries
       V_BG/R_C, so the tail current moves only with the rppd sheet
       resistance, and the swing I*R_L follows resistor ratios.
     - Now: bias_unit_current, 435 uA to 558 uA over three corners, two
       supplies and two temperatures, on the extracted layout.
   * - 3
     - The swing while toggling at 50 GHz falls below 250 mV at ss.
     - high
     - Swing rows are taken settled; the amplitude at speed belongs to the
       rate row (at least 150 mV), and the latch loop is held to about 8 fF
       a node.
     - Now: buffer_swing and latch_swing at every corner, supply and
       temperature end, and the loop capacitances of the first latch
       extraction in Row template, Template height; div2_swing, 266 mV to
       319 mV on the extracted divider, whose outputs carry 8.0 fF to 8.4 fF
       (datasheet of requal_div2_2). Later: div2_rate.
   * - 4
     - One buffer on I and none on Q moves the phase of Q to 85 degrees.
     - medium
     - Equal loads on all four divider outputs in every phase bench and in
       the routed block; mirror-symmetric latches.
     - Now: the routed block loads each of the divider's four outputs with
       one buffer input, and the divider's I and Q wiring differ by 0.20 fF.
       Later: div2_phase_order and the fault that exchanges I and Q.
   * - 5
     - A divider with slow clock edges divides by one.
     - medium
     - A limiting clock stage at the divider input, and a CK max_transition
       in Liberty.
     - Now: the latch's and the divider's Liberty give CK and CK_N a
       max_transition of 100 ps, the top of the grid. div2_slow_edges reads
       0.5 at every corner. The divider without its stage reads 0.5 too, so
       the fault that removes it is not caught and is listed as a miss.
   * - 6
     - A switched emitter follower resets to VCC - VBE, which saturates a
       tree driven at L0, and an L1 output has no legal sink.
     - high
     - Release 2 starts with its own level plan and review.
     - Later: a bench that runs the tree and the reset switch together.
   * - 7
     - The sign-off's energy item may not serve a CML cell, whose dynamic
       energy is close to zero.
     - medium
     - The characteriser writes what it measures; if the item fails for this
       reason it is listed with a 'tool:' reason and an own energy check
       stands in.
     - Now: the item failed on requal_buf_2 and requal_dlat_2 for this
       reason and stands in signoff/pending with a 'tool:' reason. The
       characteriser's own tests check its energy against VCC C dV on an
       ideal switch.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A bias that never starts still passes bias_startup, because VBN
       settles quickly to its stuck value. This held for the first bandgap
       simulated here: without a start-up pull-down, the amplifier's input
       pair runs out of common-mode range at low current, and at -40 C the
       cell stayed at 161 uA (ss) to 284 uA (tt) a unit while settle_us read
       about 1 us.
     - high
     - A start-up that holds PG low until Q1 conducts, and an own row on the
       unit current at the end of the start-up run (400 uA to 600 uA).
     - Now: bias_startup_current, and the fault bias_no_startup, which the
       sign-off catches at ss, -40 C.
   * - 2
     - The divider's rate row can pass from an ideal clock with open
       outputs, and no row checks the buffer's amplitude at 50 GHz.
     - high
     - div2_fmax will drive CK from an extracted requal_buf_2 and load every
       output with one, for the rate and the phase.
     - Later: listed as plan:case:div2_driven_by_buffer.
   * - 3
     - The rail budget averages the current, while one static 2 mA branch
       near one end of a strap interval puts 1.6 mA on a 1.2 um rail.
     - medium
     - Rails sized for the worst static branch at its place, and a check of
       each rail segment in the routed block.
     - Now: block/rails.tcl on requal_clkgen (``make rails``), with each
       cell's branch currents at their places from cells/CELL/CELL.rails.
       Metal1 alone failed (4.03 mA on a 2.4 um shared VCC rail, where a
       buffer faces another across it), so the block's grid draws Metal2
       follow pins over the rails. See Routed block.
   * - 4
     - No row checks VCE in the bias cell, whose natural circuits put more
       than 1.4 V across an HBT.
     - high
     - The HBTs of requal_bias are diode-connected, and the start-up's
       sensing HBT sits under an hv NMOS cascode. An own row takes the
       highest VCE of every npn13G2 over the whole power-up run.
     - Now: bias_vce, at most 0.81 V.
   * - 5
     - Tail NMOS see more than 1.32 V while the bias is still off during
       power-up.
     - high
     - VBN must rise with VCC: the bias settles 0.74 us to 0.94 us after
       the start of a 1 us ramp. The buffer, latch and divider benches will
       also take tail VDS through the ramp.
     - Now: bias_startup_tail_vds, a 2 mA tail under a degenerated HBT with
       its base at VCC, at most 1.14 V, and buffer_vds and latch_vds, each
       the highest tail and sink VDS of its bench from the start of the
       supply ramp, and div2_vds the same for the divider's three tails and
       two sinks, at most 1.20 V.
   * - 6
     - Two bias cells on one VBN can block each other's start-up if the
       start-up senses VBN, leaving every tail at half current.
     - medium
     - The start-up of requal_bias senses its own Q1 current, never VBN.
     - Now: bias_shared, two cells on one VBN with the second powered 2 us
       later, row bias_shared_unit_current.

Routed-block review
-------------------

A trial block of four buffers and two bias cells in two rows, placed and
routed by OpenROAD, then checked with the kit's DRC, raised five more
findings. They concern the block more than the cells, and requal_clkgen,
the library's routed block, now covers them.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 8
     - The power grid's Via1 arrays land next to our own cuts in the VEE
       band of requal_bias, and the kit's DRC reports V1.b spacing errors.
     - high
     - No Via1, Via2 or Via3 cut in the VCC and VEE bands and no Via3 cut
       in the VBN band. The template refuses such a cut, and requal_bias
       was redrawn to keep its cuts out.
     - Now: template-4.1 to template-4.19 and template-5.1 to
       template-5.10 (the later ones keep Metal2 clear of the bands for
       the block's Metal2 follow pins), the drawn checks of every cell, and the DRC of the
       routed block requal_clkgen, whose grid drops via stacks on the rails
       wherever its straps cross them.
   * - 9
     - VBN routed as an ordinary net stops detailed routing, or is wired
       round the fill cells' rails so that layout and database disagree.
     - high
     - VBN is joined by abutment within a row, with one requal_bias a row,
       and is never routed. Each row's VBN is its own net.
     - Now: block/flow.tcl gives each row its own special VBN net after
       detailed placement and stops on a row without a requal_bias
       (tests/block.test), and the routed check's DRC and LVS pass on
       requal_clkgen. Its router found an access point for every pin, so
       DRT-0073 did not appear.
   * - 10
     - One VBN shared by two rows sees each row's VEE drop as a tail
       current error of about 12%.
     - high
     - Every tail mirrors a diode on its own row's VEE, as in finding 9.
     - Now: one VBN net a row in requal_clkgen, and block/rails.tcl on
       its rails. Later: the divider's rate row on its own bias.
   * - 11
     - A strap's via stack carries 4.2 mA through 10 cuts rated 0.4 mA
       each.
     - medium
     - One cut for each 0.4 mA at every level of a strap's stack.
     - Now: block/rails.tcl counts the cuts at every level of each
       strap's stack against the current it feeds. Each stack of
       requal_clkgen has 15 cuts a level.
   * - 12
     - pdngen took the width of its follow pins from a 0.04 um piece of
       internal VEE wiring on the supply pin of requal_bias.
     - low
     - The LEF shows VCC and VEE as their rails alone, with the rest of the
       supply wiring under OBS, and the block flow gives the follow-pin
       width.
     - Now: the LEF writer's own tests (tests/lef.test), and
       block/flow.tcl, which gives the follow pins their width.

The figures above come from ``signoff run signoff/requal.toml`` on the
extracted layout of requal_bias (spec and faults checks). Of the stuck
currents of case 1, 161 uA comes from the sign-off's run of the fault
bias_no_startup, and 284 uA from benches/bias_startup.sp run in ngspice on
the schematic without N4 at tt, -40 C.
