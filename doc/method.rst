Characterisation method
=======================

This note gives the method as built for edge-triggered flip-flops (``kind = "flip_flop"``), latches
(``kind = "latch"``) and the clock gate (``kind = "clock_gate"``), where it departs from or adds to the
plan. Numbers that a check depends on are stated once here.

Decks
-----

- One Jinja2 template, ``spcorner/decks/transient.sp.j2``, serves every transient. It holds the
  cell's subckt as prepared from ``sg13g2_stdcell.spice``, the ``.lib`` of ``cornerMOSlv.lib`` for
  the corner's process, straight-ramp PWL inputs, and a control block with ``set num_threads=1``,
  ``reltol=1e-4``, one ``tran`` and the ``.meas`` lines, ending in a fixed end line.
- The time base is 1 ns times the corner's delay scale k. The maximum step is 0.02 of it. An edge is
  followed by a window of its ramp plus (2 + 10 C/pF) time units, and priming toggles are spaced by
  the same settling time at the deck's load.
- A ramp's full length is the table slew times the slew derate over the share of the swing between
  the slew thresholds, all three read from the kit Liberty header.

Priming
-------

Every deck starts its DC solution with the clear asserted, the preset released and the other inputs
low, which fixes Q.
A breadth-first search over single input toggles of the cell's logic (``FlipFlop.path``) then takes
the cell to the state the measured edge needs. The search follows the whole ``next_state``, so the
scan mux of ``sg13g2_sdfbbp_1`` is part of it, and a value can be stored through D or SCD.

The start never asserts a clear and a preset together, and no search passes through such a state.
A deck that begins in that state (leakage, a passive edge from it, the non-sequential checks) takes
its DC solution there, because entered by a toggle it leaves stack nodes under the preset devices
settling for microseconds, which moved the non-sequential setup by 2.4 ps (design review N1). A deck
that toggles into it later (RESET_B falling with SET_B low) ends its search there. With both
asserted the cell holds what
``clear_preset_var1`` and ``clear_preset_var2`` give (H and L on ``sg13g2_sdfbbp_1``, so Q is 1). A
description with another pair stops characterisation, and a cell without the pair never reaches
that state. SET_B rising while RESET_B is held moves both outputs and belongs to no group, so its
energy is left out (design review N5).

Every output of every instance is checked with ``FIND`` half a settling time before the measured
edge. Outside 10 % of its rail the deck is a run failure. The same check at the end of each measured
window and after the last edge makes a *no transition* result, which stops the cell in an arc group.
In a check trial it is a failing trial.

Arc groups
----------

.. list-table::
   :header-rows: 1

   * - group
     - what one deck does
     - table values
   * - ``clk``
     - clock rise storing 1, then clock fall, data change, clock rise storing 0
     - ``rising_edge`` delay and slew of every output, internal energy of every output
   * - ``async_<pin>``
     - assertion of the clear (or preset) from a state where it changes Q
     - ``clear`` and ``preset`` arcs, internal energy
   * - ``passive_<pin>``
     - each edge of the pin that moves no output, with the other pins in one of their reachable
       states (one deck per state and slew, every state covered)
     - passive energy with one ``when`` per state
   * - ``capacitance``
     - one edge of one input at the smallest slew, in one state of the other pins
     - rise and fall capacitance, the largest over the states
   * - ``leakage``
     - one reachable state held for 50,000 time units (50 us at 1.2 V)
     - leakage per state; a drift of over 1 % between 50-60 % and 90-100 % of the hold is an error

Side states follow the plan: with several states, all run at the grid's four corners and centre,
every state within 2 % of the slowest at any of those points runs the full grid, and each grid point
takes the slowest. A delay table takes the state slowest in delay and a transition table the state
slowest in slew, each on its own. A reset of ``sg13g2_dfrbp_2`` is slowest in Q_N's delay with CLK
low up to a RESET_B slew of 0.174 ns and with CLK high from 0.204 ns, while Q_N's slew is 36 ps with
CLK low and 24 ps with CLK high at every slew (1 fF, tt 1.2 V), so a transition that followed the
delay's state jumped by a third between grid points and missed interpolation by up to 30 %
(design review I2). The energy of an ``async`` deck follows the state chosen for Q's delay.

Where the description gives a clock arc a ``when``, each arc takes the slowest state its ``when``
allows, and the arc without one the slowest of all. The states within 2 % are found separately for
each. On ``sg13g2_sdfbbp_1`` the arcs are ``when : "SCE"`` and the default arc, from two rise and two
fall states each with SCE high and low, all in one ``clk`` group. Its clock energy is written for
``SCE`` and ``!SCE``, which cover every state once. The energy of each ``when`` follows the slowest
state that ``when`` allows, and both outputs' energy of an edge follows the state chosen for Q's delay
on that edge, so that the split adds up. The states agree within 0.3 ps there, so which one is
slowest is decided by solver noise and does not change the tables (design review N6).

The side states of a clear or preset leave the other asynchronous pin released. SET_B falling with
RESET_B low is the overlap that the non-sequential checks govern, and it was the slowest state of
the preset arcs by up to 7.7 % (design review N2). RESET_B falling with SET_B low moves no output,
so it is a passive edge there.

Energy of two outputs
---------------------

One clock or clear edge moves Q and Q_N together. A power tool adds the internal energy of every
output that toggles, so the energy the edge costs is written once. Each ``clk`` and ``async`` deck
holds two instances of the cell on separate supplies and shared inputs:

- X1 has both outputs at the table load. Its delays and slews are written.
- X2 has Q at the table load and Q_N at the smallest load.

Q's internal energy is X2's, and Q_N's is X1's less X2's. The two add up to the whole cell's energy
with both outputs loaded, and Q_N's entry at the smallest load is zero. Internal energy is the VDD
supply energy over the window, less the mean of the quiet currents before and after it times its
length, less C V^2 of each load that the supply charges on that edge.

