Method
======

These notes describe how imsettle measures a cell. The numbers that verification needs are given here
once; the code takes the same values from its own constants.

Benches
-------

Every bench is a template under ``templates/`` with a title line. It includes the model files, the
netlist and one instance of the cell, whose nets carry the cell's port names. VPWR and VPB are tied to
the corner's supply, VGND and VNB to ground.

.. list-table::
   :header-rows: 1

   * - rule
     - value
   * - input edge
     - ideal ramp, full swing in index * ``slew_derate_from_library`` / (upper - lower slew threshold as
       a part of the swing), so the time between the slew thresholds is the table index times the derate
   * - delay
     - 50% of the input to 50% of the output
   * - transition
     - time between the slew thresholds (20% and 80% in sky130, from the upper one when falling),
       divided by ``slew_derate_from_library``
   * - other outputs
     - the first load index
   * - initial state
     - set by an earlier clock edge in the same transient
   * - tolerance
     - ``reltol=1e-4`` for tables; the operating point of leakage at ``reltol=1e-6 vntol=1e-9``
       and ``itl1=2000``
   * - time step
     - a twentieth of the expected output edge, from 1 ps to 20 ps

The time step matters. The first clock-to-Q deck of ``imsettle measure --cells dfxtp_2`` (nine points
of the 7 by 7 grid) was rerun with ``ngspice -b`` at fixed steps on 2026-12-22. Against the 2 ps run, a
10 ps step put the 20 ps transitions at the small loads up to 1.9 ps long (8.6%), and a 5 ps step up to
0.3 ps. The step is therefore a twentieth of the expected output edge.

The decks load only the FET files of ``libs.tech/combined`` that the corner's section names. One
dfxtp_2 clock-to-Q deck of a single point took 1.8 s with them and 5.6 s with the whole section (run
with ``ngspice -b`` on 2026-12-22). ``tests/models.rs`` keeps the two equal within 0.05% at one grid
cell of dfxtp_2.

Engine
------

A deck runs many points in a ``.control`` loop (``alterparam``, ``reset``, ``tran``). Each point is
tagged by an ``echo`` line, and its results are printed with 15 digits. A result that is absent, not a
number or follows an ngspice error stops the run with the point and its deck named.

