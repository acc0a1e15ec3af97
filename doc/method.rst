Method
======

These notes describe how imsettle measures a cell. The numbers that verification needs are given here
once; the code takes the same values from its own constants.

Where these notes name the four-cell run, the figures come from ``imsettle run --corner tt_025C_1v80
--cells dfxtp_2,dlxtp_1,dfrtp_1,dfsbp_1 --workers 8`` on 2026-12-24. Its measure took 46,687
transients, 12,936 CPU s and 1,667 s wall. After two code changes (the clear and preset tables and the
refinement passes of the constraints, both below) a second measure ran 824 more transients and took
the rest from the cache, and ``imsettle model``, ``report`` and ``verify`` followed with the same cells.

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
       a part of the swing), so the time between the slew thresholds is the table index times the derate.
       Every edge takes the thresholds of its own direction.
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
with ``ngspice -b`` on 2026-12-22). ``tests/device_models.rs`` keeps the two equal within 0.05% at one grid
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

Every clock-to-Q bench of a cell with a clear or preset holds that pin at its idle level, and an
output that the arc does not measure (Q_N beside Q of dfsbp_1, and Q beside Q_N) carries the first
load of the grid.

The clear and preset arcs (RESET_B to Q of dfrtp_1, SET_B to Q and to Q_N of dfsbp_1) run on the
kit's grid of the same arc, 7 slews of the asynchronous pin by 7 loads, with the same centre check and
refinement (``templates/async_to_q.sp``). D is held at the level opposite the value that the pin
forces, and a rising clock edge at the first slew index stores it, so the output starts at the other
level. Once the output has settled, the clock moves to its resting level, and 2 ns after that the pin
asserts with the ramp of the point's slew in its own direction (falling, for these active-low pins).
The delay runs from the pin's input threshold to the output's, and the transition is taken between the
slew thresholds of the output edge. A point is refused unless the output lies within 10% of the supply
of the rail that it leaves just before the pin asserts.

Only the tables of the output edge are measured and written. The edge comes from the level that the
asserted pin leaves on the output, as the storage group gives it, so RESET_B to Q and SET_B to Q_N have
cell_fall and fall_transition and SET_B to Q has cell_rise and rise_transition. An arc whose
timing_type says otherwise (a clear whose output rises) is refused.

The Liberty states no clock level for these arcs, so every point runs once with the clock resting low
and once with it resting high, and the larger value of each table is written, point by point, as a
when-less arc is merged from its states. A delay and a transition of one point can then come from
different levels. Taking both from the run with the slower delay was tried and left out: the
transition table then jumps where the slower delay changes level, and two of the three async arcs of
dfsbp_1 missed a centre by 7.6% and 14.1% (the first measure of the four-cell run). The results record
the level that set each entry, and the report counts them for every table.

In the four-cell run every centre of every arc holds on the kit's 7 by 7 grid, and every arc is
written. The median errors against the shipped tables, and for the clear and preset tables the
points at which the clock resting high gives the slower value, are:

.. list-table::
   :header-rows: 1

   * - arc
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
     - CLK high slower, delay and transition
   * - dfxtp_2 CLK to Q
     - +0.2%
     - +4.3%
     - +6.3%
     - +0.8%
     -
   * - dlxtp_1 GATE to Q
     - +4.2%
     - +3.5%
     - +13.3%
     - -1.8%
     -
   * - dlxtp_1 D to Q
     - +6.3%
     - +6.5%
     - +13.3%
     - -1.7%
     -
   * - dfrtp_1 CLK to Q
     - +7.4%
     - +4.0%
     - +21.5%
     - -0.8%
     -
   * - dfrtp_1 RESET_B to Q (clear)
     -
     - -0.2%
     -
     - -1.0%
     - 28 and 21 of 49
   * - dfsbp_1 CLK to Q
     - +1.2%
     - +3.1%
     - +16.6%
     - -1.4%
     -
   * - dfsbp_1 CLK to Q_N
     - +8.9%
     - -2.6%
     - +18.7%
     - -0.4%
     -
   * - dfsbp_1 SET_B to Q (preset)
     - +5.1%
     -
     - +18.2%
     -
     - 42 and 7 of 49
   * - dfsbp_1 SET_B to Q_N (clear)
     -
     - +1.7%
     -
     - +18.6%
     - 45 and 7 of 49

The median of the absolute errors over all 1470 entries is 5.47%. On both async arcs of dfsbp_1 the
delay is slower with the clock high at most points and the transition with the clock low.

Pin capacitance
---------------

Each input moves once in every state that the other inputs and the stored value allow, at the first
slew index. Its capacitance is the charge drawn from its source over the edge and the settling after
it, divided by the swing. Liberty gets the largest value of each edge over the states.

The clock stores the level at its first edge with every asynchronous pin idle. The other inputs then
take their side levels, so an asserted RESET_B or SET_B holds the value that was stored. A state in
which an asserted pin would hold the other value never stands and is left out. dfrtp_1 and dfsbp_1
then have 36 moves each (12 a pin) and 12 leakage states, the twelve that the kit lists. Before the
move, every output must lie within 10% of the supply of its level (Q_N the inverse of the stored
value), or the run stops and names the state. The ``when`` of a state names the inputs in the order of
the cell description and then every output (``CLK&D&RESET_B&!Q``).

While a latch's enable is high, Q follows D, so a state with the enable high and a stored level unlike
D's never stands and is left out, here and in leakage. dlxtp_1 then has 12 moves where dfxtp_2 has 16,
and 6 leakage states (the six that the kit lists) where dfxtp_2 has 8. Both kinds use the same
sequence. The enable is high from the first edge on, so where it stays high, the level that D then
takes is the stored one.

As a second method, ``imsettle verify`` drives D through 50 kOhm with CLK low, every asynchronous pin
idle and Q at 0, and compares the 50% delay with that of the same resistor into 2 fF. The two must
agree within 25%. Each asynchronous pin is released through the same resistor with CLK and D low.

In the four-cell run the written capacitances of dfrtp_1 and dfsbp_1 lie 0.8% below to 21.0% above
the kit's, and those of dfxtp_2 and dlxtp_1 8.1% to 20.0% above.