``make check-energy`` adds Q's and Q_N's CLK energy from the merged library at 0.25 ns, with 0.05 pF
on Q and 0.12 pF on Q_N, and compares the sum with a whole-cell ngspice run of the same two edges,
within 10 % or 1 fJ. It runs ``sg13g2_dfrbp_2`` and ``sg13g2_sdfbbp_1``, the latter with SCD and
SCE low and SET_B high against its ``!SCE`` tables. On the library of this revision the scan
flip-flop gave 29.928 fJ against 30.019 fJ (Q rising) and 27.984 fJ against 28.052 fJ (Q falling).
signoff's ``energy/Q_N`` items expect the whole edge under each output, so they stand in
``signoff/pending`` as 'tool:' rows, one per cell, with this check in their place.

Output loads
------------

Every output carries the table load while an arc is measured (X1 above), as signoff's direct runs load
them. The driver of Q_N shares its input node with Q's path, so a lightly loaded Q_N swings faster and
delays Q. A table indexed by one load cannot hold that, and an open Q_N is common in a synthesised
netlist, so the sensitivity is kept on record instead.

``make other-output-load`` runs each output arc again with every other output at the grid's smallest
load, at the grid's four corners and centre, and writes ``reports/other_output_load.md`` with the worst
difference per arc in ps and in %. For ``sg13g2_dfrbp_2`` at ``tt_1p20V_25C`` that run gives at most
+22.3 ps (CLK to Q rise at 2.51 ns and 0.3 pF) and +4.6 % (CLK to Q rise at 0.33 ns and 0.065 pF).
Q_N's arcs move by less than 0.5 ps with Q's load. Clock-to-Q of a flip-flop with Q_N open should be
derated by these figures. The five points do not bound the grid, and a difference between them can be
larger.

States in ``when``
------------------

Passive energy and leakage are written per state of the cell, and each ``when`` names the other inputs
and Q, never Q_N as well. OpenSTA weighs a ``when`` by multiplying the probabilities of its pins as if
they were independent. Q and Q_N are never equal, so with both named the weights of the states added up
to 0.5 instead of 1. The power check below, run on the library written before this rule, gave -15.3 %
total and -25.8 % internal power for the toggling stimulus. The writer now refuses a power or leakage
``when`` that names an output together with its inverse. ``cell_leakage_power`` is the mean over the
states.

Power check
-----------

``make check-power`` compares OpenSTA's ``report_power`` with ngspice for one ``sg13g2_dfrbp_2``
(``sta/one_flop.v``, ``sta/power.tcl``) read from the merged ``tt_1p20V_25C`` library.

.. list-table::
   :header-rows: 1

   * - item
     - stimulus
   * - CLK
     - period 10 ns, slew 0.1 ns
   * - D, toggling
     - moves every second cycle, a quarter period after a CLK rise (activity 0.5 per period, duty 0.5)
   * - D, held low
     - activity 0, duty 0
   * - RESET_B
     - high
   * - loads
     - 0.02 pF on Q, 0.05 pF on Q_N

- OpenSTA takes the stimulus from ``set_power_activity``, and the clock slew from
  ``set_clock_transition``. An ideal clock ignores ``set_input_transition``, and without it CLK's
  energy is looked up at a slew of 0. Total and internal power are read from the ``Total`` line. A
  missing or garbled line, a warning or error from ``sta`` or a missing ``sta`` fails the check.
- The ngspice deck (``spcorner/decks/power_check.sp.j2``) runs through the project's runner, so it is
  cached and single-threaded. After one D period it integrates the VDD current over six D periods
  (240 ns), from a quarter period before a CLK rise, where the cell is quiet. Q and Q_N are checked at
  both ends of the window and three times inside it.
- The ngspice total is the supply energy over the window. Its internal part is the total less C V^2
  for every rising output edge and less the library's leakage, which OpenSTA reports (0.6 nW, 0.01 % of
  the total).
- The input pins' own charge comes from their drivers and is counted on neither side. OpenSTA gives no
  switching power to a net driven by a top-level port. In the deck ideal sources drive the inputs, so
  that charge is drawn from them and not from the measured VDD source, and what the gates couple into
  VDD returns within each whole period of the window.
- Each figure must agree within 10 %, or 1 fJ per clock period (0.1 uW), whichever is larger.

``make check-power`` on the library of this revision gave:

.. list-table::
   :header-rows: 1

   * - stimulus
     - power
     - OpenSTA (uW)
     - ngspice (uW)
     - difference
   * - D toggling
     - total
     - 6.3363
     - 6.1590
     - +2.88 %
   * - D toggling
     - internal
     - 3.8156
     - 3.6384
     - +4.87 %
   * - D held low
     - total
     - 1.9361
     - 1.9121
     - +1.26 %
   * - D held low
     - internal
     - 1.9356
     - 1.9116
     - +1.26 %

The deck moves D only while CLK is high, while OpenSTA weighs D's energy in both CLK states by CLK's
duty.

Energy off the grid
-------------------

``make check-offgrid-energy`` reads every internal-power table of the merged library at one fixed
point off the grid and compares it with a direct run. The 543 points in
``tests/cases/energy/offgrid.toml`` were drawn by ``tools/energy_points.py`` (seed 5) for every
``rise_power`` and ``fall_power`` table of the five cells at ``tt_1p20V_25C``, 420 of them for
``sg13g2_sdfbbp_1``, whose passive tables are one per state. Each point lies inside
an interval of every axis, and across the tables every interval of both axes is used, the last one
included. Slews are given at a delay scale of 1 and scale with the corner.

- The table value is taken from the library's own ``values`` and index (the table's, or else its
  template's, placed by ``variable_1`` and ``variable_2``). The group is found by pin, ``related_pin``
  and the exact ``when`` text. It is interpolated bilinearly, or linearly for a passive table, by
  ``spcorner/table.py``.
- The direct run is the deck of the group that wrote the table, built at the point's slew and load
  instead of a grid point. A delay group runs every side state there and takes the energy of the state
  with the slowest delay, as the grid does at each point. A passive table runs the state of its
  ``when`` at the smallest load. Q_N's share is X1 less X2, as in the tables.
