Row template
============

Every REQUAL cell is drawn on one template, so that cells abut in rows,
flipped rows share a rail, and OpenROAD can place them on one site. The
numbers live in tech/template.tcl, which every layout script sources, and in
tech/requal_site.lef. A change of height is one edit there and a re-run of
the layout scripts.

+----------------------+------------------------------------------------------+
| item                 | value                                                |
+======================+======================================================+
| site                 | ``requal_site``, 0.48 um wide (the Metal2 pitch),    |
|                      | 25.2 um high, CLASS CORE                             |
+----------------------+------------------------------------------------------+
| cell width           | a whole number of sites                              |
+----------------------+------------------------------------------------------+
| VCC rail             | Metal1 along the top edge, 1.2 um inside the cell    |
+----------------------+------------------------------------------------------+
| VEE rail             | Metal1 along the bottom edge, 1.2 um inside the cell |
+----------------------+------------------------------------------------------+
| bias rail VBN        | Metal3, 0.6 um wide, centred 3.0 um above the bottom |
|                      | edge, across the whole width                         |
+----------------------+------------------------------------------------------+
| substrate ties       | a ptap strip under the VEE rail (Activ 0.3 um to     |
|                      | 0.9 um above the bottom edge), running to both side  |
|                      | edges; its contacts stay 0.36 um inside each edge    |
+----------------------+------------------------------------------------------+
| signal pins          | Metal2, on the 0.48 um grid, away from the side      |
|                      | edges                                                |
+----------------------+------------------------------------------------------+
| internal wiring      | Metal1 and Metal2; Metal3 only for the bias rail;    |
|                      | Metal4 and above stay free                           |
+----------------------+------------------------------------------------------+
| rows                 | flipped every other row, sharing VCC or VEE          |
+----------------------+------------------------------------------------------+
| rail bands           | no Via1, Via2 or Via3 cut in the VCC and VEE bands   |
|                      | (the 1.2 um of each rail), no Via3 cut in the VBN    |
|                      | band (the 0.6 um of the bias rail)                   |
+----------------------+------------------------------------------------------+
| Metal2 near rails    | no Metal2 in the VCC and VEE bands or within 0.24 um |
|                      | of them (below 1.44 um or above 23.76 um in the      |
|                      | cell); Metal2 may cross the VBN band                 |
+----------------------+------------------------------------------------------+

Rail bands
----------

A block's power grid drops a via array wherever a strap crosses a rail,
and the straps can cross a row anywhere along it. A cut of our own in a
band would then sit next to the grid's vias, so the bands are kept free of
the cuts listed above. A cell reaches a rail on Metal1 and puts its cuts
above the band. requal_bias, for example, brings its emitters down on
Metal2 to Metal1 pads on the VEE rail, with its Via1 cuts and its Metal2
starting 0.26 um above the band. That margin matters because a cut just
outside a band can still be closer than the Via1 spacing to a grid via at
the edge of the rail.

The template enforces the rule. requal::rect refuses a Via1, Via2 or Via3
cut, under any of Magic's names for it, whose square touches a band, and
requal::finish scans the whole layout, devices included, before it writes
the GDS. Either one stops the script with a message that names the cell,
the cut and the band. A cut whose edge lies exactly on a band edge counts
as inside, so the nearest cut that passes is one grid step (5 nm) away.
The VCC and VEE bands continue past the cell edge, because a flipped row
shares the rail with the cell beyond it.

The block's power grid also draws a Metal2 follow pin 2.4 um wide over
every shared rail, which covers the VCC or VEE band of each cell and is
stitched to the Metal1 rail by Via1 along its length. A cell therefore
keeps its Metal2 out of those bands and 0.24 um away from them. That is
the kit's space to a line wider than 0.39 um (M2.e in the SG13G2 Layout
Rules), larger than the plain Metal2 space of 0.21 um (M2.b). The template
refuses such Metal2 in requal::rect and in the scan of requal::finish as it
refuses the cuts. It counts every Magic type that carries Metal2, the Via1
and Via2 contacts among them, so a signal pin drawn too near a rail fails
too, and a Via1 or Via2 cut needs those 0.24 um from a supply band rather
than one grid step. Metal2 whose edge lies exactly 0.24 um from a band
passes.
Metal1 may fill any band, and Metal2 may cross the VBN band.

The LEF of a cell shows VCC and VEE as their rails alone, and the rest of
the supply wiring under OBS. pdngen takes the width of its follow pins from
the narrowest shape of a supply pin, so a short piece of internal wiring
on the pin would otherwise set it.

Devices
-------

The kit's devices are drawn by its KLayout PCells. tech/devices.py reads
tech/devices.txt, one device a line, and writes one GDS file a device under
build/gds/dev/. A layout script reads them into Magic after
``gds readonly true``, so the GDS that Magic writes keeps the PCells' layers
as they are (the EXTBlock of rppd among them). The script then places the
devices and draws the wiring, the wells, the ties and the pins with the
helpers of tech/template.tcl.

A few rules of the kit shape every cell:

* An n-well of a PMOS at VCC may run up to the top edge, because the cell
  above shares VCC. Any other well keeps 1.8 um from that edge (NW.b1).