.. list-table::
   :header-rows: 1

   * - pin
     - ours fF, rise and fall
     - kit fF, rise and fall
   * - dfrtp_1 CLK
     - 2.064, 2.064
     - 1.871, 1.706
   * - dfrtp_1 D
     - 2.144, 2.144
     - 2.006, 1.949
   * - dfrtp_1 RESET_B
     - 3.791, 3.922
     - 3.632, 3.561
   * - dfsbp_1 CLK
     - 2.030, 2.030
     - 1.852, 1.692
   * - dfsbp_1 D
     - 2.469, 2.469
     - 2.488, 2.233
   * - dfsbp_1 SET_B
     - 3.822, 3.985
     - 3.424, 3.337

The second method of the same run gave 1.886 fF on D and 3.784 fF on RESET_B of dfrtp_1, and 2.245 fF
on D and 3.633 fF on SET_B of dfsbp_1, which are -12.1%, +1.4%, -9.1% and -4.9% from the bench's value
in the same state. On D of dfxtp_2 and dlxtp_1 it gave -12.2% and -16.0%.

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

Every output must keep its level within 10% of the supply at the operating point, or the run stops, and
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

An edge can leave an inner node between two off transistors some 0.3 V beyond a rail, where no DC
level lies, so every nodeset is clamped to the rails. At tt the state CLK&!D&!RESET_B&!Q of dfrtp_1
took 2182 steps from the voltages of its transient and 29 from the clamped ones. The clamp moved the
leakage of dfxtp_2 and dlxtp_1 by at most 1.1e-6 of its value.

In the four-cell run the leakage of dfrtp_1 lies between 12.2 and 23.6 pW over its 12 states, against
the kit's 5.7 to 15.5 pW, and that of dfsbp_1 between 11.2 and 29.0 pW, against 11.4 to 19.8 pW.
State by state, dfrtp_1 lies 15.0% below to 295.7% above the kit's, the four states with Q high
furthest above, and dfsbp_1 41.4% below to 115.6% above. dfxtp_2 lies 29.8% to 142.9% above and
dlxtp_1 23.9% below to 43.3% above. In all 38 states the power returned through VGND, VNB and the low
inputs agreed with the supplied power within 0.01%.

At ff_n40C_1v95 the iteration does not converge in two states of dfrtp_1 (CLK&!D&!RESET_B&!Q and
CLK&D&!RESET_B&!Q) and in the six states of dfsbp_1 with Q high and CLK or SET_B low, and the bench
refuses them (a leakage bench run of 2026-12-23). For CLK&!D&!RESET_B&!Q it did not converge within
100000 steps, nor from the solution that it reaches in 352 steps at ``reltol=1e-5``, so that corner
has no leakage of these two cells yet.

Pulse width
-----------

The min_pulse_width of a latch's enable, of a flop's clock or of an asynchronous pin is the shortest
pulse after which Q takes the value that the pulse must give it. A clock or enable pulse stores D,
and a pulse on RESET_B or SET_B forces the value of its pin. An earlier clock edge of the same
transient first stores the other value. D then moves, settles at least 0.5 ns before the measured
pulse begins and holds to the end. The width runs between the 50% crossings of the pulse's two edges.

Each pulse is searched in every state that ``function::pulse_states`` derives from the storage group.
A state gives a level to every other input and the stored value, and it is kept where it can stand
before the pulse and a pulse too short to act leaves another value than a long one. A state that
cannot fail is refused before any simulation, such as a RESET_B pulse while Q already holds 0. A
clock pulse therefore runs in the two stored values, with D opposite and every asynchronous pin idle.
A RESET_B or SET_B pulse runs at both CLK levels and both D levels, with the stored value opposite the
forced one, which makes four states.

.. list-table::
   :header-rows: 1

   * - pin and pulse
     - Liberty table
     - bench
     - before the measured pulse
     - what the pulse times
   * - dlxtp_1 GATE high
     - rise_constraint
     - ``templates/pulse_width.sp``
     - a first pulse stores the old level, and D moves while GATE is low
     - the latch taking D before the falling edge closes it
   * - dfxtp_2 CLK high
     - rise_constraint
     - ``templates/pulse_width.sp``
     - a first pulse stores the old level, and D moves while CLK is low, so the master takes it
     - the slave taking the master's level before the falling edge closes it
   * - dfxtp_2 CLK low
     - fall_constraint
     - ``templates/pulse_width_low.sp``
     - a first rising edge stores the old level, CLK stays high, and D moves while the master is
       closed
     - the master taking D before the rising edge that ends the pulse closes it
   * - dfrtp_1 and dfsbp_1 CLK high and low
     - rise_constraint and fall_constraint
     - as for dfxtp_2
     - as for dfxtp_2, with RESET_B or SET_B held idle
     - as for dfxtp_2
   * - dfrtp_1 RESET_B low, dfsbp_1 SET_B low
     - fall_constraint
     - ``templates/pulse_width_async.sp``
     - a first clock pulse stores the value opposite the forced one, CLK then falls or stays high as
       the state has it, and D moves to its level 0.5 ns after CLK has settled
     - the forced value reaching both latches, so that it stays after the pin is released

Only the enable of a latch open high, the clock of a rising-edge flop (``clocked_on`` the bare pin
name) and an asynchronous pin asserted low, pulsed low, are measured. Any other pulse in a cell
description is refused. A bench drives the pulsed pin, CLK and D, and holds every other asynchronous
pin at its idle level. Every output carries the load, so Q_N of dfsbp_1 is loaded as Q is. The high
and low tables of one pin go in one min_pulse_width timing group, whose related_output_pin is Q, as in
the kit's Liberty.

The deck measures the width, and it must be the width asked within 0.01 ps. Both edges of the
measured pulse take the ramp of the point's slew. A pulse narrower than its ramps allow never reaches
the far rail and is the triangle that its two ramps make, peaking below vdd when high and dipping
above ground when low. Q is read 1.5 ns after the pulse's last ramp ends, plus a margin for the load.
It must lie within 10% of the supply of the rail that the pulse's value gives it to pass, and within
10% of the rail of the stored value to fail. Anywhere else is an error. Q carries the second load
index of the clock arc, and D and the first edges have the first slew index.