- A deck built at a grid point given by value is the same text as the grid's own deck, so the decks of
  the committed tables are unchanged. ``make sample`` and ``make char`` of the other three cells
  reported 0 simulated from a cache filled by the code before this change, and wrote the same
  fragments byte for byte.
- Each point must agree within 10 % or 1 fJ, whichever is larger. A missing table or ``when``, an
  unparsed value, a run failure or a deck that did not switch fails the point.

With the four cells before the scan flip-flop the gate passed all 123 points with 143 decks (190 CPU
s, 98 s on 2 workers). The worst error against the bound was +0.240 fJ (+1.12 %) on the RESET_B fall
energy of ``sg13g2_dlhrq_1`` at 2.083 ns and 0.01198 pF. The largest share, +43 %, was 0.010 fJ on a
passive GATE table of ``sg13g2_slgcp_1`` whose value is 0.023 fJ. The same gate run with every point
at a grid point agreed with each table to within 0.0005 fJ.

With the scan flip-flop the gate passed all 543 points with 647 decks, 541 of them simulated in
906.8 CPU s (5 min 8 s on 3 workers). The worst error against the bound was -0.188 fJ on the Q_N
rise energy of ``sg13g2_sdfbbp_1`` from CLK when SCE at 0.2697 ns and 0.267 pF, a table value of
-0.444 fJ against -0.256 fJ, where the 1 fJ floor governs.

Leakage settling
----------------

Stack nodes of ``sg13g2_dfrbp_2`` settle through sub-threshold currents. The leakage deck of state
``!CLK&D&!RESET_B&!Q&Q_N`` at ``tt_1p20V_25C`` was run with holds of 10 ns, 50 ns, 1 us, 10 us,
30 us, 100 us and 1 ms. The mean current over the end of the hold fell from 3.1 nA and 0.94 nA to
0.495 nA and 0.4736 nA, and was 0.4732 nA from 30 us on. The hold is therefore long, and its maximum
step is 1/200 of it.

A state whose current still drifts by more than 1 % is held again 4 times longer, then 20 times,
before it stops the cell. On ``sg13g2_sdfbbp_1`` at ``tt_1p20V_25C`` five of the 80 states drifted
by 1.6 % to 2.3 % over the 50 us hold (``!CLK&!D&RESET_B&SCD&SCE&SET_B&Q`` from 538.2 pA to
550.7 pA). Held for 200 us, all five were steady, and the end of the 200 us hold lay within 0.1 % of
the end of the 50 us one (551.2 pA for that state).

Timing checks
-------------

Setup, hold, recovery, removal and minimum pulse width are found by bisection on the separation
between the constrained and the related edge, or on the width of a pulse. Separations and widths are
taken between the input threshold crossings, and every output carries the smallest table load. The
criteria of the flip-flops live in ``spcorner/constraints.py`` and are repeated in the header comment
of every flip-flop fragment (those of the latches and the clock gate follow below):

.. list-table::
   :header-rows: 1

   * - check
     - a trial passes when
   * - setup, recovery
     - every output ends at the captured value, with a delay from the clock edge of at most 1.10 times
       its delay at a relaxed separation
   * - hold, removal
     - the stored value is kept and no output moves more than 10 % of the swing
   * - hold, capturing
     - the outputs start opposite to the value the clock captures and reach it within 1.10 times the
       relaxed delay
   * - minimum pulse width
     - the pulse has its full effect, with a delay of at most 1.10 times that of a wide pulse
   * - non-sequential setup, hold
     - every output ends as the pin released last sets it, within 10 % of its rail, and once in that
       band neither leaves it nor crosses the threshold a second time

- The trials of a table come from the cell's logic (``constraints.plan``). A data pin is tried in
  every side state in which it decides the captured value, a clock pulse for both stored values,
  and a clear pulse in every state of the other inputs that it can change. Hold has both trials
  above in each side state.
- The trials of a data pin follow the scan mux: D is tried with SCE low, SCD with SCE high, and SCE
  where D and SCD differ, in both directions of the mux.
- A clear or preset pulse is not tried with the other asynchronous pin asserted. The pulse leaves
  nothing behind there, so no width fails and the bisection would have no failing end.
- A separation passes when every trial of the table passes there, so one bisection serves a table
  entry. The trials of a separation run one a round, the one that failed last first, and the first
  fail decides. A failing separation then costs one deck in most rounds.
- Each trial primes the cell as every other deck does, checks the primed level, and then places
  the two edges so that the earlier one starts one time unit after priming.
- The relaxed reference is the same trial with the edges the sum of both ramps plus two settling
  times apart, or a pulse that wide. A reference that fails the criterion stops the cell.
- A pulse narrower than its ramp never reaches the far rail. It is drawn as two ramps that meet, so
  that widths below the ramp can be tried, and the constrained slew still sets both edges.
- The first bracket is the prior widened by 10 % of its value, or by four resolution steps where
  that is wider. The prior is the committed table's entry when the committed fragment has the same
  index, and otherwise the finished neighbouring point of the same table (the point before it in
  the row, or the one above it). A bracket whose upper end fails is moved up and doubled, at most
  eight times, and likewise down. A pass below a fail is a run failure, never a default.
- Bisection stops when the bracket is narrower than max(0.4 ps, 0.8 % of the value) at every
  corner, and the passing end is written. A rebuilt table therefore lies within one step of the
  committed one.
- Both axes (constrained-pin slew by related-pin slew) take the seven delay slews, and pulses take
  the same seven, scaled with the corner's delay scale. The related-pin points of the kit's
  ``CONSTRAINT_4x4`` are 0.0186, 0.516, 1.263 and 2.5074 ns, so every ordinary clock slew lies in
  its first interval, where the checks of ``sg13g2_dfrbp_2`` bend by up to 20 ps (design review V1).
  Where a study finds a table bending inside an interval, its group takes an extra related-pin slew
  there (``EXTRA_RELATED_SLEWS`` in ``spcorner/constraints.py``, scaled with the corner). The only
  one so far is 1.8852 ns for ``setup_SCD`` of ``sg13g2_sdfbbp_1`` (below). The committed entries seed
  the bisection by slew, so the entries a widened table shares with its fragment keep their priors.

