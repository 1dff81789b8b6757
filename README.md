# REQUAL

REQUAL is a current-mode logic (CML) cell library for the IHP SG13G2 process, built around its npn13G2 SiGe HBTs. It rebuilds the clocking and reset of a 1-to-4 charge-sampling front end (a half-rate clock, quadrature quarter-rate clocks from a divide-by-2, four 25% reset pulses and switched emitter-follower reset switches) as row cells. Every cell sits on one template, 25.2 um high on a 0.48 um site, with VCC and VEE rails on Metal1 and the tail bias rail VBN on Metal3. The cells abut in rows and can be placed and routed by OpenROAD.

The supply is 2.5 V (2.375 V to 2.625 V) with the substrate as VEE. VCC must take at least 1 us to rise from 0 V to its final value, because the tails are protected only once requal_bias has brought VBN up. A faster ramp can put more than 1.32 V on a tail NMOS. Every signal pin swings 300 mV below VCC. The tail currents are mirrored from VBN, which the bias cell sets from a bandgap across an rppd resistor, so the swing follows resistor ratios and not the supply or the temperature.

## Cells

| cell | function | state |
|---|---|---|
| requal_bias | tail reference for the VBN rail | Built. Drawn checks and specification rows pass. In Liberty with its supply and no timing. |
| requal_buf_2 | CML buffer, 2 mA tail | Built. Drawn checks, specification rows, logic, Liberty and arcs pass, energy items open. |
| requal_dlat_2 | CML D-latch with its own clock followers, 2 mA tail | Built. Drawn checks, specification rows, logic, Liberty and arcs pass, energy items open. The stretch row latch_clk_q is missed at ss. |
| requal_div2_2 | CML divide-by-2, I at 0 and Q at 90 degrees, with a limiting clock stage | Built. Drawn checks, logic, Liberty, arcs and the div2 and div2_edges rows pass, energy items open. At ss it was seen not to divide a 50 GHz clock, so div2_rate and div2_phase_order are not met there. Their bench div2_fmax is not built yet. The fault without the limiting stage is a listed miss. |
| requal_fill_1, requal_fill_8 | rails and bias rail only | Built. Drawn checks pass. |

The other cells of the plan are listed, with what is missing, in the pending list (see below). Each cell has its schematic, layout script and Verilog model in cells/CELL/, its LEF in lef/ and its datasheet in doc/cells/. The Liberty files of the three corners are in lib/.

## Building

The build needs the IHP SG13G2 kit under `$PDK_ROOT` (the folder that holds `ihp-sg13g2`) and these tools on `PATH`: tclsh with tcllib, Magic 8.3, KLayout with Python, xschem, ngspice, Netgen, OpenROAD and `signoff`. The plan names xschem 3.4 and ngspice 45. Where this machine has another version, that version is used (here xschem 3.4.7 and ngspice 45).

Two commands do everything on a fresh machine:

    make          # builds every view and runs the sign-off
    make test     # our own tests, then the sign-off

`make` exports the netlists from the schematics, draws the kit's devices, runs the layout scripts, extracts, writes the LEF views, characterises the extracted cells into Liberty and Verilog delays (char/characterise.tcl, as many ngspice workers as cores), places and routes the block requal_clkgen (block/flow.tcl in OpenROAD, merged with the cells' GDS by block/gds.tcl in Magic) and then runs `signoff run signoff/requal.toml`. `make test` also checks the rail currents of the routed block (block/rails.tcl). Every step writes under build/. `make update` copies the built LEF, Liberty and Verilog models into lef/, lib/ and cells/, and `make datasheets` writes doc/cells/ from the last sign-off run.

## Using the cells in a block

A block of REQUAL cells is placed and routed like any standard-cell block, with a few rules that come from the bias rail and the rail currents. block/flow.tcl follows all of them and can serve as a start.

- Read the kit's technology LEF, tech/requal_site.lef and lef/*.lef. Timing comes from lib/requal_tt.lib, requal_ss.lib and requal_ff.lib. The arcs assume that both rails of an input switch together, but the rails of a latch or divider output cross some ps apart, so one rail's arrival after such a cell can be early or late by several ps. Constrain and time both rails of every pair, because the real crossing lies between their arrivals. The fill cells are not in Liberty, and requal_bias has no timing.
- Rows are on `requal_site` (0.48 by 25.2 um) and flip every other row, so that neighbouring rows share a VCC or a VEE rail. The core starts a whole multiple of 25.2 um from the die origin, in x and in y.
- Every row holds exactly one requal_bias. Placing it at a fixed place at the start of each row is the simplest way.
- VBN is local to its row and is never routed. The Metal3 bias rails join by abutment, fill cells included. After detailed placement, give each row its own VBN net, connect the VBN pin of every instance in the row to it, and mark the net special so that neither router takes it. Rows must never share a VBN net, because a difference in VEE between rows would move their tail currents.
- Fill the rows with requal_fill_8 and requal_fill_1.
- Where a requal_div2_2 output drives another cell, give the other three outputs an equal load, because an unequal load moves the phase of Q.
- The power grid puts follow pins 2.4 um wide on Metal1 and on Metal2 over every rail, joined by Via1 along their length, and straps them up to Metal5 at least every 15 um of row, with at least one cut for each 0.4 mA at every level of each strap's via stack. The cells keep every cut out of the rail bands, so the grid's vias may land anywhere on a rail. Give the follow pins their width, because pdngen would otherwise take the narrowest supply pin shape of a cell.
- Route signals on Metal2 to Metal5, and then run `tclsh block/rails.tcl BLOCK.def` on the routed DEF. It checks every rail segment and every strap against the cells' branch currents at their places (cells/CELL/CELL.rails).

In our block (build/block/requal_clkgen), the router found an access point for every pin, VBN included.

## Sign-off

`signoff` is a tool the project needs. It judges what the project has built: DRC, LVS and extraction of each layout, the LEF abstracts, the Verilog and Liberty views against fresh simulations, the benches on the extracted netlists at every corner, and the DRC and LVS of the routed block. Only a last line of `SIGNOFF PASS` is signed off. While items are still open, the run ends in `SIGNOFF OPEN`.

Every open item is listed in signoff/pending, with its reason. That list also holds every cell, specification row and fault of the plan that is not built yet, under keys of the form `plan:...`, so it is empty only when the library is complete. A test case that fails and stays in is marked with the tcltest constraint knownMiss and listed as `miss:FILE:CASE` (for example `miss:datasheet:datasheet-1.9`). `make test` skips it, then runs it alone and fails if it passes or has no row. The specification itself is signoff/requal.limits.toml, a locked copy that is never edited here.