Each slew of the axis and each state is bisected under pass-fail to under 0.1 ps, from a bracket of
10 ps and the full swing plus 1 ns. The Liberty value is the largest over the states, and the report
names the state that set it (the first in the order of ``pulse_states`` where two tie). The axis
starts on the kit's three slews, which stay on it. The midpoint of each interval, rounded to 0.1 ps,
is then decided in every state at the two ends of the bracket of direct widths that the interpolated
width lies within 5% or 2 ps of, the specification's bound against a direct run. The 5% is of the
direct width, so the bracket runs from the interpolated width over 1.05 to the interpolated width
over 0.95, or 2 ps either side where that is wider. The widest state decides: the centre misses above
if any state fails at the high end, and below if every state passes at the low end. An interval whose
centre misses gains its midpoint as a slew, searched in every state, at most three times, and the
centres of the new intervals are decided in turn. The report lists each table's slews, the added
widths and the centres. The ``pulse_midpoints`` check of ``imsettle verify`` searches every written
table afresh at the midpoint of each interval of its slews, in every state under the same
conditions, and the widest state must lie within 5% or 2 ps of the written table interpolated there.
Its searches use the measuring bench, so it checks the interpolation between searched widths and not
the bench. The time step follows the rule of the tables, taken from the faster of the pulse's ramp and the expected
output edge, which gives 1 to 1.1 ps for both cells. At a fifth of that step the widths of dlxtp_1 at
tt moved by less than 0.01 ps (the pulse group run on dlxtp_1 at both steps on 2026-12-22). For
dfxtp_2, the last passing and the last failing pulse of each of its 12 searches were run again at a
fifth of the step, and every one kept its outcome (rerun on 2026-12-22 from the results of that day).
For RESET_B of dfrtp_1 and SET_B of dfsbp_1 the same rerun of their 24 searches (on 2026-12-23) kept
47 of the 48 outcomes. The passing end of SET_B at 0.01 ns in !CLK&!D&!IQ, 224.13 ps, failed at a
fifth of the step. Bisected again to under 0.1 ps, the edge of that state lay between 224.13 and
224.20 ps at a fifth of the step and between 224.08 and 224.15 ps at a 25th. The state that sets the
table there, !CLK&D&!IQ, lay between 224.28 and 224.36 ps and between 224.30 and 224.38 ps, against
the 224.31 ps written. The edges of the asynchronous benches thus move by up to about 0.1 ps with the
step, without a trend.

The widths of the four-cell run of 2026-12-24 follow (``imsettle run --cells
dfxtp_2,dlxtp_1,dfrtp_1,dfsbp_1`` after the centre check), with the state that set each written
width, the width at the one slew added, and the width of every other state at 0.01 ns. The widths
at the kit's slews equal those of the run before the centre check. The kit gives 833.3 ps at 0.5 ns
and 2500 ps at 1.5 ns for every pulse. To the 0.1 ps shown, the written widths of dfxtp_2 and dlxtp_1 equal those of ``imsettle
measure --cells dfxtp_2,dlxtp_1`` on 2026-12-22, and the RESET_B and SET_B widths of every state equal
those of the pulse groups of dfrtp_1 and dfsbp_1 run alone at one worker on 2026-12-23, the results
that the reruns above started from. The clock pulses of dfrtp_1 and dfsbp_1 have not been rerun at a
finer step.

.. list-table::
   :header-rows: 1

   * - pulse
     - written state
     - ours ps at 0.01, 0.5, 1.5 ns
     - added at 1.0 ns, ps
     - kit ps at 0.01 ns
     - other states at 0.01 ns, ps
   * - dlxtp_1 GATE high
     - D&!IQ
     - 171.6, 242.3, 278.8
     - 276.2
     - 177.5
     - 92.1 in !D&IQ
   * - dfxtp_2 CLK high
     - D&!IQ
     - 160.2, 283.8, 355.3
     - 337.5
     - 178.6
     - 118.6 in !D&IQ
   * - dfxtp_2 CLK low
     - !D&IQ
     - 220.9, 503.6, 918.7
     - none
     - 209.3
     - 172.0 in D&!IQ
   * - dfrtp_1 CLK high
     - D&RESET_B&!IQ
     - 150.6, 278.7, 345.2
     - 329.5
     - 154.4
     - 121.6 in !D&RESET_B&IQ
   * - dfrtp_1 CLK low
     - !D&RESET_B&IQ
     - 222.2, 509.5, 928.4
     - none
     - 210.4
     - 174.9 in D&RESET_B&!IQ
   * - dfrtp_1 RESET_B low
     - CLK&!D&IQ
     - 299.3, 610.4, 1101.3
     - none
     - 180.8
     - 299.3 in CLK&D&IQ, 179.8 in !CLK&D&IQ, 179.7 in !CLK&!D&IQ
   * - dfsbp_1 CLK high
     - D&SET_B&!IQ
     - 390.1, 385.8, 458.6
     - none
     - 412.6
     - 149.6 in !D&SET_B&IQ
   * - dfsbp_1 CLK low
     - !D&SET_B&IQ
     - 202.7, 500.6, 915.3
     - none
     - 192.9
     - 178.4 in D&SET_B&!IQ
   * - dfsbp_1 SET_B low
     - !CLK&D&!IQ
     - 224.3, 641.3, 1213.8
     - none
     - 207.1
     - 224.1 in !CLK&!D&!IQ, 126.4 in CLK&!D&!IQ and CLK&D&!IQ

A RESET_B pulse while CLK is high needs 299.3 ps at 0.01 ns, 118.5 ps more than the kit's 180.8 ps,
while with CLK low it needs 179.8 ps, within 1 ps of the kit's. SET_B is the other way round: the
states with CLK low need the longer pulse, 224.3 ps against the kit's 207.1 ps. The level of D
changes the width by less than 0.7 ps in every state. The high clock pulse of dfsbp_1 needs 390.1 ps
with D high, against 149.6 ps with D low, and it is the one written width that is shorter at 0.5 ns
than at 0.01 ns.