A table of more than four trials first picks its side states. Each trial is bisected alone at the
grid's four corners and centre, and the table keeps the trials within a band below the largest at
any of them: 2 % of the largest check's magnitude, and at least two resolution steps. The floor keeps
a check near zero from dropping trials that differ by less than the bisection's own error, and the
magnitude makes the band defined for negative checks. The sample points take the largest of the
trials, and the other points bisect the kept trials together. Tables of four trials or fewer are
bisected whole, because the sample runs would cost more than they save there.

Reset history
~~~~~~~~~~~~~

Recovery and removal are the worse of two histories of the asserted state. In the first the asserted
state is the DC start of the deck, as in every other check. In the second the constrained pin is
released after priming, asserted again by a toggle at the fastest slew one settling time later, and
then released by the checked edge. Every recovery and removal trial is run in both histories, the
toggled trials following the others in the table, and the bisection takes the entry where all of them
pass, so the entry is the larger separation. A reset entered by a toggle shortly before its release
needs a larger removal than one that has held since the DC start (design review E3).

The assertion of the toggle crosses its threshold one least pulse of the pin before the earlier of
the two checked edges crosses, and sooner where its ramp would still run when that edge starts. The
earlier edge is the reference and not the release, because a removal separation can exceed the least
pulse. The removal of ``sg13g2_dlhrq_1`` runs from 0.054 to 0.311 ns at the smallest RESET_B slew
against a least pulse of 0.077 ns, so an assertion placed one least pulse before the release would
fall after the closing edge and move Q in every trial (design review E5). The least pulse is the
committed pulse table's entry at the fastest slew, or at a corner without one a bisection of the
pin's own pulse group there. The checked edges are moved later by the length of the toggle, and a
toggle that would start before the priming has settled is a run failure. A description that lists
recovery or removal of a pin but not its pulse is refused.

A toggled removal trial is judged by the settle rule of the non-sequential checks and not by the keep
rule. On an open latch the release of the toggle lets Q follow D, and the assertion pulls it back, so
Q can still be falling when the earlier checked edge starts. In single decks of that trial of
``sg13g2_dlhrq_1`` at the smallest slews and tt 1.2 V, Q stood at 0.63 V there at separations of
0.1 ns and 1 ns alike, so the keep rule failed it at every separation and the bracket never closed.
The settle rule asks every output to end within 10 % of its rail and, once in that band, never to
leave it or cross the threshold again. In the same decks Q ended at 1.2 V at 0 and -0.05 ns, left
the band at 0.03 ns and settled at 0.1 ns. A toggled recovery trial keeps the recovery rule, with its
relaxed reference taken in the same history.

Each table gets twice its trials. The flip-flop tables and the latch tables go from one trial to two,
and those of ``sg13g2_sdfbbp_1`` from four to eight, which puts them among the tables that pick their
trials at the sample points. ``make reset-history`` bisects one entry of each kind with the trials of
one history and of both and counts the decks (``reports/reset_history.md``).

Non-sequential checks
~~~~~~~~~~~~~~~~~~~~~

``sg13g2_sdfbbp_1`` has ``non_seq_setup_rising`` and ``non_seq_hold_rising`` of SET_B against
RESET_B. Each trial starts with both pins asserted (Q high, from ``clear_preset_var1``) and releases
them in turn, separated between their threshold crossings. Setup releases SET_B first, so the clear
holds last and Q must end low. Hold releases RESET_B first, so the preset holds last and Q must stay
high, which is the hold rule. With both pins asserted D, SCD and SCE reach the storage only through
the scan mux, so the trials are both CLK levels by both mux values (design review N4). The race
differs with the clock, by 0.1045 ns against 0.0898 ns with CLK low and high in the review's probe
(design review V6).

Judged on the outputs alone, a release at the written setup could leave a storage node near
mid-rail, and a clock edge that followed at the recovery time then captured with a CK-Q a third
short of its settled value (design review N3). So where the data differs from the value the later
release sets, a probe trial follows the releases with a clock rise, at both clock levels. Its
threshold crossing follows each release's crossing by at least that pin's recovery time, at the
fastest clock slew, so it is the earliest rise that the recovery tables allow. With the clock high
at the releases, the clock falls as the later release crosses and rises no sooner than its least
low pulse. The recovery times and the least low pulse are bisected with their own groups' trials at
the slews the probes need, seeded by the committed tables where those have the slew, so a
non-sequential group needs nothing from another group's run.

The probe trial passes when both outputs take the data with a delay from the probe edge of at
least 0.90 times the settled delay and at most 1.10 times the delay of the same trial at a relaxed
separation. The settled delay comes from a relaxed separation with the probe two settling times
after the releases. An early CK-Q is the hazard, and only the lower bound failed in the fresh
review's probes (design review E2). The upper bound is the recovery rule, and the relaxed trial
passes it by construction. Neither reference serves for both bounds. Against the settled delay
alone, a probe at the recovery time is slow by the recovery rule's own allowance, and a run of the
hold group with that reference failed at every separation up to 5.21 ns (design review E4). Against the relaxed
trial alone, the hold probe follows whichever release its recovery time puts last, so it moved
against its reference, and a run of the hold group with that reference raised the hold by up to
0.43 ns, the difference of the two recovery times, with no hazard in the cell.

The clock stays still through the releases. A clock fall close to the later release, with the clock
then held low, can need a longer setup (design review E1). At the smallest release slews the fresh
review's probes needed 120.5 ps with a 0.0186 ns fall and about 219 ps with a 2.5074 ns one, and the
clock-fall study (``make clock-fall-study``) found the slow fall 22 to 90 ps above the release
trials' entry at each of its four grid points (221.3 ps against 131.25 ps at the smallest slews).
Trials for it are not built, so the ``non_seq_setup_rising`` table is left out of the written
library and stands in ``signoff/pending`` with that error. The hold, which such a fall moves by
1.8 ps at most, is written.

