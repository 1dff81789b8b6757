Characterisation
================

The timing views of the library come from our own characteriser,
char/characterise.tcl. It simulates the netlist that ``signoff extract``
writes for each cell (build/extracted/CELL.spice), because that is the
netlist the sign-off simulates again, and it uses the kit's models at the
corners of the locked specification. ``make liberty`` runs it and writes
build/lib/requal_tt.lib, requal_ss.lib and requal_ff.lib and the Verilog
models under build/verilog/. ``make update`` copies them into lib/ and
cells/, and the sign-off's rebuilt check compares the two.

How a cell is run
-----------------

Every run places requal_bias around the cell, with exactly the fixture lines
of signoff/requal.toml, so that the tail currents come from the real bias and
not from an ideal source. The cell under test has its own 0 V source in VCC,
so its supply current is kept apart from the bias cell's.

An input pair is driven by two straight ramps that switch together, from
VCC − 0.3 V to VCC and back, and each output carries the table's load. The
arcs therefore assume that both rails of an input switch together, which
the rails of a latch or divider output do not. At 25 ps and 20 fF in
lib/requal_tt.lib, requal_dlat_2 takes 7.69 ps from CK to Q rising and
12.6 ps from CK_N to Q_N falling, so Q rises about 5 ps before Q_N falls.
The next cell switches where the two rails cross, which lies between
their arrivals, so one rail's arrival alone can be early or late by as much
as the two differ. Constrain and time both rails of every pair, so that the
timing brackets the real crossing.

Each edge is its own transient, started from the operating point of the state
before it. The pair's HBTs heat themselves (the model's thermal time
constant is about 5 ns for Nx = 2), so a run that holds both edges gives the
second edge the temperatures of the first state. In a trial of that kind the
delay of Y_N rising at 100 ps input slew and 5 fF came out at −0.07 ps,
against 2.86 ps from a settled start, which is what the sign-off simulates.
A cell that toggles at speed sits between the two, so the tables are the
settled case and not a bound.

The characteriser runs ngspice in batch mode, one thread a run, in one
folder for each worker (build/char/workerN), with as many workers as cores.
The seed is fixed. A run that fails, or a figure that does not resolve,
stops the whole characterisation with the cell, arc, corner and grid point.

Figures
-------

+---------------------+---------------------------------------------------------+
| figure              | definition                                              |
+=====================+=========================================================+
| delay               | input at the middle of its drive levels to output at    |
|                     | the middle of its own settled levels                    |
+---------------------+---------------------------------------------------------+
| slew                | output from 20% to 80% of its own settled swing         |
+---------------------+---------------------------------------------------------+
| input slew (index)  | 20% to 80% of the 0.3 V drive, so the ramp lasts the    |
|                     | slew over 0.6                                           |
+---------------------+---------------------------------------------------------+
| pin capacitance     | charge from the input source over the 0.3 V step, with  |
|                     | the settled base current taken out, mean over the grid  |
+---------------------+---------------------------------------------------------+
| leakage             | the cell's own static supply power in each input state  |
|                     | (cell_leakage_power is their mean)                      |
+---------------------+---------------------------------------------------------+
| energy              | supply charge beyond the settled currents of the two    |
|                     | states, times VCC, over 0.6 ns from the edge; each      |
|                     | output of a pair carries half of the cell's edge        |
+---------------------+---------------------------------------------------------+
| requal_bias leakage | the fixture's supply power, mean over all runs          |
+---------------------+---------------------------------------------------------+

The grid is 5, 25 and 100 ps of input slew by 5, 20 and 60 fF of load, so a
requal_buf_2 input (about 16 fF) and a fanout of three lie inside it. Every
input has a max_transition of 100 ps and every output a max_capacitance of
60 fF. Units are ps, fF, uW and fJ.

Liberty holds the bias cell with its pin and supply and no timing, because
OpenROAD places it. The fill cells are left out. Their VBN pin holds no
signal, and the sign-off would ask Liberty for it.

The Verilog specify delays are the middle grid point (25 ps, 20 fF) of the
typical Liberty, written between the generated-part markers of each model.

Latches
-------

A latch has two kinds of run. A delay run holds four transients at one grid
point of CK or D slew and load. D to Q is taken both ways while CK is high.
For CK to Q, CK closes at 2 ns, D changes behind the closed latch at 4 ns,
and CK opens at 6 ns with the table's slew, once for each level of D. The
quiet phases are long because the hold pair and the data pair change
temperature when they take over the tail, and the edge that is measured
should see settled devices, as the sign-off's own runs do.