In that run the centres at 1.0 ns of the high clock pulses of dfxtp_2 and dfrtp_1 and of the GATE
pulse of dlxtp_1 missed above (interpolated 319.6, 311.9 and 260.6 ps, against brackets that end at
336.4, 328.4 and 274.3 ps), so those three tables gained 1.0 ns. Every other centre, and every centre
of the final axes, lay within its bracket. The ``pulse_midpoints`` check of the same run held all 21
midpoints of the written tables. The largest error was that of dfrtp_1 CLK high at 0.255 ns, 214.7 ps
written against 224.2 ps searched (4.2% short, against a bound of 11.2 ps). At 0.75 and 1.25 ns the
three refined tables lie 0.9% to 2.1% under the searched widths.

At the slews 0.5, 1.0 and 1.5 ns every written width of the four cells lies below the full ramp of
its slew, so each passing pulse there is a triangle. The passing low pulse of dfxtp_2 at 1.5 ns dips to
32% of vdd. The kit's values there, 0.833 ns and 2.5 ns, are the full ramps of those
slews, the shortest pulses that reach the far rail. Any pulse that reaches the far rail and is at
least as wide as ours lies beyond our triangle at every instant.

Note that OpenSTA 3.1.0 takes the required width from these tables only in a cell that also has a
setup or hold arc. Before the setup and hold tables were written, ``report_check_types
-min_pulse_width`` gave the check of CLK or GATE a required width of 0, and with the kit's
setup_rising group added to pin D of our dfxtp_2 library it gave our values at every slew (``sta``
with ``read_liberty``, one dfxtp_2 and ``set_clock_transition``, run on 2026-12-22). With the setup
tables written, it required a low pulse of 0.50 ns at U1/CLK of ``tcl/paths.v`` at a 0.5 ns
transition (a probe on 2026-12-23). No check of the project compares the widths that OpenSTA reads
with the written ones yet.

Setup and hold
--------------

A constraint is searched in its own sense: a larger offset gives the cell more time. For setup the
offset runs from the data's 50% crossing to the clock's, positive when data leads. For hold it runs
from the clock's crossing to the data's, positive when data changes after the clock. The bench
(``templates/constraint.sp``) stores the other level with a first clock edge, so every capture is an
edge of Q, and Q carries the second load index of the clock arc (1.45 fF for dfxtp_2). Only the
capture edge and the data's move at the offset take the point's slews. The edges before them, which
only set the state, take the ramps of the grid's first slews, so a point at 1.5 ns slews does not
spend 7.5 ns on them.

Every constraint bench has one stated history. The level that D holds before the offset arrives by a
transition, never from the DC operating point, and every state-setting edge (D, the first clock edge
and its fall) ends at least 2 ns before the tested edges, so a flop's clock is low for at least 2 ns
before its capture. The settled reference of pushout is simulated in the same timeline. Hold depends on
this history. In the bench before this rule, dfxtp_2's clock fell only 0.52 ns before the capture, and
its hold with D rising at the first slews came out -27.96 ps, against -31.56 ps now. dlxtp_1 started
D from the operating point, and its hold with D rising came out -195.23 ps, against -193.05 ps now
(both from ``imsettle measure --cells dfxtp_2,dlxtp_1`` on 2026-12-23). The second bench of
``imsettle verify`` gives -31.66 and -193.00 ps at the same points (``imsettle verify --cells
dfxtp_2,dlxtp_1`` on 2026-12-23).

.. list-table::
   :header-rows: 1

   * - check, D edge
     - D at the operating point, at the first clock edge, before the offset, after it
     - Q after a passing capture
   * - setup, rise
     - 1, 0, 0, 1
     - 1
   * - setup, fall
     - 0, 1, 1, 0
     - 0
   * - hold, rise
     - 1, 1, 0, 1
     - 0
   * - hold, fall
     - 0, 0, 1, 0
     - 1

The latch bench (``templates/constraint_latch.sp``) holds GATE high from the operating point, so Q
follows D until GATE falls. D starts at the level opposite to its prior one and reaches the prior
level at least 2 ns before the tested edges, because an internal node of dlxtp_1 settles over
nanoseconds. After a setup, D moves back to its prior level once GATE has fallen, which a stored level
must not follow.

Liberty's constraints are read under relaxed conditions, so the written value keeps this history. The
report gives, at the first slews of every table, the value with the state-setting edges 1 ns and 4 ns
before the tested edges, with the prior level from the operating point, and for a flop with the clock
low before the capture only for its written low min_pulse_width and for 0.5 ns. The short-low searches
take the settled delay of the written table as their reference, because a far reference puts the data
edge before the clock's fall, where the capture times the pulse width instead of the data. A flop's
hold stores the other level from D, so its prior level cannot come from the operating point, and a
search that cannot end under a history is listed with its reason. Moving the state-setting edges from
2 ns to 4 ns must move no value by more than 0.5 ps, which the ``bench_history`` check of ``imsettle
verify`` holds.

Each point is decided by two criteria on the same transient. Pass-fail asks that Q ends within 10% of
the supply of the intended rail; a Q between the rails at the end is an error. Pushout also asks that
the delay from the clock to Q's last crossing is at most 1.10 times the settled delay. The settled
delay is simulated at the pass-fail boundary plus both full ramps plus 200 ps, and a second point
1 ns further out must agree within 0.5%, else the search fails. Where the correct outcome leaves Q
unchanged, the second criterion is that Q stays within 10% of the supply of its rail.

A search on the kit's grid first simulates both ends of its bracket and widens it at most four times,
then bisects pass-fail to under 0.1 ps, then takes the settled reference, then bisects the second
criterion from every point simulated so far to under 0.1 ps. The passing end of each bracket is the
value. Its brackets come from an offset sweep at the first slews (10 ps steps from -200 ps to 200 ps),
widened by the growth of the ramps. Where every point of the sweep failed, it goes on with the same
span just above, and where every point passed, just below, at most four times. The shipped ss setup of
dfxtp_2 with D falling is 266 ps at the first slews, beyond the first span.
The time step is 5 ps at most. Against 1 ps it moved the dfxtp_2 setup delays by at most 0.13 ps
(one deck of 32 points rerun with ``ngspice -b`` at both steps on 2026-12-22).