A table is left out only by an entry of ``LEFT_OUT`` in ``spcorner/char.py``, which names the cell,
pins, timing type, reason and the key of its row in ``signoff/pending``. A test ties each entry to its
row both ways. The entry's table gets no group, so ``make char`` spends nothing on it (the
``nonseq_setup_SET_B`` group took 1,760 decks), and the writer skips it with a header line giving
the reason. Any other table without a measurement is still refused, and so is a left-out table
that was measured. The hold's probe edges bisect their own recovery times and least low pulse, so
the hold group needs nothing from the setup group. Studies and tests of the left-out table get its
group from ``make_setup(..., with_left_out=True)``.

OpenSTA judges a non-sequential check, and the minimum pulse width of RESET_B and SET_B, only where
the related pin carries a clock. An ordinary run without a clock on RESET_B says nothing about them.
The fragment's header comment says so, and the off-grid gate declares a clock on RESET_B for the
non-sequential points and on the pulsed pin for pulse widths.

The off-grid gate (``make check-offgrid``) reads each check table at fixed points off the grid
(``tests/cases/checks/offgrid.toml``) through OpenSTA, with a one-cell netlist and
``sta/offgrid.tcl``, and bisects the same trials directly at those slews. Each point must agree
within 5 % or 5 ps, whichever is larger. Every table has one point, and the flip-flop's setup, hold,
recovery and removal have more, at the slews where their tables on four clock slews missed.

The scan flip-flop at tt 1.2 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``sg13g2_sdfbbp_1`` at ``tt_1p20V_25C`` took 28,296 decks. The groups were run in several
``make char`` processes on a machine shared with other runs (load 4 to 9 on 8 cores), some of them
stopped and continued from the cache. A CPU figure with ``~`` is the group's decks times the mean
CPU time per deck of the part whose time was printed, and the others are the printed times.

.. list-table::
   :header-rows: 1

   * - group
     - decks
     - CPU s
   * - ``clk``
     - 196
     - ~791
   * - ``async_RESET_B``, ``async_SET_B``
     - 784, 784
     - 2,456, ~1,623
   * - ``passive_CLK``, ``_D``, ``_RESET_B``, ``_SCD``, ``_SCE``, ``_SET_B``
     - 280, 280, 224, 280, 280, 112
     - ~295, ~292, ~191, ~318, ~333, 156
   * - ``capacitance``, ``leakage``
     - 432, 85
     - ~401, ~43
   * - ``setup_D``, ``hold_D``
     - 1,580, 3,015
     - 1,869, ~4,298
   * - ``setup_SCD``, ``hold_SCD``
     - 1,560, 3,095
     - 2,293, 4,138
   * - ``setup_SCE``, ``hold_SCE``
     - 1,550, 3,156
     - ~1,926, 4,216
   * - ``recovery_RESET_B``, ``removal_RESET_B``
     - 1,472, 1,472
     - 1,600, 1,552
   * - ``recovery_SET_B``, ``removal_SET_B``
     - 1,431, 1,361
     - 1,864, 1,593
   * - ``nonseq_setup_SET_B``, ``nonseq_hold_SET_B``
     - 1,021, 1,200
     - 733, 879
   * - ``pulse_CLK``, ``pulse_RESET_B``, ``pulse_SET_B``
     - 842, 809, 995
     - 996, 1,245, 1,057
   * - all
     - 28,296
     - ~37,160

The arc groups took 3,737 decks (about 6,900 CPU s) and the checks 24,559 (about 30,260 CPU s).
With no committed table every check entry starts from its neighbour, so a hold table of four trials
costs about 30 decks an entry.

After the probe trial (design review N3) the cell was characterised again in one ``make char`` run
with eight workers, seeded by the committed tables as a rebuild is. Its tables other than the
non-sequential setup came within 2.3 ps of the first run's. The groups other than the two
non-sequential ones took 16,936 decks and 23,424 CPU s, and their decks came from the cache only
where a non-sequential group's recovery bisections had run them first. The two non-sequential
groups, run again together in an empty build, gave the same tables with 3,365 decks and 2,762 CPU
s, against 2,221 decks and 1,612 CPU s before the probe. So the cell took 20,301 decks and about
26,190 CPU s.

.. list-table::
   :header-rows: 1

   * - group
     - decks
     - CPU s
   * - ``clk``
     - 196
     - 821
   * - ``async_RESET_B``, ``async_SET_B``
     - 784, 784
     - 2,664, 1,928
   * - ``passive_CLK``, ``_D``, ``_RESET_B``, ``_SCD``, ``_SCE``, ``_SET_B``
     - 280, 280, 224, 280, 280, 112
     - 348, 317, 204, 309, 337, 165
   * - ``capacitance``, ``leakage``
     - 432, 85
     - 506, 72
   * - ``setup_D``, ``hold_D``
     - 1,077, 1,575
     - 1,293, 1,748
   * - ``setup_SCD``, ``hold_SCD``
     - 1,088, 1,745
     - 1,338, 2,152
   * - ``setup_SCE``, ``hold_SCE``
     - 1,115, 1,726
     - 1,341, 2,262
   * - ``recovery_RESET_B``, ``removal_RESET_B``
     - 891 (123 cached), 636
     - 799, 662
   * - ``recovery_SET_B``, ``removal_SET_B``
     - 829 (118 cached), 639
     - 837, 775
   * - ``pulse_CLK``, ``pulse_RESET_B``, ``pulse_SET_B``
     - 642 (8 cached), 616, 620
     - 983, 908, 656
   * - ``nonseq_setup_SET_B``, ``nonseq_hold_SET_B``
     - 1,760, 1,605 (18 cached)
     - 1,592, 1,170

