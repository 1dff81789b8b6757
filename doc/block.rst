Routed block
============

requal_clkgen is the library's routed block. It is a small clock path of
every row cell that exists: CK enters a requal_buf_2 and passes two more
buffer stages, the third stage clocks a requal_dlat_2 that retimes D, and
buffers drive the clock and Q back out. The second stage also clocks a
requal_div2_2, and a buffer on each of its output pairs drives I and Q out
as CKI and CKQ, so that all four outputs of the divider carry one buffer
input. Each row holds one requal_bias, and fill cells close the rows.
The sign-off's routed check judges the block by the kit's DRC and by LVS,
and requires that it use every row cell as now drawn.

``make block`` builds it under build/block/ from block/requal_clkgen.v in
about 2 min, most of it in the detailed router's pin access. block/flow.tcl runs OpenROAD directly, and block/gds.tcl merges
the cells' GDS into the routed GDS in Magic.

Floorplan
---------

=========================  ==================================================
item                       value
=========================  ==================================================
die                        312.0 by 126.0 um
core                       211.2 by 75.6 um at (50.4, 25.2) um
rows                       3 rows of 440 sites, N, FS and N
instances                  3 requal_bias, 8 requal_buf_2, 1 requal_dlat_2,
                           1 requal_div2_2 and 43 fill cells
ports                      CK, CK_N, D, D_N in, CKO, CKO_N, Q, Q_N, CKI,
                           CKI_N, CKQ, CKQ_N out, on Metal2; VCC and VEE on
                           Metal5
signal routing             Metal2 to Metal5
=========================  ==================================================

The core's origin is a whole multiple of 25.2 um in x and in y, and 50.4 um
also lies on the site grid. Rows 0 and 1 share a VCC rail and rows 1 and 2 a
VEE rail.

Bias rail
---------

Each requal_bias is placed at a fixed place at the start of its row before
global placement. After the rows are filled, the flow gives each row its
own VBN net (VBN_ROW0 to VBN_ROW2), connects the VBN pin of every instance
in the row to it, fill cells included, and marks the net special. The
Metal3 bias rails join by abutment, so neither router touches VBN. The flow
stops with a message that names the row if a row holds no requal_bias.
tests/block.test checks these points on the built block. The router found
an access point for every pin, VBN included, so the DRT-0073 of an earlier
trial did not appear.

Power grid
----------

==================  =========================================================
layer               drawn
==================  =========================================================
Metal1              follow pins on every rail, 2.4 um wide
Via1                arrays of 5 rows along the whole rail, 10 cuts or more in
                    every um
Metal2              follow pins over the Metal1 ones, 2.4 um wide
Metal4              vertical straps 1.5 um wide, VCC and VEE in pairs 1.2 um
                    apart, 13.92 um pitch for each net
Metal5              horizontal stripes 2.4 um wide over the rails
Via2 to Via4        5 by 3 cuts at every strap crossing, 15 cuts a level
==================  =========================================================

A first grid had Metal1 follow pins alone. Two buffers facing each other
across the shared VCC rail then put 4.03 mA on a 2.4 um rail segment, where
Metal1 carries 2.4 mA. The Metal2 follow pins share that current. The cells
keep Metal2 out of their VCC and VEE bands (see Row template, Rail bands),
so the Metal2 follow pins can run the whole row.

Rail currents
-------------

``make rails`` runs block/rails.tcl on the routed DEF. Each cell's static
branch currents sit at their own places, from cells/CELL/CELL.rails: the
tail current of a buffer or a latch enters VCC at one load or the other and
leaves VEE across the source strips of its tail. These tables take the
specification's supply budgets (buffer 2.6 mA, latch 3.8 mA, divider
7.6 mA, bias 0.4 mA),
which are above every measured supply current. A branch between two strap
stacks splits by distance, and the layers of a rail share a segment's
current by conductance, each layer at its own worst share over the sheet
resistances of the process specification. The check then holds Metal1 to
1 mA and Metal2 to 2 mA for each um of width, and every cut of a stack or of
the Via1 stitching to 0.4 mA.

On the block it printed:

==============  =========================================  ============  =========
item            place                                      figure        limit
==============  =========================================  ============  =========
rail segment    VCC at y 50.4 um, x 124.23 to 138.15 um    3.936 mA      
  Metal1        share 0.548                                2.157 mA      2.400 mA
  Metal2        share 0.649                                2.555 mA      4.800 mA
strap stack     VCC at y 50.4 um, x 207.75 um, 15 cuts     5.510 mA      6.000 mA
Via1 stitching  VCC at y 50.4 um, x 124.93 to 125.93 um    1.817 mA      4.000 mA
==============  =========================================  ============  =========

The strap stack next to the divider is the tightest, at 92% of its limit,
and Metal1 follows at 90%. A block with heavier cells facing each other
more often, such as divide-by-2 stages in both rows, may need straps closer
than 13.92 um, and the check will say so.

What is not checked here
------------------------

The block's timing, antennas and metal density are not checked. It would
need metal fill before a tape-out, and a parent block must feed the Metal5
stripes along their length, not from their ends alone.