The table starts on the kit's 3 by 3 grid, where pass-fail and the second criterion are both searched
and reported. The centre of every grid cell is then decided: the table's criterion is simulated at the
bilinear interpolation of the cell's corners less 2 ps and plus 2 ps, after the settled reference at
that centre, and the centre holds when the lower run fails and the upper one passes. Every cell whose
centre misses adds the midpoint of the logarithms of its interval, rounded to 0.1 ps, to each axis
along which it bends, at most six passes an axis. The bend is judged from the grid, by the second
divided difference along each axis, and an axis is grown when its estimated error is at least half the
other's. The logarithmic midpoint suits axes that span 0.01 to 1.5 ns, whose constraints bend most at
the short slews. A point added to the grid is searched under the table's criterion alone, from 20 ps
either side of the interpolated value, with its settled reference both full ramps and 200 ps beyond the
pass-fail boundary interpolated on the kit's grid. A centre that still misses in the final grid is
searched for the size of its miss, and its table is left out of the Liberty file and stands on
``signoff/pending`` with its worst miss. Where more than one state of the other pins or of Q is legal,
each is searched and the Liberty value is the largest.

The states come from the cell's function. Every input beside the constrained pin and its clock is
held by a source of its own, at each level that lets the constrained pin decide the capture, and a
state that also fixes the stored value is refused because the first clock edge sets it. The D
benches of dfrtp_1 and dfsbp_1 thus hold RESET_B or SET_B idle, and Q_N of dfsbp_1 carries the same
load as Q. A state that the function refuses is never simulated.

Two passes of one midpoint an axis had left every table of dfxtp_2 and dlxtp_1 out, 3.8 to 15.6 ps
off at a centre. Design review R13 has the probe behind the change.

``imsettle verify`` checks every table with a second bench that shares only the cell with the first
(``templates/second_constraint.sp`` and ``templates/second_constraint_latch.sp``). It keeps the same
stated history with the state-setting edges at least 3 ns before the tested edges. A flop's state is set
by one clock pulse and one move of D, before the pulse for setup and after it for hold. The tested clock
edge stays at one time for every offset of a check point, and only the data edge moves. Q is read as
the last crossing of its threshold after the tested edges, its average over the last 50 ps and its
extremes, and Q must stand at the level that the state set just before the tested edges. The search
bisects pass-fail to 1 ps, takes the settled reference 300 ps beyond both full ramps, and bisects the
table's criterion to 0.01 ps, at ``reltol=1e-5`` with a largest step of 1 ps. A table in the library is
checked at its four corners, its middle grid point, a third into its first interval and two thirds into
its last on both axes, against the written value. A table left out is checked at its corners and middle
grid point against the measured value. Where a table is the worst over several side states, every state
is searched at every check point and the worst is compared. Every point must agree within 2 ps. A
flop's tables are also checked at their first slews with the clock low for 0.5 ns, against the measured
history. Their settled reference runs under the second bench's stated history, as the table's history
keeps the table's, because a data edge far before a short low clock meets a master that is still
closed: taken under the short low clock, the dfsbp_1 setup with D rising moved 0.52% over the 1 ns of
its flatness check (576.9 ps against 579.9 ps, in the first verify of the four-cell run).

In the four-cell run every final centre of the 16 D tables holds. Their final grids (clock by data
slews) and the largest difference of the second bench over the check points of each table are:

.. list-table::
   :header-rows: 1

   * - cell
     - setup, D rising
     - setup, D falling
     - hold, D rising
     - hold, D falling
   * - dfxtp_2
     - 9 by 10, 0.58 ps
     - 14 by 9, 1.71 ps
     - 7 by 9, 1.06 ps
     - 9 by 9, 0.76 ps
   * - dlxtp_1
     - 8 by 7, 1.00 ps
     - 11 by 9, 0.27 ps
     - 7 by 8, 1.36 ps
     - 10 by 9, 0.29 ps
   * - dfrtp_1
     - 10 by 9, 0.40 ps
     - 14 by 9, 1.78 ps
     - 7 by 9, 1.08 ps
     - 9 by 9, 0.65 ps
   * - dfsbp_1
     - 8 by 9, 1.38 ps
     - 9 by 8, 1.87 ps
     - 7 by 9, 1.05 ps
     - 9 by 9, 3.41 ps, left out

The 116 check points of the 15 tables in the library agree within 1.87 ps, the largest at the first
interval of the dfsbp_1 setup with D falling. The dfsbp_1 hold with D falling missed by 3.41 ps at a
clock slew of 0.01 ns and a data slew of 1.5 ns (-394.39 ps written, -390.98 ps in the second bench),
and by 2.14 and 2.12 ps at the 1.5 by 1.5 ns corner and in the last interval. At the first of these
points the settled clock-to-Q of the two benches differs by 3 ps, and the pushout limit carries the
difference to the offset. It is 580.3 ps in the table bench, where D reaches its prior level while
CLK is high, and 577.3 ps in the second bench, where D reaches it while CLK is low. Reruns of the
table bench's reference deck with ``ngspice -b`` on 2026-12-24 moved its value by 0.17 ps at a 1 ps
step and ``reltol=1e-5``, and by 0.08 and 0.27 ps with 1 ns and 3 ns more settling, so the
difference is not one of step or settling time. The table stays out of the library and stands on
``signoff/pending`` with that error.

``imsettle verify`` runs after ``imsettle model``, so a miss of the second bench reaches the library
through the pending list. A ``left:`` row of ``signoff/pending`` whose reason says "misses the second
bench by" makes ``imsettle model`` leave that table out of the Liberty file and list it under
``build/left_out/``. A row for a table that the run of its cell did not measure stops the model. In
the four-cell run ``model`` and ``report`` ran again once the row stood.

Recovery and removal
--------------------

Recovery and removal time the release of RESET_B (dfrtp_1) or SET_B (dfsbp_1) against the rising
edge of CLK. The release is the pin's rising edge, so each check has one table, ``rise_constraint``,
on the kit's grid of the same arc (CLK slew on index_1, the pin's slew on index_2). D is held at the
level opposite to the value that the pin forces, the only level at which the release decides the
capture. The offsets carry Liberty's signs: recovery is positive when the release must come before
the clock edge, and removal when it must come after it.