On the merged library the off-grid gate passed its 22 points of this cell, among 63 passed and none
failed. The worst error was -8.45 ps (-1.84 %, the SET_B pulse width at 0.95 ns) and the largest
share -6.98 % (-1.44 ps, removal of RESET_B at 0.04 ns against CLK at 0.26 ns), inside the 5 ps
floor. The non-sequential points read 144.51 ps against 143.60 ps bisected directly (setup at
0.15 ns and 0.45 ns, 133.28 ps before the probe) and -110.76 ps against the same (hold at 0.4 ns and
0.75 ns). The setup point has since left the list with its table (design review E1).

Index study of the scan setup
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At SCD 0.1581 ns and CLK 1.871 ns the off-grid gate found the ``setup_rising`` ``fall_constraint`` of
SCD on ``sg13g2_sdfbbp_1`` at 14.22 ps in the library against 8.62 ps bisected directly, 5.60 ps
beyond the gate's 5 ps floor. ``make check-index-study`` (``tools/check_index_study.py``) bisects
that table directly, with its group's trials, at a quarter, half and three quarters of the last
related-pin interval (1.263 to 2.5074 ns) for each of the seven SCD slews and at the reported
point, and sets each value against bilinear interpolation of the committed table, judged by 5 %
alone. Its run at ``tt_1p20V_25C`` took 296 decks (852 CPU s, 7 min 29 s on 2 workers) and wrote
``reports/check_index_study.md``.

- The table bends along the clock-slew axis. Every point came out 2.25 to 5.95 ps above the direct
  value, so the table is pessimistic there, and 13 of the 22 miss by 5 % alone. The misses lie at
  SCD slews up to 0.3294 ns, where the check is within 80 ps of zero.
- With the half-way column (1.8852 ns) taken from the direct runs, the quarter points lie within
  2.60 ps of their interpolation and the reported point within 0.19 ps (+2.17 %). Four of the 15
  still miss by 5 % alone: -20.95, 6.32 and 30.64 ps at 1.5741 ns (errors 1.95, 2.00 and 1.87 ps) and
  -2.04 ps at 2.1963 ns (0.84 ps), all at SCD slews up to 0.174 ns where the check crosses zero.
  Below about 8 ps a 5 % share is finer than the bisection's 0.4 ps resolution.

So ``setup_SCD`` takes 1.8852 ns as an eighth related-pin slew, for both of its tables. The rise
table was not studied and gets the point because the index is the group's. The new column is 14
entries, which at the study's 13.5 decks a bisection cost about 190 decks when the group is
characterised again. The committed fragment in ``lib/`` still has the seven-slew tables, and the
reported point is a fixed point of the off-grid gate.

Latches and the clock gate
--------------------------

``sg13g2_dlhrq_1``, ``sg13g2_dllrq_1`` and ``sg13g2_slgcp_1`` reuse the deck template, the priming
search, the side-state selection, the energy measurement and the runner of the flip-flops. Their
models and groups are in ``spcorner/latch.py`` and ``spcorner/clockgate.py``.

A latch is modelled from its ``latch`` group. It is transparent while ``enable`` is true, and the clear
or preset forces the stored value. Every input toggle evaluates the state again, so releasing the clear
on an open latch loads D. Decks start with RESET_B low and the latch closed (GATE low for
``sg13g2_dlhrq_1``, GATE_N high for ``sg13g2_dllrq_1``).

The clock gate is modelled from its ``statetable`` and the output's ``state_function``. We accept the
symbols of a level-sensitive table only: L, H and - for inputs and current state, and L, H and N for
the next state. A row that does not fit the nodes or holds another symbol, an input and state
combination that no row covers, and two matching rows that disagree all stop characterisation with
an error naming the cell. Decks start with CLK, GATE and SCE low. CLK low makes the internal latch
transparent, so int_GATE is low whatever the DC solution picks.

.. list-table::
   :header-rows: 1

   * - group
     - what one deck does
     - table values
   * - ``data_D``
     - with the latch open, D rises and then falls
     - ``combinational`` D to Q, Q's energy from D
   * - ``enable_GATE``, ``enable_GATE_N``
     - the opening edge stores 1, the latch is closed and D changes, the opening edge stores 0
     - ``rising_edge`` (GATE) or ``falling_edge`` (GATE_N) to Q, Q's energy from the enable
   * - ``async_RESET_B``
     - RESET_B falls with Q high, then rises on an open latch with D high
     - ``clear`` arc, the ``preset`` arc where the description has one, Q's rise and fall energy
       from RESET_B
   * - ``clk``
     - CLK rises with the enable latched high, then falls
     - ``combinational`` CLK to GCLK, GCLK's energy from CLK
   * - ``passive_<pin>``, ``capacitance``, ``leakage``
     - as for the flip-flops, over every reachable state
     - passive energy per ``when``, capacitance, leakage per state

Each cell has one output, so every delay deck holds one instance with the output at the table load,
and no energy is split. A deck pairs one state for the output's rise with one for its fall, and the
group has as many decks per grid point as the larger of the two state counts. The clear of a latch
has three states for the fall (open with D high, closed with D low or high) and one for the rise. The
clock gate has three for the rise (GATE, SCE or both high before CLK rises) and four for the fall
(any GATE and SCE while CLK is high). Each edge's table and energy take that edge's slowest state.
The state repeated to fill the pairs ties with itself within 2 %, so every pair of these two groups
runs the whole grid.

The flip-flop pairing of passive edges assumes that both levels of a pin hold the same stored
value. That fails for the clock gate, where CLK falling with int_GATE low and GATE or SCE high opens
the latch and raises int_GATE while GCLK stays low. Passive edges are therefore found from every
reachable state. A rise is paired with the fall back where both move no output, and any other
quiet edge gets a deck of its own. Capacitance likewise takes both edges of every input from every
reachable state. A ``when`` names the inputs and the output, and never the internal node.

Checks of latches and the clock gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The latch and clock-gate checks use the bisection, the priors, the seven-by-seven index and the
one-search-per-entry rule of the flip-flop checks. Their trials and criteria are in
``spcorner/level_checks.py``, and the header comment of each fragment repeats the criteria:

.. list-table::
   :header-rows: 1

   * - check
     - a trial passes when
   * - latch setup, recovery
     - the output ends at the new value after the closing edge, with a delay from the constrained edge
       of at most 1.10 times its value while the latch is open (the relaxed separation)
   * - latch hold, removal
     - the output keeps the old value after the closing edge and never moves more than 10 % of the swing
   * - clock gate, the enable lets the CLK rise through (a rising enable at setup, a falling one at hold)
     - GCLK pulses to its high rail, with CLK-to-GCLK at most 1.10 times and a width at least 0.90 times
       their settled-enable values
   * - clock gate, the enable blocks the CLK rise (a falling enable at setup, a rising one at hold)
     - GCLK stays low and never moves more than 10 % of the swing
   * - minimum pulse width
     - the output reaches its new rail with a delay at most 1.10 times that of a wide pulse, and once
       set by the first edge of the pulse it never moves back by more than 10 % of the swing

- Latch checks are taken against the closing edge (``_falling`` against GATE, ``_rising`` against
  GATE_N), and a description with a check against the opening edge is refused. Each trial starts
  with the latch open, in every state of the other inputs in which the constrained edge changes Q.
  Setup and hold of D have one trial each (RESET_B high). Recovery and removal have one state (D
  high), tried in both reset histories.
- A clock-gate trial starts with CLK low. What GCLK must do on the CLK rise comes from the
  statetable, with the enable edge stepped before the CLK rise for setup and after it for hold. A
  state counts where the two orders give different GCLK levels, so GATE is tried with SCE low and SCE
  with GATE low.
- Where GCLK must pulse, CLK falls back one ramp and one settling time (2 time units at the smallest
  load) after it rises. The GCLK width is taken between its output threshold crossings.
- A pulse is tried in every state in which it leaves a new stored value. The enable pulse of a latch
  loads either value of D into a closed latch, and the RESET_B pulse clears a closed latch that
  holds 1. On an open latch Q follows D again once the clear ends, so those states are left out. A low
  CLK pulse of the clock gate loads the enable, which is timed from the rising edge when it becomes
  high and from the falling edge when it becomes low. A high CLK pulse never stores anything, so it
  is tried in every enabled state, where GCLK must follow it to its high rail.
- Movement after a pulse is counted from the output's level at the second threshold crossing of the
  pulse, toward the old level and only up to that level's rail. In a probe at the smallest slew the
  latch output rose 77 mV beyond VDD by coupling when the enable pulse ended before Q moved, which is
  not an output that moves back.

OpenSTA reports a latch's setup in the time-borrowing part of the path to D, against the closing
edge, and the off-grid gate reads it there. It checks a minimum pulse width only on a pin where the
clock ends. The clock gate passes CLK on to GCLK, so an ordinary OpenSTA run reports no pulse-width
check on the gate's CLK pin. The off-grid gate disables the arcs from the pulsed pin to the outputs
before it reads a pulse width.

The fragments in ``lib/tt_1p20V_25C`` come from ``make char CELL=<cell> JOBS=3`` on this revision, on
an 8-core machine shared with other jobs. The delay, energy, capacitance and leakage groups gave
the same numbers as the fragments they replace.

.. list-table::
   :header-rows: 1

   * - cell
     - other groups, decks (CPU s)
     - check groups, decks (CPU s)
     - check decks from the cache of earlier runs
   * - ``sg13g2_dlhrq_1``
     - 362 (230)
     - 2,908 (1,598)
     - 320
   * - ``sg13g2_dllrq_1``
     - 362 (287)
     - 3,171 (1,749)
     - 0
   * - ``sg13g2_slgcp_1``
     - 356 (281)
     - 4,034 (1,884)
     - 447

On the merged library the off-grid gate passed the 26 points of these cells with 246 decks, 138 CPU s
with OpenSTA and 59 s on 3 workers. The worst error was -5.40 ps (-1.23 %, the RESET_B pulse width of
``sg13g2_dlhrq_1`` at 1.9 ns) and the largest share -4.76 % (-4.34 ps, hold of a falling GATE on
``sg13g2_slgcp_1`` at 0.05 ns against CLK at 1.9 ns). In the signoff run of that library every
setup, hold, recovery, removal and pulse item of the three cells passed. signoff has no item for the
high pulse width of CLK on ``sg13g2_slgcp_1``, which it notes as shown by no allowed input sequence.

Arc types
~~~~~~~~~

*CLK to GCLK is combinational.* The description gives the arc no ``timing_type``, and the written
Liberty keeps it so, which readers take as ``combinational``. GCLK is CLK ANDed with the latched
enable, and each GCLK edge follows the CLK edge of the same direction. A static timing tool must carry
the clock through the cell to the gated registers, and it propagates clocks through combinational
arcs but not through edge arcs, which start data paths. The gating itself is timed by the setup and
hold arcs of GATE and SCE against CLK, which OpenSTA reports as clock-gating checks.

*The preset arc of sg13g2_dllrq_1 is kept.* The kit lists RESET_B to Q with ``timing_type : preset``
and ``positive_unate`` on ``sg13g2_dllrq_1``. The edge is real: RESET_B rising on an open latch with D
high raises Q through the reset NAND and the output inverter. A ``preset`` or ``clear`` arc puts
that path in the asynchronous class, which an STA tool times only when asked (OpenSTA's
``sta_preset_clear_arcs_enabled``). That is what a timing engineer expects of a reset path, and a
``combinational`` label would instead put the reset tree on every data path through the latch. We keep
the kit's name, so that a netlist timed with the kit library sees the same arcs with ours, and we time
it at its one state.