A transient that stops with "timestep too small" is never a verdict, because the measures after it
still print values of the partial waveform. The point is found by the tags around the message, its
values are dropped, and it is run once more in a deck of its own (``rerun-K`` in the deck's folder)
with a tenth of its ``tstep``, which is also its largest step. A second stop fails the run with the
point and both decks named. Note that ngspice exits with status 1 when the last transient of a deck
stopped this way, which is read as that point's stop and nothing else.

Searches are grouped by cell and table. Each group proposes a round of points, gets all of them back
and proposes again, without waiting for other groups. A round is packed into decks of
ceil(points / free workers) points, at most 40; when every worker is busy, the round is split for all
of them. Each deck runs as one ngspice process with one thread in its own folder under
``build/runs/``. Results are cached by a hash of the template, the point's parameters and the files
included, so a point is never simulated twice.

Every ngspice process runs in a process group of its own. On SIGINT or SIGTERM, imsettle sends SIGTERM
to every running group, SIGKILL to any left 2 s later, and exits with 128 plus the signal. Cache
entries, results and Liberty files are written beside their target and renamed, and no write is left
half done at the exit, so a rerun resumes from the cache. ``tests/interrupt.rs`` interrupts a measure of
dfxtp_2 once its 49 grid points are cached and checks that the resumed run writes the same Liberty file
as an uninterrupted one.

Clock-to-Q tables
-----------------

Each output arc is run on the kit's grid of the same arc (7 clock slews by 7 loads). The grid is read
only from a table whose template names input_net_transition as ``variable_1`` and
total_output_net_capacitance as ``variable_2``, and any other order is refused. One transient per
point gives both edges: the first clock edge stores a 1, the second carries a 0 to Q and the third a 1.
The centre of every grid cell is then simulated and compared with bilinear interpolation of its four
corners. Where any of the four tables misses by more than 5% or 2 ps, whichever is larger, the midpoints
of that cell are added to both axes and the new points are simulated, at most twice an axis. An arc
that still misses is left out of the Liberty file.

The transparent arc of a latch (D to Q while GATE is held high) runs on the kit's grid of the same arc,
7 data slews by 7 loads, with the same centre check and refinement (``templates/data_to_q.sp``). GATE
rises first, at the first slew index, and stays high. D then falls and rises in one transient, each
edge at the point's slew. A point is refused unless Q lies within 10% of the supply of D's level just
before D's first edge, and GATE stays above 90% of the supply from then to the end. Each delay
must be positive, so Q crosses after D.

Pin capacitance
---------------

Each input moves once in every state that the other input and the stored value allow, at the first
slew index. Its capacitance is the charge drawn from its source over the edge and the settling after
it, divided by the swing. Liberty gets the largest value of each edge over the states.

While a latch's enable is high, Q follows D, so a state with the enable high and a stored level unlike
D's never stands and is left out, here and in leakage. dlxtp_1 then has 12 moves where dfxtp_2 has 16,
and 6 leakage states (the six that the kit lists) where dfxtp_2 has 8. Both kinds use the same
sequence. The enable is high from the first edge on, so where it stays high, the level that D then
takes is the stored one.

As a second method, ``imsettle verify`` drives D through 50 kOhm with CLK low and Q at 0 and compares the
50% delay with that of the same resistor into 2 fF. The two must agree within 25%.

Leakage
-------

Leakage is a DC figure. After the last edge of a transient, the dfxtp_2 supply current still decays
over microseconds, so the transient only sets the state. In the state !CLK&!D&!Q, the ground current
averaged over 10 ns was 0.55 nA at 25 ns and 27 pA at 3 us (a leakage deck of
``imsettle measure --cells dfxtp_2`` extended to 3 us and rerun with ``ngspice -b`` on 2026-12-22). The
operating point is then solved from the voltages that it left (``.nodeset``), at ``gmin=1e-15``.
The default gmin of 1e-12 S adds 1.8 pA at every off junction, more than the devices' own leakage.
The power is the current drawn from VPWR, VPB and the inputs held high, times the supply. As a check,
the current returned through VGND, VNB and the inputs held low must give the same power within 1%.

Q must keep its stored level within 10% of the supply at the operating point, or the run stops, and
the operating point must be reached by Newton iteration from the carried voltages. Every fallback of
ngspice (gmin stepping, source stepping, the transient operating point) starts again from zero volts,
and at ff_n40C_1v95 three of the eight states of dfxtp_2 fell back and stored the other level. The
stacked inner nodes (``a_561_413#`` and ``a_1017_47#`` in !CLK&D&Q) stand far from their DC levels
when the transient ends, because at -40 C the currents that settle them are tiny, and the iteration
needs up to 347 steps against the default limit of 100 (``itl1``). The limit is therefore 2000, and
``templates/leakage.sp`` refuses a log that names any fallback. With these, every state of dfxtp_2 and
dlxtp_1 holds at tt, ss and ff, where the iteration took at most 41, 31 and 347 steps (the decks of
``tests/leakage.rs`` with ``rusage totiter`` after the ``op``, run on 2026-12-22). The state that failed
first is kept as ``tests/cases/leakage/dfxtp_2_ff_not_clk_d_q.toml``.

Pulse width
-----------

The min_pulse_width of a latch's enable is the shortest high pulse after which Q keeps the new level
(``templates/pulse_width.sp``). A first pulse stores the other level, D moves while the latch is
closed, and the measured pulse follows, with D held to the end. The width runs between the 50%
crossings of the pulse's two edges. The deck measures it, and it must be the width asked within
0.01 ps. A pulse narrower than its ramps allow never reaches vdd and is the triangle that its two
ramps make. Q must end within 10% of the supply of the new rail to pass and within 10% of the old one
to fail, and anywhere else is an error. Q carries the second load index of the enable arc, and D and
the first pulse have the first slew index.

Each slew of the kit's grid and each level of D is bisected under pass-fail to under 0.1 ps, from a
bracket of 10 ps and the full swing plus 1 ns. The Liberty value is the larger of the two levels. The
time step follows the rule of the tables, taken from the faster of the pulse's ramp and the expected
output edge, which gives 1 ps for dlxtp_1. At a fifth of that step its widths at tt moved by less than
0.01 ps (the pulse group run on dlxtp_1 at both steps on 2026-12-22).

In the same run, the pulses that kept Q at the slews 0.5 ns and 1.5 ns were triangles of 242 ps and
279 ps. The kit's values there, 0.833 ns and 2.5 ns, are the full ramps of those slews, the shortest
pulses that reach vdd. Any pulse that reaches vdd and is at least as wide as ours lies above our
triangle at every instant.

Setup and hold
--------------

A constraint is searched in its own sense: a larger offset gives the cell more time. For setup the
offset runs from the data's 50% crossing to the clock's, positive when data leads. For hold it runs
from the clock's crossing to the data's, positive when data changes after the clock. The bench
(``templates/constraint.sp``) stores the other level with a first clock edge, so every capture is an
edge of Q, and Q carries the second load index of the clock arc (1.45 fF for dfxtp_2).

.. list-table::
   :header-rows: 1

   * - check, D edge
     - D at the first edge, before the offset, after it
     - Q after a passing capture
   * - setup, rise
     - 0, 0, 1
     - 1
   * - setup, fall
     - 1, 1, 0
     - 0
   * - hold, rise
     - 1, 0, 1
     - 0
   * - hold, fall
     - 0, 1, 0
     - 1

Each point is decided by two criteria on the same transient. Pass-fail asks that Q ends within 10% of
the supply of the intended rail; a Q between the rails at the end is an error. Pushout also asks that
the delay from the clock to Q's last crossing is at most 1.10 times the settled delay. The settled
delay is simulated at the pass-fail boundary plus both full ramps plus 200 ps, and a second point
1 ns further out must agree within 0.5%, else the search fails. Where the correct outcome leaves Q
unchanged, the second criterion is that Q stays within 10% of the supply of its rail.

A search first simulates both ends of its bracket and widens it at most four times, then bisects
pass-fail to under 0.1 ps, then takes the settled reference, then bisects pushout from every point
simulated so far to under 0.1 ps. The passing end of each bracket is the value. The brackets of the
first grid come from an offset sweep at the first slews (10 ps steps from -200 ps to 200 ps), widened
by the growth of the ramps. Where every point of the sweep failed, it goes on with the same span just
above, and where every point passed, just below, at most four times. The shipped ss setup of dfxtp_2
with D falling is 266 ps at the first slews, beyond the first span. Later points start 20 ps either
side of the interpolated pass-fail value.
The time step is 5 ps at most. Against 1 ps it moved the dfxtp_2 setup delays by at most 0.13 ps
(one deck of 32 points rerun with ``ngspice -b`` at both steps on 2026-12-22).

The table starts on the kit's 3 by 3 grid. The centre of every grid cell is searched and compared with
bilinear interpolation of its corners. Where a centre misses by more than 2 ps, the cell that misses
most on each axis along which it bends adds its midpoint to that axis, at most twice an axis. The
bend is judged from the grid, by the second divided difference along each axis. An axis is grown
when its estimated error is at least half the other's. One point an axis a pass keeps a table to
25 grid points, because every point is a whole search of some 25 transients. A table whose final
centres still miss is left out of the Liberty file and stands on ``signoff/pending`` with its worst
miss. Where more than one state of the other pins or of Q is legal, each is searched and the Liberty
value is the largest.

For dfxtp_2 at tt all four tables are left out (``imsettle measure --cells dfxtp_2`` on 2026-12-22).
Their surfaces bend most at the smallest slews, where two halvings of the kit's intervals leave
centres 4.9 to 13.8 ps off. An earlier run that added the midpoint of every missed cell to both
axes went to 64 grid points and 68 centres a table, 11,382 transients for the four, and still
missed by 2.5 to 3.2 ps in the first interval.

``imsettle verify`` runs a separate bisection to 0.01 ps at ``reltol=1e-5`` with its own settled
reference. A table in the library is checked at its four corners, its middle grid point, a third
into its first interval and two thirds into its last on both axes, against the written value. A table
left out is checked at its grid points against the measured value. Every point must agree within 2 ps.

Metastability
-------------

At the first slews of each D edge, the metastable point t_m is bisected on the setup bench under
pass-fail at ``reltol=1e-6 abstol=1e-15 vntol=1e-9``. It starts from the 0.1 ps pass-fail bracket of
the setup search at the same slews and stops under 1e-16 s. Clock-to-Q is then simulated at 9 points
a level at distances of 10, 1, 0.1 and 0.01 ps steps beyond t_m on the capture side. Every point must
lie at least ten bracket widths from t_m.

The fit follows On Metastability Resilience of Multi-Gate MOSFETs, section II. A least-squares line of
delay against ln(distance) is fitted over every window of five consecutive points whose delay is more
than 1.10 times the settled delay. The delay falls as the distance grows, so tau is the negated slope,
and the steepest window (the largest tau) is taken with its intercept a. Then T0 = 2 exp(a / tau),
with the absolute clock-to-Q on the delay axis, and MTBF = exp(S / tau) / (T0 f_clk f_D), equation (2),
at f_clk = 300 MHz and f_D = 150 MHz (The Devolution of Synchronizers, "Reliability example"). For a
two-flop synchronizer S is the clock period less the pushout setup at the same slews. K is tau over
the FO4 of the corner, and no value of K is assumed.

The model is written to ``build/meta/CORNER/metastability.csv`` with every number in its shortest
exact form, and to the cell's Liberty group as ``define``\ d attributes with their unit in the name.
``imsettle verify`` holds it to four checks:

- tau within 25% of tau fitted by the same rule on a denser sweep (27 points a level at a third of
  the step, and nine at 0.001 ps);
- the fitted line within 5% or 2 ps of fresh runs at the geometric middles of the winning window's
  neighbouring points, which the fit never saw;
- MTBF recomputed by ``tcl/mtbf.tcl`` from tau, T0 and S within 1e-9 relative;
- tau within 1% of the committed ``reports/tt_025C_1v80/metastability.csv``, so that a change of the
  netlist or the fit shows.

FO4
---

The metastability figure K is tau over the fanout-of-four inverter delay, as in the talk "The
Devolution of Synchronizers" (slides "Latch Model" and "New rule of thumb"). FO4 is measured on a
chain of six sky130_fd_sc_hd__inv_1 driven by an ideal 50 ps ramp. Every stage output also drives three
more inv_1 inputs, placed as separate instances with their outputs open. FO4 is the mean of the
rising and falling 50% delays of the fourth stage, from one transient with both input edges, at
``reltol=1e-4`` and a largest step of 1 ps.

As a second method, a ring of eleven such stages is started by holding one node low for the
operating point. Its period, read between the fourth and fifth rising crossings of one node, must be
twice the stage count times FO4 within 10%.

Findings report
---------------

Delays and transitions are compared with the shipped tables in percent at the kit's grid points.

Setup and hold are compared in picoseconds at the kit's grid points. Each class of arc (setup, hold)
gets one absolute figure: the worst miss of bilinear interpolation at the final centres of our own
tables of that class, and at least 2 ps. A shipped constraint is trusted only when it lies within
that figure of ours in absolute value. One smaller than ours by more than the figure is optimistic, and one larger by
more is pessimistic. Both are listed as misses by cell and arc, because a value far on the safe side is
still a wrong reference number, and because a bench error that made our constraints too small would
otherwise make every shipped value look safe.

Mapping
-------

The written libraries must map with Yosys. ``yosys/map.tcl`` elaborates a design without abc
(``proc``, ``flatten``, ``opt_clean``, ``simplemap``) and maps its registers with one ``dfflibmap``
over every library given. Yosys stops with "cannot be legalized" when no library holds a cell for a
register, so a library of a latch alone cannot map a flop. The synchronizer is therefore mapped with
every written library of the corner read together.

.. list-table::
   :header-rows: 1

   * - design
     - registers
     - expected cell
   * - ``yosys/synchronizer.v``
     - two rising-edge flops in series on one clock, no reset
     - sky130_fd_sc_hd__dfxtp_2
   * - ``yosys/latch.v``
     - one latch, transparent while the enable is high
     - sky130_fd_sc_hd__dlxtp_1

The script prints a ``register`` line for each storage cell before mapping, a ``cell`` line for each
cell after it and an ``unmapped`` line for each storage cell left, then ``done`` with the three counts
from ``select -count``. Every register must become the expected cell. A Yosys error, a line that does
not parse, a count that disagrees with its lines and a storage cell left unmapped each fail the check.

``dfflibmap`` maps a latch onto a cell with a ``latch`` group that names ``enable`` and ``data_in``
and an output pin whose function is the group's state. Among cells that fit a register it takes the
one of least area. A copy of the dfxtp_2 library renamed to dfxtp_1 with less area took both flops
of the synchronizer, so a second plain D flop in the corner moves the expected cell.