The bench is the flop bench of setup and hold with the asynchronous pin in the place of D and D held
by a side source. Both checks take the hold levels of a rising edge. The first clock edge stores D
with the pin idle, so Q takes the level opposite to the forced one by a transition, and the pin then
asserts, so Q reaches the forced level by a transition before the release. The level that a pass
leaves on Q comes from the function and the output's polarity, and so do the delay measured and the
rail of the disturbance bound.

.. list-table::
   :header-rows: 1

   * - check
     - pin at the operating point, at the first clock edge, before the offset, after it
     - Q before the tested edges
     - Q after a pass
   * - RESET_B recovery
     - 1, 1, 0, 1
     - 0
     - 1 (D)
   * - RESET_B removal
     - 1, 1, 0, 1
     - 0
     - 0
   * - SET_B recovery
     - 1, 1, 0, 1
     - 1
     - 0 (D)
   * - SET_B removal
     - 1, 1, 0, 1
     - 1
     - 1

The clock level at which the pin asserts is a side state. Each state of D is searched twice, with the
pin asserting while CLK is still high after the first clock edge and with it asserting after CLK has
fallen, and the Liberty value is the larger of the two at every point. A state is named by both, for
example "D, asserted with CLK low". Both are legal histories, and Liberty cannot say which one a
design gives. The assertion level matters because dfrtp_1 leaves two stack nodes (``a_639_47#`` and
``a_805_47#``) undriven while RESET_B is asserted. At 66 ps before the capture edge they stood at 0.93
V after an assertion with the clock high and at -0.14 V after one with the clock low, 2 ns or more
after either edge (``ngspice -b`` on two single-point decks). Each state takes an offset sweep of its
own at the first slews, whose boundary brackets that state's searches, because the two states of the
RESET_B recovery lie 75 ps apart there.

The stated history holds as for setup and hold:

- the pin asserts by an edge after the first clock edge stored D, either while the clock is high or
  0.3 ns after the clock's fall ends, and the clock's first pulse is the same in both states;
- every state-setting edge, the assertion included, ends at least 2 ns before the tested edges, so the
  clock is low for at least 2 ns before its capture edge.

Recovery is judged by pass-fail (the clock edge after the release brings D to Q) and pushout (that
clock-to-Q at most 1.10 times its settled value). Its settled reference is counted from offset 0 where
the boundary lies below it, because a release near the clock edge slows the capture. In the four-cell
run, RESET_B of dfrtp_1 asserted with CLK high captured from -213.05 ps on at the first slews, and the
offset sweep gave a clock-to-Q of 308.4 ps at -60 ps, 314.7 ps at -10 ps and 309.5 ps at 200 ps. In
the bench before the assertion level was a state, a reference counted from the boundary stood at
21.5 ps, read 312.5 ps and failed the 0.5% flatness check (a scratch driver over the extracted
netlists on 2026-12-23). Removal is judged by pass-fail (Q keeps the forced level) and the
disturbance bound (Q within 10% of the supply of that level from the earlier of the release and the
clock edge to the end of the run). A disturbance that lasts past every point of the pass-fail search
grows its bracket above them, at most four times. The centre check and the refinement apply as for
setup and hold.

The histories of the report apply with two exceptions. Neither check has a prior level from the
operating point, because the first clock edge stores D with the pin idle and the pin asserts after it.
With the clock low for a short time before the capture, an assertion after the clock's fall cannot
end 2 ns before the tested edges, so these histories search the states that assert while the clock is
high. The report marks their values and names the states searched. The ``bench_history`` check of
``imsettle verify`` takes the value with the state-setting edges 4 ns before, which covers both
states.

In the second bench the clock pulse stores D with the pin idle, and the pin asserts 0.4 ns after the
pulse's rising edge (the clock high) or 0.4 ns after its falling edge (the clock low). Both end 3 ns
or more before the tested edges, as the other state-setting edges do. Under the short low clock of
``imsettle verify`` the second bench also keeps the states that assert while the clock is high.

In the four-cell run every final centre of the four tables holds, and all four are written. At the
first slews (0.01 ns, 0.01 ns):

.. list-table::
   :header-rows: 1

   * - table
     - written ps
     - state that set it
     - kit ps
     - final grid
     - second bench, largest difference
   * - dfrtp_1 RESET_B recovery (pushout)
     - -175.26
     - D, asserted with CLK high
     - -228.71
     - 20 by 11
     - 1.26 ps, first interval
   * - dfrtp_1 RESET_B removal (disturbance)
     - 288.91
     - D, asserted with CLK low
     - 301.07
     - 15 by 11
     - 0.69 ps, last interval
   * - dfsbp_1 SET_B recovery (pushout)
     - -137.46
     - !D, asserted with CLK high
     - -131.06
     - 9 by 8
     - 1.35 ps, first interval
   * - dfsbp_1 SET_B removal (disturbance)
     - 161.56
     - !D, asserted with CLK low
     - 148.48
     - 9 by 8
     - 1.51 ps, first interval

The 32 check points of the second bench agree within 1.51 ps, and at the first slews its worse state
is the one that set the table. With the state-setting edges 4 ns before the tested edges the four
values moved by at most 0.16 ps (the ``bench_history`` check).

In the first measure of the four-cell run the dfrtp_1 recovery still missed a centre by 2.1 ps after
four passes an axis, every miss in one interval of the RESET_B slew. The refinement therefore allows
six passes an axis, and the second measure ended that table on 20 by 11 slews.

The bench before the assertion level was a state asserted the pin while the clock was high for
removal, as the state "asserted with CLK high" does now, and gave the removal of dfrtp_1 at the first
slews as 213.44 ps, 75.5 ps below the written value. Its second bench asserted the pin with the clock
low and gave 289.20 ps there (a scratch driver over the extracted netlists on 2026-12-23).

A scratch driver at one worker on the extracted netlists at tt searched both states at the first
slews with both benches (2026-12-24). The table bench ran its sweep and search in each state as the
table does at its first grid point (266 transients and 69.7 CPU s, beside 363 points from the cache of
identical decks), and the second bench searched each state from the larger table value (146
transients, 203.1 CPU s). It found the values that the four-cell run wrote, in the same states, and
gives the other state as well. In ps, with the written criterion:

.. list-table::
   :header-rows: 1

   * - table
     - state
     - pass-fail
     - table bench
     - second bench
   * - dfrtp_1 RESET_B recovery (pushout)
     - D, asserted with CLK high
     - -213.05
     - -175.26
     - -175.21
   * -
     - D, asserted with CLK low
     - -287.73
     - -202.61
     - -202.54
   * - dfrtp_1 RESET_B removal (disturbance)
     - D, asserted with CLK high
     - 213.12
     - 213.44
     - 213.44
   * -
     - D, asserted with CLK low
     - 287.81
     - 288.91
     - 289.20
   * - dfsbp_1 SET_B recovery (pushout)
     - !D, asserted with CLK high
     - -157.66
     - -137.46
     - -137.08
   * -
     - !D, asserted with CLK low
     - -161.48
     - -141.75
     - -141.43
   * - dfsbp_1 SET_B removal (disturbance)
     - !D, asserted with CLK high
     - 157.73
     - 157.73
     - 157.46
   * -
     - !D, asserted with CLK low
     - 161.56
     - 161.56
     - 161.33

The two benches agree within 0.38 ps in every state.

Metastability
-------------

At the first slews of each D edge, the metastable point t_m is bisected on the setup bench under
pass-fail at ``reltol=1e-8 abstol=1e-16 vntol=1e-10``. It starts from the 0.1 ps pass-fail bracket of
the setup search at the same slews and stops under 1e-16 s. Clock-to-Q is then simulated at 9 points
a level at distances of 10, 1, 0.1 and 0.01 ps steps beyond t_m on the capture side. Every point must
lie at least ten bracket widths from t_m.

The tolerance is set by the 0.01 ps step. At ``reltol=1e-6`` the metastable point of each cell moved
by about 3e-14 s against ``reltol=1e-8``, three steps, and the dlxtp_1 fall sweep rose between 0.03
and 0.04 ps, so the steepest window fitted noise (tau 112.8 ps against 61 ps). From ``reltol=1e-7``
to ``1e-8`` the point moved by 6e-15 to 9e-15 s and every sweep fell steadily, and at ``reltol=1e-9``
ngspice stops with "timestep too small". The fit refuses a sweep whose delay does not fall between
two neighbouring fitted points, because there the solver's error is above the step.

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

The four-cell run gave the following, with FO4 at 103.10 ps and MTBF at the S of each row:

.. list-table::
   :header-rows: 1

   * - cell, D edge
     - tau ps
     - denser tau ps
     - T0 s
     - S ns
     - MTBF s
     - K
   * - dfxtp_2, rise
     - 68.92
     - 71.39
     - 7.54e-10
     - 3.261
     - 1.05e13
     - 0.668
   * - dfxtp_2, fall
     - 64.30
     - 73.69
     - 2.12e-9
     - 3.220
     - 5.89e13
     - 0.624
   * - dlxtp_1, rise
     - 50.80
     - 51.45
     - 2.99e-10
     - 3.130
     - 4.24e19
     - 0.493
   * - dlxtp_1, fall
     - 60.78
     - 61.55
     - 3.29e-10
     - 3.302
     - 2.66e16
     - 0.590
   * - dfrtp_1, rise
     - 75.09
     - 77.09
     - 8.32e-10
     - 3.257
     - 1.84e11
     - 0.728
   * - dfrtp_1, fall
     - 74.24
     - 75.84
     - 2.94e-9
     - 3.221
     - 5.24e10
     - 0.720
   * - dfsbp_1, rise
     - 71.10
     - 71.63
     - 4.74e-8
     - 3.285
     - 5.40e10
     - 0.690
   * - dfsbp_1, fall
     - 73.02
     - 74.07
     - 7.30e-9
     - 3.263
     - 7.78e10
     - 0.708

The denser sweep agrees within 2.6% for dfrtp_1 and dfsbp_1 and within 12.7% for every row (dfxtp_2,
D falling). The fitted line lies within 0.1% of every unseen point, 0.76 ps at most (dfrtp_1, D
falling), and ``tcl/mtbf.tcl`` gives the same MTBF to the ten digits of ``verify.csv``. The rows of
dfrtp_1 and dfsbp_1 in the committed file come from this run, so its committed-tau check compares
the run with itself. The reset and set flops have a tau 3.2% to 15.5% above that of dfxtp_2 at the same
edge, and MTBFs of 5.2e10 to 1.8e11 s, against 1.0e13 and 5.9e13 s for dfxtp_2.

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
twice the stage count times FO4 within 10%. In the four-cell run FO4 was 103.10 ps and the ring's
period 2268.25 ps, within 0.01% of 22 times FO4.

Findings report
---------------

Delays and transitions are compared with the shipped tables in percent at the kit's grid points.

Setup, hold, recovery and removal are compared in picoseconds at the kit's grid points. Each class
of arc (setup, hold, recovery, removal) gets one absolute figure, 2 ps, the bound within which the
second bench of ``imsettle verify`` holds each grid value of ours. No interpolation enters at the grid points, so the interpolation
bound between them does not widen it. A shipped constraint is trusted only when it lies within that
figure of ours in absolute value. One smaller than ours by more than the figure is optimistic, and
one larger by more is pessimistic. Both are listed as misses by cell and arc, because a value far on
the safe side is still a wrong reference number, and because a bench error that made our constraints
too small would otherwise make every shipped value look safe. The differences, shipped less ours, are
drawn as one histogram a class, in 10 ps bins from -100 to +100 ps with an outer bar on each side. In
the four-cell run their medians are -15.5 ps (setup) and +3.3 ps (hold) over 72 points each, and
-29.5 ps (recovery) and +5.4 ps (removal) over 18 points each. Of the 180 shipped values, 8 are
trusted.

Mapping
-------

The written libraries must map with Yosys. ``yosys/map.tcl`` elaborates a design without abc
(``proc``, ``flatten``, ``opt_clean``, ``simplemap``) and maps its registers with one ``dfflibmap``
over every library given. Yosys stops with "cannot be legalized" when no library holds a cell for a
register, so a library of a latch alone cannot map a flop. Every design is therefore mapped with
every library of the corner read together. These are the library just built for each cell of the run
and the committed one under ``liberty/CORNER/`` for every other cell, so every design of the table
below is mapped whatever cells the run names. A design whose cell has no library fails, as does a
library whose header names another netlist than the one now held for its cell, or another model set
than the run's. A run of plain netlists or discrete models therefore fails on any committed library
it reads.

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
   * - ``yosys/reset_flop.v``
     - one rising-edge flop cleared to 0 while the active-low reset is low
     - sky130_fd_sc_hd__dfrtp_1
   * - ``yosys/set_flop.v``
     - one rising-edge flop set to 1 while the active-low set is low
     - sky130_fd_sc_hd__dfsbp_1

The script prints a ``register`` line for each storage cell before mapping, a ``cell`` line for each
cell after it and an ``unmapped`` line for each storage cell left, then ``done`` with the three counts
from ``select -count``. Every register must become the expected cell. A Yosys error, a line that does
not parse, a count that disagrees with its lines and a storage cell left unmapped each fail the check.

``dfflibmap`` maps a latch onto a cell with a ``latch`` group that names ``enable`` and ``data_in``
and an output pin whose function is the group's state. Among cells that fit a register it takes the
one of least area. A copy of the dfxtp_2 library renamed to dfxtp_1 with less area took both flops
of the synchronizer, so a second plain D flop in the corner moves the expected cell.

A register with an asynchronous reset or set can also be legalized onto a flop of the opposite
kind, with inverters at D and Q. Without dfrtp_1 in the corner the reset flop becomes dfsbp_1 and an
inverter, and without dfsbp_1 the set flop becomes dfrtp_1 and two inverters. Both are misses of the
check, as is a cell of less area with the same clear, and without either cell Yosys stops with
"dffs with async set or reset are not supported". ``tests/mapping.rs`` runs these cases on the case
libraries under ``tests/cases/mapping/``, which hold the interface and storage group of each of the
four cells with made-up constant tables.

Timed paths
-----------

OpenSTA must time a path of the written cells as ngspice times the same transistors, within 10% of
the data arrival, relative to ngspice. The design ``tcl/paths.v`` chains two dfxtp_2 (U1.Q drives
U2.D), passes U2.Q through the latch L1 (dlxtp_1, GATE held high) and ends at the D of a third
dfxtp_2, U3. A second path runs from the reset flop R1 (dfrtp_1, D from the design's D) to the D of
the set flop S1 (dfsbp_1), whose Q and Q_N drive output ports only. RESET_B and SET_B are held at
their idle level, high. All five flops are on CLK.

``tcl/paths.tcl`` reads the libraries of the corner chosen as for the mapping, in which dfxtp_2,
dlxtp_1, dfrtp_1 and dfsbp_1 must each have one, built or committed. A cell that no library holds
fails the check, because OpenSTA would otherwise link it as a black box with a warning. The script
links the design and propagates the clock over ideal wires, with no wire load, parasitics or
``set_load``, so each output sees only the pin capacitance of the next input and an output port
loads nothing. GATE, RESET_B and SET_B are set to 1 by case analysis. The clock's input transition is
the fourth slew of the kit's clock axis of dfxtp_2 (0.122 ns at tt). It is a grid value, so that both
tools see exactly the same clock edge, and not the first, 10 ps, which is sharper than a clock net
delivers. The flops and the latch have setup and hold tables, so the paths to U2/D, U3/D and S1/D are
constrained, and the script also asks for unconstrained paths, so that a path that no check
constrains stays in the list. It prints the arrival of every pin of these paths, rise and fall.
OpenSTA finds no path that ends at L1/Q, so the latch output is read on the path to U3/D. The script
also prints the arrival and slew of the clock at each flop, which must be zero and the asked slew.

``templates/timed_path.sp`` places the same six instances from the extracted netlists, with GATE
tied to the supply, RESET_B and SET_B held by the idle sources of their cells' benches, and the
clock a ramp of the same slew by the library's thresholds and derate. S1's outputs carry no load,
as in OpenSTA. D of U1 and R1 is low at the first clock edge, high at the second and low from the
third on. One transient of four edges, 4 ns apart, then launches a rising and a falling edge at U2.D
and S1.D and, one edge later, at L1.Q. A unit test holds the instances, pins and nets of the deck
equal to those of ``tcl/paths.v``, and the ports tied high by the deck equal to those of the case
analysis. Each arrival runs from the clock's 50% crossing to the output's, at ``reltol=1e-4`` with a
largest step of 1 ps, and must fall within the period. L1/Q and U3/D are one net, so they share
their measure. A missing figure, a line of OpenSTA output that does not parse, an OpenSTA warning
or error, or a clock at a flop other than asked fails the check.

The deck was rerun with ``ngspice -b`` on 2026-12-22. At a 0.5 ps step the arrivals moved by at most
0.01 ps. At a 2 ns period they moved by up to 0.5 ps, because D then changes 0.5 ns before the
capturing edge, so the bench keeps 4 ns.

The four-cell run gave the arrivals below. Those of U2/D and L1/Q equal the ones of ``imsettle verify
--corner tt_025C_1v80 --cells dfxtp_2,dlxtp_1 --checks timed_paths`` on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - arrival
     - OpenSTA
     - ngspice
     - error
   * - U2/D rise
     - 327.885 ps
     - 326.323 ps
     - +0.48%
   * - U2/D fall
     - 346.719 ps
     - 345.602 ps
     - +0.32%
   * - L1/Q and U3/D rise
     - 654.580 ps
     - 653.346 ps
     - +0.19%
   * - L1/Q and U3/D fall
     - 571.177 ps
     - 568.779 ps
     - +0.42%
   * - S1/D rise, launched by R1
     - 361.413 ps
     - 358.176 ps
     - +0.90%
   * - S1/D fall, launched by R1
     - 404.606 ps
     - 400.995 ps
     - +0.90%

With cell_rise and cell_fall of the D to Q arc exchanged in a copy of the written dlxtp_1 library,
the command of 2026-12-22 failed at L1/Q by -15.1% rising and +18.0% falling.