*The same arc is added to sg13g2_dlhrq_1.* Its kit description has no arc for the edge, so a reset
path through that latch went untimed and signoff's liberty check noted "RESET_B rise to Q rise" as
left out. ``release_arcs`` in ``spcorner/latch.py`` adds an arc for every output edge that the release
of a clear or preset causes in a reachable state and the description lacks, with ``preset`` for a
rise and ``clear`` for a fall, the sense taken from the two edges' directions and ``sdf_edges`` set
to ``start_edge``. On ``sg13g2_dlhrq_1`` that gives exactly the kit's arc of ``sg13g2_dllrq_1``
(``preset``, ``positive_unate``, no ``when``), measured in the ``async_RESET_B`` group from its one
state. A latch that is never open gets no such arc. The rule is applied when a description is read,
so ``cells/`` stays the kit's. Both cells write the edge's energy as Q's ``rise_power`` from RESET_B.

``make char CELL=sg13g2_dlhrq_1 JOBS=2`` wrote the new table with the cell's other groups (2,696
decks, of which about 2,530 were simulated in two runs with about 2,090 CPU s, 16 min 42 s for the
second, and the rest came from the cache), and every other table came within 1 % or 0.5 ps of the
committed fragment. ``cell_rise`` is 78.09 ps at 0.0186 ns and 0.001 pF, 911.28 ps at 0.0186 ns and 0.3 pF, 360.76 ps at 2.5074 ns and
0.001 pF and 1252.21 ps at 2.5074 ns and 0.3 pF, and ``rise_transition`` is 20.49, 1208.44, 67.46
and 1211.68 ps at the same corners. On the library merged with that fragment, signoff's liberty
check no longer notes the edge as left out, and its four ``arcs`` items of the edge pass (delay
415.2 ps against 413.3 ps in ngspice at 1.263 ns and 39 fF).

Leakage hold of the latches
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the clear asserted on an open latch and D low, both series pull-downs of the reset NAND in
``sg13g2_dlhrq_1`` are off and the node between them floats. The leakage deck of state ``!D&GATE&!RESET_B&!Q`` at ``tt_1p20V_25C`` was run
with holds of 50 us, 100 us, 200 us and 1 ms. With 50 us the mean VDD current moved from 268.5 pA to
272.2 pA between 50-60 % and 90-100 % of the hold, which the 1 % drift limit refuses. From about 80 us on
it stays at 273.84 pA, the value of the 1 ms run. The latches and the clock gate therefore hold each
state for 200,000 time units (200 us at 1.2 V).

Corners
-------

A corner is accepted from ``corners.toml`` only within what the kit and the decks can carry.

- Its supply must not exceed the highest ``nom_voltage`` of the kit's Liberty corners, read at run
  time from every ``sg13g2_stdcell_*.lib`` in the kit's ``lib`` folder (1.65 V, from
  ``sg13g2_stdcell_fast_1p65V_m40C.lib``, in the installed kit). Above it the device models are used
  outside any corner the kit characterised itself. A ``tt_5p00V_25C`` entry had been characterised
  without complaint (design review B1).
- Its delay scale must be at least 0.01. Table slews are the kit's index times the scale, rounded
  to 1 fs (6 decimals in ns). The kit's smallest slew is 18.6 ps, so it rounds to zero below a scale
  of 2.7e-5, and ngspice stopped on the zero-length ramp at a scale of 1e-9 (design review B6). At
  0.01 it is 186 fs, which the rounding moves by at most 0.27 %.
- A temperature outside the device models' -40 C to 125 C makes every figure model extrapolation,
  and -40 C and 125 C themselves are inside. ``make char`` prints a line saying so before the first group, the fragment's header
  comment says so, and ``reports/corners.md`` lists every corner of ``corners.toml`` and the nominal
  one with its process, supply, temperature, delay scale and whether its models are extrapolated.
  ``tools/corner_report.py`` writes it (``make corners-report``), ``make mep`` rewrites it with
  ``corners.toml``, and ``make check`` compares the committed one with a fresh one
  (``make check-corners-report``).

A cell description must hold every part that ``tools/describe_cell.py`` writes: ``name``, ``kind``,
``ports``, ``pg_pin``, ``pin``, the state group of its kind (``ff``, ``latch`` or ``statetable``),
``arc``, ``internal_power`` and ``leakage_power``. The characteriser reads no power part, so a file
cut before it had been taken, and one cut before ``[ff]`` stopped with a ``KeyError``. A missing part
is now an error naming the file and the parts. A cut inside a list of tables is still valid TOML
with every part present, and ``make check-cells`` catches it.

Design rules in the library
---------------------------

Each fragment's header and pins carry the design-rule attributes a kit library carries, from the
fragment's own index:

.. list-table::
   :header-rows: 1

   * - attribute
     - value
     - reason
   * - ``default_fanout_load``
     - 1
     - each input pin counts as one fanout unit against a driver's ``max_fanout``. Without it OpenSTA
       counted our pins as zero fanout.
   * - ``default_max_transition``
     - the largest slew of any index of the fragment
     - no table of the corner reaches beyond it
   * - ``max_transition`` of an output
     - the same largest slew
     - a slower net would drive the inputs it feeds beyond their tables
   * - ``max_transition`` of an input
     - the largest slew of the pin's own tables
     - as before
   * - ``max_capacitance`` of an output
     - the largest load of the pin's own tables
     - as before

No value comes from a kit table. At ``tt_1p20V_25C`` the largest slew is the top of the kit's
index (2.5074 ns) because our index starts from it, and at another corner it is that top times the
corner's delay scale.

``make merge`` and ``make promote`` keep ``default_fanout_load`` only when every fragment gives the
same value, and take the least ``default_max_transition`` of the fragments, because a default applies
to every cell. A fragment without either attribute does not merge with one that has it, so a corner
is written again whole once its fragments are regenerated. Pins keep their own values.

Every fragment's ``nom_voltage``, ``nom_temperature``, ``operating_conditions`` voltage and
temperature, and the ``voltage_map`` of its supply pins must also equal the corner it is merged
into or promoted to. A 1.2 V fragment renamed into ``tt_0p50V_25C`` had been merged into a 0.5 V
library whose ``nom_voltage`` was 1.2.