* Thick-oxide regions of neighbouring hv devices either overlap or keep
  0.86 um apart (TGO.e), so hv devices are placed in groups.
* Magic draws contact cuts up to the edge of a contact area, so ties are
  drawn with their contact area 0.1 um inside the diffusion and with Metal1
  over the whole tie.

Fill cells
----------

requal_fill_1 and requal_fill_8 hold the two rails and the bias rail and
nothing else, and their LEF is CLASS CORE SPACER. They carry no substrate
tie, so the tie strip of a row has a gap at each fill cell; every other cell
ties the substrate under its own VEE rail.

Output balance
--------------

Both outputs of a CML pair hang from VCC, so a pair whose settled swings
differ has its two outputs centred at different levels. The differential
signal then carries an offset of half the difference, and one edge of it
crosses zero early while the other crosses late. On the clock of the
divide-by-2 this changes the time that CK is high, and that time is the
delay from I to Q. A duty cycle of D gives Q a phase of D times 180 degrees
after I, so the divider's window of 87 to 93 degrees allows D to move by
1/60.

We give the imbalance of the clock path one degree of the three, and leave
the rest for layout and load asymmetry (about 2 fF of wiring on one side
already costs about two degrees). One degree is a change of 0.0056 in D, or 0.11 ps of
the 20 ps input period at 50 GHz. At that rate the clock is close to a sine.
With 176 mV single-ended at ss (the extracted requal_buf_2 on its own), the
differential signal has an amplitude of 176 mV and a slope of
2 pi f times 176 mV, about 55 mV/ps, at its crossing. The high time changes
by the swing difference over that slope, so 0.11 ps allows 6.1 mV.

Every buffer, latch and divider bench therefore prints the difference of the
settled swings of each output pair (balance_mv), and its row allows at most
6 mV. A load resistor 10% longer on one side gives about 26 mV.

Bias ripple
-----------

Every tail in a row mirrors VBN, so a ripple on VBN is a ripple of the tail
current in every cell of the row, quiet cells included. A tail NMOS runs at
an overdrive of at most 0.2 V, and its current moves by dI/I = 2 dV/V_ov,
which is 1% for each millivolt of VBN. A tail-current error of 12% stops the
divide-by-2 near its rate, while the swing could lose 15% (294 mV settled at
ss against the 250 mV minimum), so the divider sets the budget. The corner
runs already hold the static spread of the tail current, but the ripple adds
to errors that no corner run shows (mismatch and VEE drops along a row), so
we give it a quarter of the 12%. The budget is 3% peak to peak, about 3 mV of
VBN at 0.2 V of overdrive.

benches/vbn_ripple.sp measures it on a unit replica tail at a VDS of 0.6 V
while 16 requal_buf_2 (a full row of about 0.5 mm) toggle in phase at 500 MHz
on one requal_bias. The replica stands for a quiet cell of the row. Without
decoupling in the cells, a row misses the budget by a factor of two, because
the switching tails kick VBN through their gate-drain capacitance and the
rail holds little besides the tail gates themselves. Trials on schematic
netlists met it at every corner with about 150 um2 of lv NMOS from VBN to
VEE in each CML cell, while the bias cell's own decoupling device would have
to grow past the size of the whole cell. Every CML cell therefore carries
that decoupling (requal_buf_2 holds 155 um2).

Template height
---------------

The height stays 25.2 um. The first latch layout, extracted and simulated at
ss, 125 C and 2.375 V, fits its four tiers (the NMOS row under the bias
rail, the clock tier, the data and hold pairs, and the loads under VCC)
between the rails. The present layout raised its clock tier by
0.35 um to make room for the tail resistor RT, and still fits. At that
corner the cell swings 290 mV settled (latch_swing) and tracks alternating
data up to 51.6 GHz with at least 150 mV at Q (latch_rate), so there was no
reason to trade height for shorter loop wiring. tech/template.tcl is
unchanged.

The loop nodes carry this much extracted wiring capacitance, summed over
every capacitor of the net in build/extracted/requal_dlat_2.spice:

=====  ==========  ===============================================
Net    C (fF)      Role
=====  ==========  ===============================================
Q      5.16        output, collector of QD2 and QH2, base of QH1
Q_N    5.09        output, collector of QD1 and QH1, base of QH2
ED     8.97        emitters of the data pair, collector of QC1
EH     6.90        emitters of the hold pair, collector of QC2
T      4.42        emitters of the clock pair, top of RT
TD     15.1        tail drain, bottom of RT
=====  ==========  ===============================================

Q and Q_N stay well inside the 8 fF of the plan. ED is about 1 fF over it,
because its Metal2 run crosses the cell to reach QD1 and QD2 at the outer
edges, and we accepted that rather than bring the data pair to the middle,
where the hold pair's crossing already sits. TD carries the whole drain
plate of the tail and no longer counts for the loop (see the latch's
datasheet, Closing edge).

requal_bias is drawn in four tiers (HBTs, resistors, hv NMOS, PMOS) and
fits the height with about 0.3 um to spare between tiers.