Setup and hold of D are taken against the closing (falling) edge of CK on a
grid of 5 ps and 100 ps for the slew of D (index_1) and of CK (index_2).
A constraint run holds four searches, setup and hold for each edge of D, in
one ngspice process. Each search runs both ends of a bracket of 25 ps each
way, which must work and fail, and then halves it six times, so a knee is
known to 0.78 ps, and Liberty takes the smallest offset that worked. A trial
works when the latch ends with the right level, 200 ps after the latest
edge that the bracket allows.
For a hold, neither output may also move by half its swing or more on the
way, which is how the sign-off judges an output that should stand.

ngspice now and then stops a trial at a breakpoint with a time step too
small, and the same deck passes at another largest step. A constraint run
that stops so is therefore run again at 4 ps and then 3 ps instead of 5 ps,
and the count of such runs is printed at the end. Any other failure, or a
third stop, ends the characterisation as for a pair.

Dividers
--------

The divide-by-2 has no reset, so each run starts from the start state that
the sign-off configuration gives the cell (I and Q low). Its nets are held
there by ``.ic`` for the operating point, with CK low and CK_N high, as the
sign-off starts the cell. The clock then makes four edges at one slew: CK
rises and I rises, CK falls and Q rises, CK rises and I falls, CK falls and
Q falls, while I_N and Q_N move the other way. Every output rail so makes
both edges once. At each edge the two outputs that hold may move by less
than half the swing, or the run fails, which catches a divider that races
through both latches.

One run holds all three slews at one load, the slowest first, so a corner
takes three runs. The edges follow each other 2 ns and one ramp apart, as
the sign-off walks a sequential cell with a vector every 2 ns. The HBTs'
temperatures depend on how long each state lasted, and a temperature
difference across the limiting stage's pair moves its crossing further the
slower the clock edge is. The 100 ps edges therefore come straight from the
start state, and the faster edges follow them.

Liberty gives each output rail a flip-flop on its own clock rail, as the
latch does for Q_N:

+--------+---------------------+---------------------+------------------------+
| output | flip-flop           | takes               | arc                    |
+========+=====================+=====================+========================+
| I      | IS on CK            | Q_N                 | CK, rising_edge        |
+--------+---------------------+---------------------+------------------------+
| I_N    | ISN2 on !CK_N       | Q (the complement   | CK_N, falling_edge     |
|        |                     | of Q_N)             |                        |
+--------+---------------------+---------------------+------------------------+
| Q      | QS on !CK           | I                   | CK, falling_edge       |
+--------+---------------------+---------------------+------------------------+
| Q_N    | QSN2 on CK_N        | I_N (the complement | CK_N, rising_edge      |
|        |                     | of I)               |                        |
+--------+---------------------+---------------------+------------------------+

The first variable of each group is 0 at power-up, so I and Q start low and
I_N and Q_N high, which is the start state. CK and CK_N have a
max_transition of 100 ps, the slowest edge with which the limiting stage
must still divide. The energy of a clock edge is shared by the two outputs
that it switches, and the leakage is given for each level of the clock pair.

Energy of a CML cell
--------------------

A CML cell draws a constant tail current, so its energy an edge is close to
zero and can be negative. The sign-off's energy item cannot judge it (see
the ``tool:`` row in signoff/pending). Our tests run the characteriser on an
ideal stand-in, a 2 mA switch into 150 ohm loads with 30 fF inside on Y only,
where an edge that raises Y must draw VCC × 30 fF × 0.3 V = 22.5 fJ and one
that lowers it must give the same back. The same run checks the delays
against 0.69 RC, the slews against ln(4) RC, the pin capacitance and the
leakage. For requal_buf_2 itself the tests compare the built Liberty with
hand calculations of the load delay, the supply current and the pin
capacitance from the kit's models, and the rising and falling delays with a
second simulation.

The divider's stand-in is two such latches of ideal pairs in a loop, which
are never open together, with different capacitances inside on I, Q and the
complements. Its delays, slews and energy are checked in the same way. For
requal_div2_2 itself, a second simulation measures Q after both falling
edges of CK with ngspice's own measures and compares them with the built
Liberty at 100 ps slew and 5 fF, where the two edges are several ps apart.

Run size
--------

Each grid point of a pair cell is one ngspice run holding both edges. For
requal_buf_2 that is 9 runs a corner, 27 in all, about 7 s of CPU a run.
requal_dlat_2 adds 9 delay runs and 4 constraint runs a corner, and a
constraint run takes about a minute. With both cells, ``make liberty`` ran
67 ngspice runs (one of them again at a smaller step) in 225 s with 8
workers on the development machine, about 29 minutes of CPU, and in 783 s
with 2 workers in a CI run on two cores.

requal_div2_2 adds three runs a corner, one for each load, and a run takes
12 s to 19 s. With the divider, ``make liberty`` ran 76 ngspice runs (one of
them again at a smaller step) in 882 s with 2 workers on two cores of the
development machine, of which the nine divider runs took 134 s of CPU, about
67 s of the whole.
