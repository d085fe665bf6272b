Design review
=============

Each row is a way the design could fail, with its severity, the fix or the reason for none, and the
test or run that covers it. Rows 1 to 18 come from the review of the plan before any code. Rows S1
to S6 come from the second review of the plan. Rows P1 and P2 come from a run of the written library
through OpenSTA. A row whose part is not built yet names the part and
its row in ``signoff/pending``.

Severity: *high* gives wrong tables or a wrong sign-off, *medium* costs time or breaks a later
corner, *low* is a nuisance.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The storage loop settles to a different state at 0.3 V than at 1.2 V, and ``op`` ignores
       ``.ic``, so a deck that assumes a state misses its edge.
     - high
     - Every deck starts from the asserted clear, reaches its state by the fewest input toggles
       (``FlipFlop.path``) and checks every output with ``FIND`` before the measured edge. A failed
       check raises.
     - ``tests/test_sim.py::test_failed_prime_check_raises_naming_deck``,
       ``tests/test_sequential.py``, and every deck of ``make sample``
   * - 2
     - CI over its 60 minutes.
     - medium
     - Measurements per arc group, F4 re-simulates the ``clk`` group alone, the faults have their
       own one-cell configuration.
     - the time ``.ci/run`` prints at its end
   * - 3
     - A5 compared two RC models instead of judging the wire-load fit.
     - high
     - OpenROAD is to be given our layer RC with ``set_layer_rc``.
     - not built: ``unbuilt:R14``
   * - 4
     - ``unlike_kit`` cannot be added to a locked corner.
     - low
     - New corners enter the lock after the minimal-energy-point study.
     - the study has chosen them (``corners.toml``) and they are in the lock; until their libraries
       exist they stand as ``spcorner:liberty:tt_0p30V_25C/present`` and
       ``spcorner:liberty:tt_0p50V_25C/present``
   * - 5
     - The MEP hand check counted every node instead of the rising ones, a factor of two.
     - medium
     - Rising-node count times C V^2 plus short-circuit energy, within 30 %. C is one inverter's
       input charge over the swing plus its small-signal output capacitance. The short-circuit energy
       is the forward charge through the device that turns off, for each stage's own output edge.
     - ``make check-mep`` (each edge at 1.2 V against fresh runs, 7.0 % and 8.7 % under the hand
       figure in ``reports/mep.md``),
       ``tests/test_mep.py::test_hand_check_passes_near_and_fails_on_factor_of_two``,
       ``test_hand_check_counting_every_node_fails``, ``test_agrees_just_past_thirty_percent``
   * - 6
     - A1 and A2 were to be a second implementation of signoff's checks.
     - medium
     - The kit median and the direct delay and slew runs are signoff's ``reference`` and ``arcs``.
       The project makes no comparison of its own for them.
     - ``signoff run signoff/spcorner.toml``
   * - 7
     - No Yosys mapping of a small design with each library.
     - medium
     - R15 gate with ``designs/map_check.v``.
     - ``make check-map`` at ``tt_1p20V_25C`` and ``tests/test_map_check.py``; the low corners and
       ``make check``: ``unbuilt:R15``
   * - 8
     - A late edge leaves Q unchanged, its ``.meas`` never fires, and a failed trial looks like a
       crash (or a crash like a failed trial).
     - high
     - Every deck ends with ``FIND`` checks and an end line. ``sim.py`` returns *measured* or
       *no transition* (both cached) and raises on a run failure (never cached).
     - ``tests/test_sim.py::test_runner_caches_no_transition``,
       ``test_runner_abort_raises_and_is_not_cached``, ``test_failed_measure_is_no_transition``; for
       check trials, ``tests/test_constraints.py::test_capture_that_never_crosses_or_ends_off_the_rail_fails``
       and ``test_trial_with_a_missing_measurement_raises``
   * - 9
     - Latch setup is undefined while the latch is transparent.
     - high
     - D-to-Q push-out of at most 1.10 times the transparent value, with the new value held after
       the closing edge. Each trial starts with the latch open, and the delay is timed from D's edge
       (from RESET_B's for recovery).
     - ``tests/test_level_checks.py::test_latch_setup_at_exactly_the_push_out_limit_passes_and_just_past_fails``,
       ``test_latch_setup_fails_when_the_new_value_is_lost_after_closing``,
       ``test_latch_hold_at_exactly_ten_percent_passes_and_just_past_fails``,
       ``test_latch_setup_deck_times_q_from_d``; ``make check-offgrid`` (the latch points)
   * - 10
     - ``make merge`` refused a corner whose cells added points to a template.
     - medium
     - Templates are named by their index values and merged as a union; one name with other indices
       is refused naming both files.
     - ``tests/test_merge.py::test_template_with_other_indices_is_refused``
   * - 11
     - SET_B and RESET_B both active were left out.
     - medium
     - Non-sequential checks of SET_B against RESET_B with a stated criterion.
     - ``tests/test_constraints.py::test_non_sequential_trials_release_both_at_either_clock_level``,
       ``test_settle_at_exactly_ten_percent_passes_and_just_past_fails``, and ``make check-offgrid``
       (the non-sequential points of ``sg13g2_sdfbbp_1``)
   * - 12
     - The MEP sweep reported the last supply that fired as a minimum.
     - medium
     - Stop time from the supply above, a defined chain failure, an MEP at the floor reported as such.
     - ``tests/test_mep.py::test_stop_time_is_ten_times_the_delay_above``,
       ``test_sweep_stops_at_first_failing_supply``, ``test_stage_20_just_past_the_rail_check``,
       ``test_minimum_at_floor_is_reported_as_such``, ``test_run_failure_is_an_error_naming_the_supply``,
       ``test_round_up_to_50_mv``, and ``make mep`` (floor at 90 mV, every MEP above it)
   * - 13
     - The cache key missed ``.spiceinit``, the OSDI binaries and the files ``cornerMOSlv.lib`` pulls in.
     - high
     - The key hashes the deck, the netlist, ``cornerMOSlv.lib`` and every file it includes, the
       ``.spiceinit``, the OSDI files it loads and the ngspice version. Cached values are classified
       again on every read, so a changed rule never reuses an old verdict.
     - ``tests/test_sim.py::test_cache_key_follows_kit_files``
   * - 14
     - ngspice 45 ignores ``OMP_NUM_THREADS``; two default runs on two cores ran 17 to 40 times slower.
     - high
     - ``set num_threads=1`` in every deck's control block, and the runner refuses a deck without it.
     - ``tests/test_sim.py::test_runner_refuses_deck_without_single_thread``, ``make bench``
   * - 15
     - A fault re-runs the whole arcs check of its configuration.
     - medium
     - ``signoff/faults.toml`` judges ``sg13g2_dfrbp_2`` at ``tt_1p20V_25C`` only.
     - ``signoff run signoff/faults.toml``
   * - 16
     - All five cells at three corners did not fit one issue.
     - medium
     - Work split by cell kind and corner. Side states run in full only within 2 % of the slowest.
     - ``tests/test_grid.py::test_close_to_worst_limit``, ``test_worst_picks_greatest``
   * - 17
     - Faults were defined at a corner that did not exist yet.
     - medium
     - F1, F2 and F4 and the CI sample sit at ``tt_1p20V_25C``.
     - ``signoff run signoff/faults.toml``
   * - 18
     - A fixed 10 ps step made one deck at 0.3 V take 22 minutes.
     - medium
     - Maximum step, settling windows and priming gaps scale with the corner's delay scale
       (``Testbench.unit``).
     - ``tests/test_constraints.py::test_slews_steps_and_windows_scale_with_the_corner_but_resolution_does_not``;
       only the nominal corner runs so far: ``spcorner:liberty:tt_0p30V_25C/present``
   * - L1
     - Wire net tables are the project's own inputs.
     - low
     - They go in ``tests/cases/wire/``.
     - not built: ``unbuilt:R14``
   * - L2
     - A fresh clone's timestamps start a characterisation.
     - medium
     - ``make`` merges only, and ``make char`` is asked for by name.
     - ``.ci/run`` (``make check`` characterises only through ``make sample``)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - For a falling enable of the clock gate the criterion asks for a GCLK pulse at setup and for
       GCLK low at hold, the reverse of what is wanted, so the written setup lets a pulse through.
     - high
     - The criterion states the expected GCLK per enable edge. Rising enable: setup wants a pulse,
       hold wants GCLK low. Falling enable: setup wants GCLK low, hold wants a full pulse. The trials
       take what GCLK must do on the CLK rise from the statetable, with the enable edge before and
       after the clock edge.
     - ``tests/test_level_checks.py::test_clock_gate_expects_gclk_per_enable_edge``
   * - S2
     - One CLK edge moves Q and Q_N. With the whole cell energy under both outputs, a power tool adds
       it twice. The split was run on ``sg13g2_dfrbp_2``: signoff's own deck gives 62.16 fJ for the
       edge pair at 18.6 ps and 1 fF and expects that figure under each output.
     - high
     - Each ``clk`` and ``async`` deck simulates two instances on separate supplies: X1 with both
       outputs loaded, X2 with Q_N at the smallest load. Q holds X2's energy and Q_N holds X1 less
       X2, so the two add up to the whole cell.
     - ``make check-energy`` (Q plus Q_N from the written library against a whole-cell ngspice run
       off the grid, 10 % or 1 fJ), ``tests/test_energy_check.py::test_double_counted_energy_fails``,
       and the ``tool:`` rows for signoff's ``energy/Q_N``
   * - S3
     - Hold is only tried with Q already equal to the captured value, never while the flip-flop
       captures a new one, so the table is optimistic for a shift register.
     - high
     - Each hold trial also starts with Q opposite to the captured value, must reach it within 1.10
       times the relaxed CK-to-Q delay. A hold separation passes only when both trials pass.
     - ``tests/test_constraints.py::test_hold_is_tried_keeping_and_capturing``,
       ``test_a_separation_passes_only_when_every_trial_passes_in_either_order``
   * - S4
     - Clock-gate setup accepts a late, shortened GCLK pulse, so STA times gated registers from an
       edge that comes later.
     - high
     - Where a pulse is due, CLK-to-GCLK must stay within 1.10 times its settled-enable value, with a
       matching bound on lost pulse width. CLK falls back a fixed time after its rise, and the GCLK
       pulse must reach its high rail and keep at least 0.90 of its settled-enable width.
     - ``tests/test_level_checks.py::test_gclk_pulse_late_just_past_the_push_out_limit_fails``,
       ``test_gclk_pulse_losing_just_past_ten_percent_of_its_width_fails``,
       ``test_gclk_pulse_short_of_the_rail_fails``, ``test_clock_gate_pulse_deck_drops_clk_after_a_fixed_high_time``
   * - S6
     - A resolution of max(1.25 ps k, 1.25 %) is coarser than the A3 bound at 0.3 V and than the
       0.5 ps of ``[[rebuilt]]`` at 1.2 V.
     - high
     - Bisect to max(0.4 ps, 0.8 % of the value) at every corner, whatever the first bracket.
     - ``tests/test_constraints.py::test_bisection_ends_on_the_passing_side_within_resolution``,
       ``test_resolution_floor_and_share``; ``[[rebuilt]]`` in ``signoff run signoff/spcorner.toml``

Review of the method as built
-----------------------------

The method note (``doc/method.rst``) was reviewed against the plan in one review whose only inputs
were those two documents, read in full. Rows M1 to M10 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At V_near internal energy is a small difference of supply energy, leakage and C V^2, so the
       mean of the quiet currents and a nominal C V^2 (outputs only within 10 % of a rail) can be
       tens of percent off.
     - high
     - At the low corners subtract C VDD times each output's measured swing, and leakage piecewise
       (the state before the edge, then the settled state after it).
     - not built: ``spcorner:liberty:tt_0p30V_25C/present``. At 1.2 V signoff's energy items agree within 0.1 %.
   * - M2
     - The Q_N share (X1 less X2) is small and can be negative, and equal loads never test that the
       shares add up when Q and Q_N carry different loads. An edge that moves only one output would
       give its energy to the wrong pin.
     - high
     - Negative shares are kept (-0.39 fJ at most in the ``clk`` group, read by OpenSTA without a
       warning). The energy check loads Q with 0.05 pF and Q_N with 0.12 pF. For cells where one
       edge moves one output, the whole energy goes to the output that moves.
     - ``make check-energy``. ``sg13g2_sdfbbp_1`` has no single-output edge: with both asynchronous
       pins asserted its Q and Q_N are H and L, so every edge moves both outputs or neither.
   * - M3
     - X1 measures delay with both outputs at the table load, which may differ from a setup that
       loads one output at a time.
     - medium
     - None: signoff's ``arcs`` decks load both outputs with the same capacitance, as the kit does.
     - ``signoff run signoff/spcorner.toml``, every delay and slew item within 1 %
   * - M4
     - The settling time (2 + 10 C/pF units) may be too short for a weak output at a low corner, so
       an energy window ends before the output settles.
     - high
     - Every measured window now ends with a ``FIND`` of each output, and an output off its rail
       there is *no transition*, which stops the cell. Windows sized per cell are for the low corners.
     - every ``clk`` and ``async`` deck of ``make sample``; low corners: ``spcorner:liberty:tt_0p30V_25C/present``
   * - M5
     - The leakage hold scales with k, but stack-node settling follows off-currents, so at a cold or
       low corner the 1 % drift rule may stop a cell.
     - medium
     - At 1.2 V the slowest state measured had settled by 30 us of the 50 us hold. An adaptive hold
       is for the low corners.
     - ``tests/test_flipflop.py::test_leakage_that_still_drifts_fails``; ``spcorner:liberty:tt_0p30V_25C/present``
   * - M6
     - A 20 ps maximum step may be coarse for the fastest arcs at 1.2 V.
     - medium
     - None: with ``reltol=1e-4`` a 10, 20 or 40 ps step moved CLK-Q delay by under 0.05 % in the
       ``clk`` deck at the smallest slew and load of ``tt_1p20V_25C``.
     - ``signoff run signoff/spcorner.toml``
   * - M7
     - The start state could assert SET_B and RESET_B together on ``sg13g2_sdfbbp_1``.
     - medium
     - The start never asserts a clear and a preset together, and no priming path passes through
       that state. Only a deck that measures it ends there.
     - ``tests/test_sequential.py::test_start_never_asserts_clear_and_preset_together``,
       ``test_priming_asserts_both_only_where_the_deck_measures_that_state``
   * - M8
     - The delay scale k is defined at tt 25 C only, so ss and ff corners would reuse it.
     - medium
     - A chain run per process, supply and temperature sets k when those corners are built.
     - not built: ss and ff corners come after the first release
   * - M9
     - Two instances per deck and full-grid side states may break the CI budget.
     - medium
     - Measured: see the CI time printed by ``.ci/run``.
     - ``.ci/run``, ``make bench``
   * - M10
     - Passive clock energy taken in one state only would undercount clock power.
     - high
     - One deck per reachable state of the other pins, each with its ``when``.
     - ``tests/test_flipflop.py::test_passive_energy_has_one_deck_per_state_of_the_other_pins``

Review of the library in OpenSTA
--------------------------------

The ``sg13g2_dfrbp_2`` library at ``tt_1p20V_25C`` was read into OpenSTA for a one-flop netlist and
compared with separately written ngspice decks. Rows P1 and P2 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - OpenSTA's power for one flop is 15 % low, its internal part 26 % low. It weighs each ``when`` as
       if its pins were independent, and the passive and leakage ``when`` named Q and Q_N, which are
       never equal, so the weights added up to 0.5.
     - high
     - A power or leakage ``when`` names the inputs and Q, never Q_N as well, and the writer refuses a
       ``when`` that names an output with its inverse. ``make check-power`` compares ``report_power``
       with ngspice for D toggling and D held low, within 10 % or 1 fJ per clock period, in CI.
     - ``make check-power``,
       ``tests/test_liberty.py::test_power_when_with_q_and_q_n_is_refused``,
       ``tests/test_sequential.py::test_leakage_whens_stay_distinct``,
       ``tests/test_power_check.py``
   * - P2
     - Q's delay depends on Q_N's load. A lightly loaded Q_N swings faster and slows Q, and an open Q_N
       is the common case in a synthesised netlist, while the tables hold both outputs at the table load.
     - medium
     - None in the tables, which hold one load per arc as signoff's direct runs do. The convention is
       stated in the method note and the Liberty header, and ``reports/other_output_load.md`` gives the
       difference per arc and corner to derate by.
     - ``make other-output-load``, ``tests/test_other_output_load.py``

Timing checks as built
----------------------

Rows C1 to C3 were found while the checks of ``sg13g2_dfrbp_2`` were built, by the off-grid gate and
by signoff's ``arcs`` check.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - On the kit's four check slews (0.0186, 0.516, 1.263 and 2.507 ns) the checks bend along the
       constrained-pin axis, so OpenSTA's interpolation between grid points was up to 12.6 ps off a
       direct bisection (hold of D rising at 0.3 ns and 1.9 ns).
     - high
     - The constrained pin takes the seven delay slews of the kit. The related pin kept the four
       check slews at first, which row V1 found too few, so it now takes the seven as well.
     - ``make check-offgrid``
   * - C2
     - A pulse-width trial drawn with full ramps cannot be narrower than its ramp, so at large slews the
       smallest pulse tried still works and the written width is the ramp, not the cell's.
     - medium
     - A pulse narrower than its ramp is drawn as two ramps that meet below the far rail, so that the
       bisection can reach the cell's own limit. signoff finds the cell disturbed 30 % short of it.
     - ``tests/test_constraints.py::test_pulse_width_at_the_threshold``,
       ``signoff run signoff/spcorner.toml`` (pulse items)
   * - C3
     - An ideal clock in OpenSTA takes its edge slew from ``set_clock_transition`` at a setup or hold
       check and from the pin's input transition at a pulse-width check. With only one set, the gate
       read the table at a zero slew and reported errors of up to 440 ps that were not the library's.
     - medium
     - ``sta/offgrid.tcl`` sets both for the clock under test.
     - ``make check-offgrid``, ``tests/test_offgrid.py::test_opensta_reads_a_grid_point_as_its_table_entry``

Review of a first run by a new user
-----------------------------------

spcorner was set up from the README on a fresh machine with an empty HOME, then fed bad input and
faults. Of its fourteen findings, the six below are faults of the design. The others (the README,
errors for bad ``corners.toml`` entries and unknown groups, the interrupt, ``build/failed``,
``make promote`` and progress off a terminal) are fixed with their own tests and are not repeated here.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - ``make`` installed nothing, so it ran only where the dependencies happened to be installed,
       and ``make install`` put the package into the machine's shared Python, so a second checkout
       re-pointed every other one.
     - medium
     - ``make`` makes ``.venv`` in the checkout when it is missing and installs the package and its
       dependencies there, with no pip cache and with HOME inside ``.venv`` (pip runs ``rustc`` for
       its user agent, and a rustup proxy writes its settings to HOME). Every target, ``make check``
       and ``.ci/run`` run ``.venv/bin/python``, and a ``PYTHON`` in the environment does not bypass
       it.
     - ``tests/test_make.py::test_make_creates_the_checkouts_own_environment_first``,
       ``test_every_python_step_of_check_uses_the_environment``,
       ``test_python_in_the_environment_does_not_bypass_the_checkouts_own``, and ``make`` then
       ``make check`` on a fresh clone with an empty HOME
   * - U2
     - A truncated cache entry stopped the run with a ``JSONDecodeError`` that named no file.
     - medium
     - Each entry holds a SHA-256 digest of its key and content. An entry that does not parse is
       named on stderr and simulated again.
     - ``tests/test_sim.py::test_damaged_cache_entry_is_named_and_simulated_again``
       (truncated, empty, no digest)
   * - U3
     - A cached result with one number changed was used silently and reached the written
       measurement.
     - high
     - As U2: an entry that does not match its digest is named and simulated again, never used.
     - ``tests/test_sim.py::test_damaged_cache_entry_is_named_and_simulated_again``
       (level changed, delay changed)
   * - U4
     - Two ``make char`` in one build folder both ran decks in ``build/run/worker0``, which is
       emptied before each run, so one process could read the other's output.
     - high
     - Run folders are ``build/run/<pid>/worker<N>``, removed when the process ends.
     - ``tests/test_sim.py::test_run_folder_is_per_process_and_removed_at_exit``
   * - U5
     - A fragment whose units differed from the kit's merged silently, because fragments were only
       compared with each other.
     - high
     - Every fragment's units and thresholds are compared with the kit Liberty header at merge and
       at promotion, alone or with others.
     - ``tests/test_merge.py::test_fragment_alone_is_checked_against_the_kit``,
       ``test_agreeing_fragments_off_the_kit_are_refused``,
       ``test_make_merge_checks_a_committed_fragment_against_the_kit``
   * - U6
     - A ``cells/<cell>.toml`` cut at a line boundary is still valid TOML and was accepted.
     - medium
     - ``make check-cells``, part of ``make check``, regenerates every description with
       ``tools/describe_cell.py`` into ``build/cells`` and fails on any difference from the
       committed one.
     - ``tests/test_make.py::test_check_cells_fails_on_a_description_cut_at_a_line``

Review of the check method
--------------------------

One review whose only inputs were the plan and the method note, read in full, tried to break the
timing checks, the scan flip-flop and its non-sequential checks with concrete cases and ngspice and
OpenSTA probes of its own. The method note it read was the one on the branch that adds
``sg13g2_sdfbbp_1``, which has not landed, so rows V4 to V6 and V8 concern that branch. Rows V1 to V8
are its findings. The figures of V1 are from the project's own direct bisection (``CheckGroup.direct``)
against the committed tables; the others are the review's.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The related-pin axis of the flip-flop's checks has the kit's four slews, and ordinary clock
       slews all lie in its first interval (0.0186 to 0.516 ns). Between them the checks bend: against
       a direct bisection the committed tables of ``sg13g2_dfrbp_2`` are off by +19.5 ps (setup of D
       rising at D 0.0186 ns, CLK 0.2 ns), +20.6 ps (setup falling, 0.0186 and 0.25 ns), -15.2 ps (hold
       of D falling at 0.0966 and 0.2 ns, optimistic), +19.1 ps (recovery) and -13.0 ps (removal, both
       at 0.0186 and 0.2 ns). The fixed off-grid list has no point there, so the gate passed.
     - high
     - Seven related-pin slews, the delay slews, on every check table. To pay for the larger tables
       one bisection now serves a table entry: a separation passes when every trial passes, and the
       trial that failed last runs first. The five slews of the failing cases are fixed points of the
       off-grid gate, with one more point inside the first interval of both axes. On the rebuilt
       fragment the gate gave +0.49, +1.66, -0.80, +0.54 and -0.42 ps at the five cases.
     - ``make check-offgrid`` (the points under "design review V1" in
       ``tests/cases/checks/offgrid.toml``),
       ``tests/test_constraints.py::test_a_separation_passes_only_when_every_trial_passes_in_either_order``,
       ``test_a_failed_separation_stops_at_its_first_failing_trial``
   * - V2
     - The latches and the clock gate have no checks, and OpenSTA reads their library and reports
       no path to a latch D pin or to the gate's enable without a warning.
     - high
     - Setup, hold, recovery, removal and pulse widths of both latches, and setup, hold and the CLK
       pulse widths of the clock gate, on seven by seven slews with the criteria of rows 9, S1 and
       S4. OpenSTA now reports a latch's setup in the time borrowing of the path to D and the gating
       checks of GATE and SCE. It checks the gate's CLK pulse width only where CLK is a clock end, so
       an ordinary run, which passes the clock on to GCLK, does not.
     - ``make check-offgrid`` (one point per new table, 26 passed), ``signoff run
       signoff/spcorner.toml`` (every check item of the three cells passed; it has none for the high
       CLK pulse of ``sg13g2_slgcp_1``), ``tests/test_level_checks.py``,
       ``tests/test_latch_liberty.py::test_latch_checks_against_the_closing_edge``
   * - V3
     - At a new corner with nothing committed, a first bracket that does not scale with the delay
       scale could never reach the answer.
     - medium
     - None: the first prior is 0.1 time unit (and the ramps for a pulse), which scales with k, and
       the bracket is 10 % of it.
     - ``tests/test_constraints.py::test_slews_steps_and_windows_scale_with_the_corner_but_resolution_does_not``
   * - V4
     - OpenSTA judges a non-sequential table and a reset pulse width only where the related pin
       carries a clock, so an ordinary run says nothing about them.
     - medium
     - The off-grid gate declares a clock on the related pin of a non-sequential check and on the
       pulsed pin of a pulse width. The header comment of ``sg13g2_sdfbbp_1`` and the method note
       say that OpenSTA needs that clock to judge them.
     - ``make check-offgrid`` (the non-sequential and RESET_B and SET_B pulse points of
       ``sg13g2_sdfbbp_1``)
   * - V5
     - A SET_B pulse while RESET_B is held low leaves nothing behind, so a pulse trial in that state
       has no failing end.
     - low
     - Leave states in which the other asynchronous pin is asserted out of the pulse trials.
     - ``tests/test_constraints.py::test_asynchronous_pulses_leave_out_the_other_pin_asserted``
   * - V6
     - The non-sequential check differs with CLK low and high (0.1045 ns against 0.0898 ns at 1.2 V
       in the review's probe), and the note does not say which levels are trials.
     - low
     - Both CLK levels are trials, each with both values of the scan mux (row N4), and the method
       note says so.
     - ``tests/test_constraints.py::test_non_sequential_trials_release_both_at_either_clock_level``
   * - V7
     - The time step limits a check's accuracy more than the bisection: with a 1 ps maximum step the
       review found the setup of D 1.1 ps larger than with 0.02 time units.
     - low
     - None yet. A 0.05-unit step gave the same values as 0.02 units at eight of nine points and one
       resolution step apart at the ninth, so the coarser step was not taken. The step study of row
       T1 found no check value of ``sg13g2_dfrbp_2`` moving by a resolution from 0.02 to 0.01 units.
     - ``reports/step_study.md`` (row T1)
   * - V8
     - The 2 % band that picks side states is narrower than one resolution step near zero and is
       undefined for negative checks.
     - low
     - A band on the absolute value with a floor of two resolution steps. On the landed check
       method a table of four trials or fewer bisects them all together, so the band picks side
       states only for the larger tables (the CLK, RESET_B and SET_B pulse tables of
       ``sg13g2_sdfbbp_1``).
     - ``tests/test_constraints.py::test_trials_close_to_the_largest_check``,
       ``test_tables_of_many_trials_keep_the_close_ones_and_write_the_largest``,
       ``tests/test_grid.py::test_band_floor_keeps_states_near_zero``

Review of the scan flip-flop and the non-sequential check
---------------------------------------------------------

The scan mux, the non-sequential check, one bisection per table entry over all its trials, and the
side-state band of large check tables changed the method, so one fresh helper got only the
requirements and plan and the method note, and tried to break them with concrete cases. It ran its
own ngspice probes at tt 1.2 V 25 C (one instance, 1 fF on both outputs, a 20 ps maximum step).
Rows N1 to N7 are its findings. It found the scan-mux trials, the both-asserted state, the pulse
trials without the other pin asserted, the lazy all-trials bisection and the side-state band sound
on its probes, the band on the full 7 by 7 grid of the non-sequential checks.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The non-sequential setup of SET_B against RESET_B depends on how long both pins were held
       asserted: with CLK low 105.00 ps after 3 ns, 106.56 ps after 100 ns and 107.42 ps from a DC
       start, because the stack nodes under the SET_B devices settle over microseconds. The trials
       entered the state by a toggle 3 time units before the check, so the written setup was 2.4 to
       3.1 ps optimistic.
     - medium
     - A deck that starts in the both-asserted state takes its DC solution there, where both latches
       are forced. A direct bisection of the four trials at the smallest slews then gave 108.94 ps
       (setup) and -50.70 ps (hold).
     - ``tests/test_constraints.py::test_non_sequential_decks_start_from_both_asserted_in_dc``,
       ``test_a_deck_entering_both_asserted_after_a_toggle_is_primed_by_toggles``
   * - N2
     - SET_B falling with RESET_B held low was a side state of the preset arcs and the slowest at
       every probed point (549.0 ps against 509.9 ps with RESET_B high, Q rise at 2.5074 ns and
       1 fF), so every entry of SET_B to Q and Q_N came from the overlap.
     - medium
     - The side states of a clear or preset arc leave the other asynchronous pin released. The
       overlap is what the non-sequential checks govern.
     - ``tests/test_flipflop.py::test_preset_side_states_leave_the_clear_released``
   * - N3
     - The non-sequential criterion judges only the outputs. Released at the written setup, pre_q
       hangs near 0.55 V for 0.49 ns while Q_N reads 1.09 V, and a CLK rise 70 to 200 ps later
       captures D with a CK-Q of 179 to 191 ps against 273 to 280 ps when settled, a hold hazard
       downstream.
     - medium
     - Built: where the data differs from the value the later release sets, a probe trial follows
       the releases with the earliest clock rise that the recovery times allow, and both outputs
       must take the data with a delay of at least 0.90 times the settled one and at most 1.10
       times the one at a relaxed separation. The setup at the smallest slews rose from 108.8 ps to
       131.3 ps and by 2 to 30 ps elsewhere. The hold moved by at most 0.7 ps.
     - ``tests/test_constraints.py::test_the_probe_rise_follows_each_release_by_its_recovery_time``,
       ``test_probe_from_ninety_percent_of_settled_to_the_push_out_of_relaxed_passes``;
       ``tests/test_non_sequential_cases.py::test_a_release_at_120_ps_makes_the_probe_edge_short_of_its_settled_delay``;
       the non-sequential points of the off-grid gate
   * - N4
     - With both asynchronous pins asserted, D, SCD and SCE reach the storage only through the scan
       mux, so the sixteen pin-level trials of a non-sequential table were four: with CLK high all
       eight gave the same check, with CLK low only the mux value moved it. The band kept most of
       them, for about 6,300 decks a table.
     - low
     - The trials are the two CLK levels by the two mux values.
     - ``tests/test_constraints.py::test_non_sequential_trials_release_both_at_either_clock_level``
   * - N5
     - SET_B rising while RESET_B is held moves Q and Q_N and belongs to no group, so its energy is
       never written.
     - low
     - None: the edge ends an overlap of the two asynchronous pins, which a reset sequence passes
       once, and the description has no arc for it. The method note names it as left out.
     - the method note, section Priming
   * - N6
     - The four rise and four fall states of the scan flip-flop's clock group agree within 0.3 ps
       and 0.01 fJ, so which one is slowest is decided by solver noise.
     - low
     - None: any of them gives the same tables within that noise. The method note states that the
       energy of a ``when`` follows the slowest state the ``when`` allows.
     - the method note, section Arc groups
   * - N7
     - The method note said that decks start with the clear asserted and the other inputs low (which
       asserts SET_B as well), that a *no transition* result stops the cell (a failing trial ends that
       way), and that the non-sequential outputs end as the later release sets them.
     - low
     - The three passages are corrected.
     - the method note

Review of the non-sequential probe edge
---------------------------------------

The probe edge of row N3 changed the non-sequential criterion, so one fresh helper got only the
requirements and plan and the method note and tried to break it with its own ngspice decks at tt
1.2 V 25 C (one instance, 1 fF on both outputs, a 5 ps maximum step, about 1,370 decks). Its
release-only setup came out at 109.0 ps (CLK low) and its probe setup at 130.8 ps, against 108.8 ps
and 131.3 ps in the project's run. Rows E1 to E4 are its findings. Rows E5 and E6 were found while the fix of E3 was built. It found no hazard in the hold
probe, the rising probe at slow clock slews, or the scan path, which gives the same results as D.
Q_N was the first output to fail in every case, so both outputs must be judged.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A CLK fall near the later release, with the clock then held low, closes the slave while the
       master still races, so Q ends high where the clear must set it low. Setup direction, CLK high
       at the releases, the fall's crossing at the worst offset from RESET_B's: 120.5 ps needed at a
       0.0186 ns fall (offset -35 ps), 158.7 ps at 0.5164 ns (-115 ps), 189.5 ps at 1.263 ns
       (-170 ps) and about 219 ps at 2.5074 ns (about -230 ps), against the written 131.3 ps. With D
       equal to the released value, where no probe runs, 190.1 ps at 2.5074 ns. The hold moves by
       1.8 ps at most. The clock-fall study (``make clock-fall-study``, 3,234 decks) found that a
       2.5074 ns fall needs more than the written entry at each of the four grid points it ran, by
       90, 36, 22 and 75 ps at release slews of 0.0186, 0.3294 and 2.5074 ns on both pins and of
       2.5074 ns on SET_B with 0.0186 ns on RESET_B, for either data value. Its worst falls lie from
       10 ps before to 380 ps after the SET_B crossing. A 0.0186 ns fall stays below the written
       entry at all four.
     - high
     - The ``non_seq_setup_rising`` table is left out of the written library while it misses (row
       G2), and the hold stays. Not built: release trials with the clock falling at offsets from the
       later release and held low, at the fastest and slowest clock slews, for both data values,
       with the worst offset taken per table entry. The table has no clock-slew axis, so the header
       must then say that the entry holds for every clock slew of the index. Measured from the
       earlier release, the worst falls of the four cases lie 85.5, 43.7, 19.5 and about -11 ps
       after the SET_B crossing, so offsets from that release span less than offsets from the
       later one.
     - ``signoff/pending`` (``arcs:sg13g2_sdfbbp_1/*/non_seq_setup/RESET_B-SET_B/rise``);
       ``tests/test_non_sequential_cases.py::test_a_slow_clock_fall_before_the_later_release_leaves_the_clear_in_place``,
       a listed miss, which bisects the release trials' own entry at the smallest slews and applies
       the slow fall there, so it passes once the trials cover the fall
   * - E2
     - Only the probe's lower bound makes it bite. At the smallest slews every failing probe had
       correct outputs that arrived early (at 109 ps -32.6 % on Q and -39.7 % on Q_N, pre_q at 0.29
       VDD at the clock edge; at 130 ps -8.9 % and -10.6 %). A late CK-Q never passed +8.8 %.
     - medium
     - The method note says that an early CK-Q is the hazard and that the lower bound is taken
       against the settled delay. The upper bound is the recovery rule's, against the same trial at
       a relaxed separation.
     - ``tests/test_non_sequential_cases.py::test_a_release_at_120_ps_makes_the_probe_edge_short_of_its_settled_delay``
   * - E3
     - A deck that starts in reset from its DC solution makes the RESET_B removal optimistic. Removal
       against CLK (D=1, 0.0186 ns both) is -41.9 ps from a DC start, -36.3 ps after Q=1 and a reset
       held 1 ns, -40.1 ps after 200 ns, and -34.3 to -38.1 ps after both pins were asserted, so up to
       5.6 ps and 7.6 ps optimistic, beyond the off-grid gate's 5 ps floor, which compares against
       the same DC start.
     - medium
     - Built: every recovery and removal trial is also run with the asserted state entered by a
       toggle whose assertion crosses one least pulse and one settling time before the earlier checked
       edge (rows E5 and E8), and the entry
       is the worse of both histories. The off-grid gate's recovery and removal points take the same
       trials. In ``make reset-history`` at the smallest slews, RESET_B removal moves from -39.38 to
       -35.93 ps on ``sg13g2_sdfbbp_1`` (+3.4 ps; the review had -36.3 ps after a reset held 1 ns),
       from -101.35 to -100.10 ps on ``sg13g2_dfrbp_2`` (+1.3 ps) and from 22.80 to 25.69 ps on
       ``sg13g2_dlhrq_1`` (+2.9 ps), while recovery keeps its DC-start value on ``sg13g2_dfrbp_2`` and
       ``sg13g2_dlhrq_1``. A history with both asynchronous pins asserted is not among the trials;
       the review's figures for it (-34.3 to -38.1 ps) come from its own decks. Every fragment is
       written with both histories; the rebuilt ``sg13g2_sdfbbp_1`` has -35.93 ps at the smallest
       slews.
     - ``tests/test_constraints.py::test_a_removal_entry_is_the_worse_of_the_dc_start_and_the_toggled_history``,
       ``tests/test_level_checks.py::test_the_written_check_is_that_of_the_worst_trial_in_either_order``,
       ``tests/test_offgrid.py::test_recovery_and_removal_points_are_searched_in_both_histories``,
       ``tests/test_non_sequential_cases.py::test_a_reset_held_one_nanosecond_keeps_q_at_the_removal_of_both_histories``
       (the review's 1 ns case keeps Q at the removal both histories give for its state);
       the run of ``make reset-history`` (``reports/reset_history.md``)
   * - E4
     - A probe at the recovery time after a clean release is itself up to 10 % slow by the recovery
       rule, and more after a toggled-in state (+11.3 % on Q_N in the helper's hold probe at +50 ps).
       Judged against the settled delay alone, the hold probe failed at every separation up to
       5.21 ns in a run of the group with that reference.
     - medium
     - The upper bound is taken against the same trial at a relaxed separation, whose probe stands
       at the same place after the later release, so the relaxed trial passes by construction.
     - ``tests/test_constraints.py::test_probe_from_ninety_percent_of_settled_to_the_push_out_of_relaxed_passes``;
       the run of ``nonseq_hold_SET_B``
   * - E5
     - A toggled-in reset placed one least pulse before the release lands after the closing edge
       wherever the removal separation exceeds the least pulse. The removal of ``sg13g2_dlhrq_1`` runs
       from 0.054 to 0.311 ns at the smallest RESET_B slew against a least pulse of 0.077 ns, and a
       reset asserted after the closing edge moves Q and fails every trial.
     - medium
     - The assertion crosses one least pulse and one settling time (row E8) before the earlier of the
       two checked edges, and sooner where its ramp would still run when that edge starts. A toggle
       that would start before the priming has settled is a run failure.
     - ``tests/test_level_checks.py::test_a_toggled_reset_is_over_before_the_earlier_edge_when_the_removal_exceeds_the_least_pulse``
       (both orders of the edges),
       ``tests/test_constraints.py::test_a_toggle_before_the_priming_fails_naming_the_pin``
   * - E6
     - With the toggle placed as in E5, Q of ``sg13g2_dlhrq_1`` is still falling from the assertion
       when the closing edge starts (0.63 V at the smallest slews, at separations of 0.1 and 1 ns
       alike), so the keep rule fails the toggled removal trial at every separation.
     - medium
     - A toggled removal trial is judged by the settle rule (every output ends within 10 % of its
       rail and, once there, never leaves the band or crosses the threshold again).
     - ``tests/test_level_checks.py::test_toggled_removal_settles_within_ten_percent_and_never_moves_back``;
       the ``sg13g2_dlhrq_1`` removal row of ``make reset-history``
   * - E7
     - A toggled recovery trial was judged against its own relaxed deck, whose assertion lies just
       ahead of the release, where a latch's outputs have not settled: the relaxed delay was 81.4 ps
       against 104.2 ps from the DC start on ``sg13g2_dllrq_1`` (RESET_B 0.0966 ns, GATE_N 1.263 ns),
       so every trial near the closing edge failed by push-out. The recovery of both latches rose to
       969 ps at that point and 2.1 ns at the slowest gate slew, and signoff's arcs check found the
       cell working at 678.5 ps.
     - high
     - A toggled trial takes the relaxed reference of its original from the DC start, and no relaxed
       deck is run for it.
     - ``tests/test_constraints.py::test_a_toggled_recovery_trial_takes_its_originals_relaxed_reference``;
       ``make signoff`` (the recovery and removal items of ``sg13g2_dllrq_1``)
   * - E8
     - Held for the least pulse alone, a toggled-in reset had not pulled Q of ``sg13g2_dlhrq_1`` to its
       rail when the recovery release came. At RESET_B 0.0186 ns and GATE 0.6408 ns the toggled trial
       passed at 0.45 and 0.55 ns and gave no transition at 0.50 ns, where the earlier edge changes
       from the GATE ramp to the release, and the bisection stopped on the non-monotonic verdict.
     - high
     - The assertion is held one least pulse and one settling time before the earlier checked edge,
       so the outputs stand at their rails in both placements.
     - ``tests/test_level_checks.py::test_a_toggled_reset_is_over_before_the_earlier_edge_when_the_removal_exceeds_the_least_pulse``;
       the run of ``recovery_RESET_B`` of ``sg13g2_dlhrq_1``

Repairs of the probe review's misses
------------------------------------

Rows G1 to G4 are four repairs at tt 1.2 V 25 C: an arc that the kit leaves out, the table of row
E1, a check table that bends inside the last clock-slew interval, and a cell whose fragment misses.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - RESET_B rising on an open ``sg13g2_dlhrq_1`` with D high raises Q, as on ``sg13g2_dllrq_1``,
       but the kit's description of the cell has no arc for it, so a reset path through the latch
       was not timed.
     - medium
     - ``release_arcs`` in ``spcorner/latch.py`` adds the arc wherever a reachable state shows the
       edge and the description lacks it, with the type and sense the kit gives
       ``sg13g2_dllrq_1`` (``preset``, ``positive_unate``, ``start_edge``, no ``when``). The rule is
       applied when the description is read, and ``cells/`` stays as generated.
     - ``tests/test_latch.py::test_release_arc_is_ours_on_the_high_enable_latch_and_the_kits_on_the_low``,
       ``test_latch_that_is_never_transparent_gets_no_release_arc``,
       ``tests/test_latch_liberty.py::test_release_arc_of_both_latches_has_the_kits_type_and_sense``;
       ``make char CELL=sg13g2_dlhrq_1 JOBS=2``, ``make frag merge`` in ``build/`` and ``signoff run
       signoff/spcorner.toml --only arcs,liberty``: the liberty note is gone and the four new items of
       ``RESET_B-Q/rise`` pass (delay 415.2 against 413.3 ps at 1.263 ns and 39 fF, 336.2 against
       337.9 ps between points; slew 176.0 against 176.0 ps and 355.1 against 356.2 ps)
   * - G2
     - A table that misses must not be written, but the writer refused any missing arc, and a skip
       by timing type would hide every table of that type.
     - high
     - ``LEFT_OUT`` in ``spcorner/char.py`` names each left-out table with its reason and the key of
       its pending row. Its table gets no group and the writer skips it with a header line; any
       other missing table, and a left-out table that was measured, is refused. The non-sequential
       setup of ``sg13g2_sdfbbp_1`` is the one entry (row E1). The off-grid list drops its point
       with a comment, and a point on a left-out table fails naming the pending row.
     - ``tests/test_left_out.py`` (each entry and its row in ``signoff/pending``, both ways),
       ``tests/test_liberty.py::test_missing_non_sequential_table_is_refused_unless_left_out_by_name``,
       ``test_left_out_arc_that_was_measured_is_refused``,
       ``tests/test_offgrid.py::test_a_point_on_a_table_left_out_fails_naming_it``
   * - G3
     - The ``setup_rising`` ``fall_constraint`` of SCD on ``sg13g2_sdfbbp_1`` bends inside the last
       clock-slew interval: at SCD 0.1581 ns and CLK 1.871 ns the library gave 14.22 ps against 8.62 ps
       bisected directly (+5.60 ps). ``make check-index-study`` found every point of that interval 2.25
       to 5.95 ps high, 13 of 22 beyond 5 %.
     - medium
     - ``setup_SCD`` takes an eighth related-pin slew at 1.8852 ns, the middle of the interval. With it
       the study's quarter points lie within 2.60 ps of interpolation and the reported point within
       0.19 ps. Four quarter points still miss by 5 % alone, by 0.84 to 2.00 ps at checks between
       -21 and 31 ps, inside the gate's 5 ps floor. Committed priors are looked up by slew. The group
       in ``lib/`` is not characterised again yet (about 190 more decks than its seven-slew run).
     - ``reports/check_index_study.md`` (``make check-index-study``, 296 decks);
       ``make check-offgrid`` (the point 0.1581 and 1.871 ns in ``tests/cases/checks/offgrid.toml``);
       ``tests/test_constraints.py::test_the_scan_setup_group_takes_a_related_slew_inside_the_last_interval``,
       ``test_a_new_related_slew_keeps_the_committed_entries_it_shares``,
       ``test_the_new_related_slew_gets_its_own_template``
   * - G4
     - A fragment that misses was merged, because nothing could leave a whole cell out while keeping
       its prior. The committed ``sg13g2_sdfbbp_1`` at ``tt_1p20V_25C`` misses 8 of its 9 delay and
       slew points of row I1 by 5.37 to 7.59 %, its RESET_B removal is 3.4 ps optimistic by the
       criterion of row E3 at the smallest slews, and its SCD setup is 5.6 ps off (row G3), while
       characterising it again takes about 26,000 check decks.
     - high
     - ``LEFT_OUT_CELLS`` in ``spcorner/char.py`` names the cell and corner with the key
       ``spcorner:liberty:sg13g2_sdfbbp_1/tt_1p20V_25C/present`` and its measured errors. ``make
       merge`` leaves the fragment out, committed or fresh, with one line naming the key, and a corner
       with no fragment left fails. The fragment stays in ``lib/`` as the prior of the rebuild, and
       ``make promote`` still copies one there. The off-grid gates of checks, energy and delay, the Q
       plus Q_N energy check and the map check set aside the cell's points with one line giving their
       count and the key, and fail when no point is left; the point lists stay as they are.
     - ``tests/test_left_out.py`` (each cell and its row in ``signoff/pending``, both ways),
       ``tests/test_merge.py::test_committed_fragment_of_a_cell_left_out_is_not_merged``,
       ``test_fresh_fragment_of_a_cell_left_out_is_not_merged``,
       ``test_corner_whose_every_fragment_is_left_out_is_an_error``,
       ``test_cell_left_out_is_promoted_as_its_prior_and_stays_out_of_the_merge``,
       ``tests/test_left_out_gates.py``, ``tests/test_map_check.py::test_committed_fragments_map_and_time``,
       ``test_design_whose_every_cell_is_left_out_fails`` (each with a cell left out by the test);
       the cell was characterised again and returned to the library, with its gate points

Review by a new user and a chip team
------------------------------------

spcorner was tried as a new user would (the README on a fresh clone with an empty HOME, 23 bad
inputs) and as the chip team would (a 137-line always-on design synthesised with Yosys, our flip-flops
and latches mapped by ``dfflibmap`` and the kit's logic by ``abc``, then timed in OpenSTA at 100 MHz).
Yosys and OpenSTA read the library with no warning, every check type of the cells appeared in
``report_checks``, and the worst register path played back in ngspice landed within 1.5 %; those
figures are the review's. Rows B1 to B7 are the bad inputs that were taken or that failed badly,
rows D1 and D2 come from the design, and rows R1 to R3 from the README. Each test of rows B1 to B7
was written first and failed on the code before its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A ``tt_5p00V_25C`` entry in ``corners.toml`` was characterised (the review's leakage was
       3.2e7 pW).
     - high
     - A corner above the highest ``nom_voltage`` of the kit's Liberty corners, read from the kit's
       ``lib`` folder, is refused naming ``corners.toml``.
     - ``tests/test_bad_input.py::test_corner_above_the_kits_highest_supply_is_refused``,
       ``tests/test_corners.py::test_supply_above_the_kits_highest_is_refused`` (1.65 V taken,
       1.66 V refused), ``test_another_entry_above_the_kit_is_refused_too``,
       ``tests/test_kit.py::test_highest_supply_is_the_greatest_of_the_kits_corners``,
       ``test_bad_nominal_voltage_names_the_file``
   * - B2
     - A 1.2 V fragment in ``lib/tt_0p50V_25C/`` merged into a 0.5 V library with ``nom_voltage``
       1.2.
     - high
     - Every fragment's ``nom_voltage``, ``nom_temperature``, ``operating_conditions`` and supply
       ``voltage_map`` must equal the corner's, at merge and at promotion.
     - ``tests/test_bad_input.py::test_fragment_of_another_supply_or_temperature_is_not_merged``,
       ``tests/test_merge.py::test_fragment_off_the_corner_is_refused_in_either_order``
   * - B3
     - ``make promote`` copied a 1.2 V fragment to ``tt_0p50V_25C``.
     - high
     - As B2, because promotion merges the corner first.
     - ``tests/test_bad_input.py::test_fragment_of_another_supply_is_not_promoted``
   * - B4
     - A cell description cut before its power part was accepted.
     - medium
     - A description must hold every part ``tools/describe_cell.py`` writes, and a missing one is an
       error naming the file and the parts.
     - ``tests/test_bad_input.py::test_description_cut_before_its_power_part_is_refused`` (all five
       cells)
   * - B5
     - A cell description cut before ``[ff]`` stopped with a ``KeyError`` traceback.
     - low
     - As B4, in one line.
     - ``tests/test_bad_input.py::test_description_cut_before_its_state_is_one_line_naming_the_file``
       (``ff``, ``latch``, ``statetable``)
   * - B6
     - A delay scale of 1e-9 rounded the slews to zero and ngspice aborted.
     - medium
     - A scale below 0.01 is refused naming ``corners.toml``. The smallest slew rounds to zero below
       2.7e-5, and at 0.01 the 1 fs rounding moves it by at most 0.27 %.
     - ``tests/test_bad_input.py::test_scale_that_rounds_slews_to_zero_is_refused``,
       ``tests/test_corners.py::test_scale_just_below_the_least_is_refused``,
       ``test_least_scale_keeps_every_slew_of_the_kit_grid``
   * - B7
     - A corner at 150 C gave no run-log line and no report row (R12).
     - medium
     - ``make char`` prints a model-extrapolation line, and ``reports/corners.md``, written by
       ``tools/corner_report.py``, lists every corner with its process, supply, temperature, delay
       scale and whether its models are extrapolated. ``unbuilt:R12`` left ``signoff/pending``.
     - ``tests/test_bad_input.py::test_corner_at_150_c_is_logged_and_reported``,
       ``tests/test_corner_report.py::test_row_just_past_each_end_of_the_model_range``,
       ``make check-corners-report``
   * - D1
     - The header had no ``default_fanout_load``, so OpenSTA counted our input pins as zero fanout,
       and a reset net with 66 loads on our cells was not flagged (-58 with the kit's cells).
     - high
     - The writer gives ``default_fanout_load``, ``default_max_transition`` and each output's
       ``max_transition`` from the fragment's own index (method note, design rules in the library).
       The merge keeps the fanout load when the fragments agree and takes the least default
       transition. The committed fragments predate this and must be written again.
     - ``tests/test_liberty.py::test_design_rules_follow_the_largest_slew_and_load``,
       ``test_opensta_counts_each_input_pin_as_one_fanout``,
       ``tests/test_merge.py::test_least_max_transition_is_taken_in_either_order``,
       ``test_fragment_without_a_design_rule_is_refused_in_either_order``, and the fanout line of
       ``make check-map``, which fails on the committed fragments
   * - D2
     - Reading the library beside the kit's took the kit's cells without a word, because the first
       library read wins, and the flows exclude ``sg13g2_dfrbp_2`` from synthesis.
     - medium
     - The README's section on using the library, and ``make check-map``, which reads the kit's
       Liberty less our cells (made in ``build/map`` at run time) and fails on a warning while a
       library is read.
     - ``tests/test_map_check.py``, ``make check-map``
   * - R1
     - ``python3 -m spcorner`` and ``python3 tools/describe_cell.py`` in the README failed with
       ``ModuleNotFoundError``.
     - low
     - The README gives ``.venv/bin/python``.
     - ``tests/test_char.py::test_readme_commands_use_the_checkouts_own_python``
   * - R2
     - The README did not say that ``JOBS`` defaults to the core count or that ``make frag`` needs
       every group of the cell, and its "two commands" were three lines.
     - low
     - Said, and the two commands stand on two lines.
     - ``tests/test_char.py::test_readme_set_up_is_two_commands_on_two_lines``
   * - R3
     - A run left an empty ``build/run/``.
     - low
     - Each process removes its own folder and then ``build/run`` when it is empty.
     - ``tests/test_sim.py::test_run_folder_is_per_process_and_removed_at_exit``,
       ``test_run_folder_of_another_process_is_kept``

Time step and starting state
----------------------------

A 20 ps maximum step was seen to decide a latch hold verdict at tt 1.2 V, and the same hold was seen to
differ between a DC start and the project's priming. Rows T1 and T2 record what our runs gave.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The largest time step decides a verdict. A 20 ps step was seen to fail the ``sg13g2_dlhrq_1`` D
       hold trial at -182 ps (D falling at 1.402 ns, GATE at 0.1058 ns, Q down to 1.047 V) that a 5 ps
       step passed (1.093 V).
     - high
     - Each group's maximum step comes from ``spcorner/steps.toml``, written by a convergence study
       (``make step-study``) that halves the step at the group's worst points until no value moves by a
       resolution. A missing group or a garbled table stops the deck with an error naming the file. In
       our decks the trial fails at every step (1.047 V at 0.02 units, 1.064 V at 0.005) and the hold
       there is -181.57 ps at 0.02 and 0.01 units, so the study keeps 0.02. Every one of the 35 groups
       it decided keeps 0.02. The non-sequential and SET_B pulse checks of ``sg13g2_sdfbbp_1`` and every
       delay, energy and capacitance group were not studied.
     - ``tests/test_step_study.py`` (the choice on made-up values, the table missing or garbled);
       ``tests/test_step_study.py::test_the_issue_hold_fails_at_the_coarse_step_and_passes_at_the_study_step``,
       a listed miss; ``reports/step_study.md``; ``signoff/pending`` (``unbuilt:step-study``)
   * - T2
     - The latch hold depends on its starting state. The same ``sg13g2_dlhrq_1`` hold was seen at
       -185 ps from a DC start with every input high and about -181.6 ps after the project's priming.
     - medium
     - None needed. The check takes the primed start, which gives the larger hold: -181.57 ps against
       -187.21 ps from the DC start at 0.02 units. Priming leaves the keeper and data stack nodes
       (``net89``, ``net61``) at -0.188 V and 0.844 V, against 0.046 V and 1.031 V at the DC start, and
       the lower nodes draw more charge from the storage node during the hold. Only this point was run
       from both starts.
     - ``tests/test_step_study.py::test_the_primed_start_is_the_worse_one_for_the_latch_hold`` (at
       -184.5 ps the DC start passes and the primed start fails); the starting-state run of
       ``make step-study``

Delay and slew between grid points
----------------------------------

A review drew fresh off-grid points at tt 1.2 V 25 C (seed 20261220) and ran the five cells' delay
and slew tables against direct ngspice runs: 13 of 496 values missed both 5 % and 2 ps, every one in
the first load interval, while the grid entries agreed within 0.5 %. Rows I1 to I3 are that finding
and two that the repair found.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - The kit's load index spans a factor of 23 in its first interval (0.001 to 0.0234 pF), and a
       transition bends there: CLK to Q_N fall transition of ``sg13g2_sdfbbp_1`` when SCE at 0.4655 ns
       and 5.18 fF was 42.84 ps in the library against 46.36 ps direct (-7.6 %).
     - high
     - The delay index is the project's own (``spcorner/index.toml``), placed by ``make
       index-study``, which runs every delay group inside each interval and splits an interval where
       interpolation misses by more than 5 % alone (design review 22 of the plan).
     - ``reports/index_study.md``; ``make check-offgrid-delay``, whose list
       ``tests/cases/delay/review.toml`` holds the 13 points of the draw;
       ``tests/test_index.py``
   * - I2
     - A transition table took the side state of the slowest delay. A reset of ``sg13g2_dfrbp_2`` is
       slowest in Q_N's delay with CLK low up to a RESET_B slew of 0.174 ns and with CLK high from
       0.204 ns, while Q_N's slew is 36 ps with CLK low and 24 ps with CLK high, so the table jumped
       between grid points. A run of the index study on ``sg13g2_dfrbp_2`` alone with that rule found
       30 % between them in its first round and 16.8 % after three rounds of added points.
     - high
     - Each delay and each transition table takes its own slowest state at each point. Energy still
       follows the state of Q's delay, so that the split of two outputs adds up.
     - ``tests/test_flipflop.py::test_reset_transition_takes_its_own_slowest_state_in_either_order``,
       ``tests/test_latch.py::test_transition_takes_its_own_slowest_state_in_either_order``
   * - I3
     - OpenSTA's ``report_dcalc`` names neither the ``when`` nor the timing type of an arc and lists
       the arc sets of one pin pair in its own order (on ``sg13g2_dllrq_1`` the preset before the
       clear, on ``sg13g2_sdfbbp_1`` the default clock arc before the SCE arc, whose values agree within
       0.2 %), so a gate that took the arcs in library order read the wrong table.
     - medium
     - The gate takes the arc whose printed table entries around the point equal the library
       table's own entries, and fails a point where no arc, or more than one with different values,
       holds them. The value must also agree with the project's own bilinear lookup within 0.1 %.
     - ``tests/test_offgrid_delay.py::test_arc_is_the_one_whose_printed_entries_are_the_table``
       (both orders), ``test_no_arc_holding_the_table_fails``,
       ``test_clear_and_preset_are_told_apart_by_edge``
   * - I4
     - Fault F4 (the output pull-down's length doubled) is named by the delay of CLK to Q fall. On the
       index of eight loads signoff judged that arc at 180 fF, where the fault moved the delay by
       +5.8 % and failed it. On the index of nine loads (the scan flip-flop's study) signoff judges it
       at 39 fF, where the fault moves the delay by about 1 % (303.2 ps against 289.8 to 300.4 ps)
       and the slew by +17.8 %, so ``make faults`` failed F4 in the CI run of 594abe1.
     - medium
     - The index stays, since the study needs its point. F4 is named by the slew item of the same arc
       and point, which the fault fails; this departs from the specification's row of F4, which names
       the delay. The fault and its patch are unchanged.
     - ``make faults`` (``signoff/faults.toml``)

Third review of the plan
------------------------

The plan's third review (the check search, the off-grid check gate and the index) has five rows.
Row 19 is built as row E5 and row 22 as row I1. Rows 20, 21 and 23 belong to the check search at the
cost of its steps plus trials, and are built with it: rows K11 to K13 below.

The check search at the cost of its steps
-----------------------------------------

One review whose only inputs were the specification and a written plan of the search (one trial
bisects, brackets from the committed table, a solved neighbour moved by the scaled nominal step or
the scaled nominal table, shared relaxed references, the off-grid gate decided by its tolerance)
tried to break it. Nothing was simulated for the review. Rows K1 to K10 are its findings; rows K11
to K13 are the third review's rows 20, 21 and 23, which this search builds.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - A relaxed reference shared by related-pin slew is wrong where the delay is timed from the
       constrained edge: a latch's setup times Q from D, so a reference taken at the smallest D slew
       is too short for an entry at a larger one.
     - high
     - Only a trial timed from the related edge shares its reference; a latch's data trial, a pulse
       and a probe edge keep their own slews (``reference_slews``). Where the relaxed D edge of a latch
       lands is not changed by the search.
     - ``tests/test_level_checks.py::test_relaxed_references_are_shared_only_where_the_related_edge_is_timed``,
       ``tests/test_constraints.py::test_relaxed_references_are_shared_by_entries_with_the_same_related_slew``
   * - K2
     - After a change of lead, trials that passed at a lower separation are not run at the written
       value, and a verdict that is not monotonic in the separation (a latch past its transparent
       phase, a glitch peaking at a middle separation) would go unseen.
     - high
     - Every trial runs at the written value. A trial seen to pass below a separation where it fails
       stops the entry with a run failure naming it, never a default.
     - ``tests/test_constraints.py::test_after_a_change_of_lead_every_trial_runs_at_the_reported_value``,
       ``test_a_trial_that_passes_below_a_separation_where_it_fails_stops_the_entry``
   * - K3
     - A non-sequential trial passes on both sides of zero if its expected end follows the order of
       the releases, so a bracket across zero could close on the wrong side.
     - high
     - None needed: each trial's expected end is fixed by the pin its table releases first, so a
       release in the other order fails it.
     - ``tests/test_constraints.py::test_non_sequential_trials_release_both_at_either_clock_level``
   * - K4
     - An off-grid point decided by the leading trial alone at the window's ends fails a point whose
       binding trial is another, and v / 1.05 to v / 0.95 is the wrong way round for a negative v.
     - high
     - The window is only the first bracket of the whole entry search, whose value every trial has
       passed at; the verdict is the bound on that value. The window swaps its shares for a negative v
       and holds the 5 ps floor.
     - ``tests/test_offgrid.py::test_the_window_holds_exactly_the_direct_values_that_pass`` (both
       signs, just past each end), ``test_the_window_is_set_on_the_direct_value``
   * - K5
     - Near a change of sign at a slow corner, a neighbour's resolution (0.8 % of about 1 ns) could
       use up the 5 ps floor of an off-grid point between it and zero.
     - low
     - None: the resolution is that of each entry's own value, 0.4 ps near zero, and a point between
       a 1 ns entry and zero lies near 0.5 ns, where 5 % is 25 ps.
     - the off-grid gate at the low corners, when they are built (issue of the low supplies)
   * - K6
     - At a slow corner a check is the difference of a data path and a clock path that slow by
       different factors, so a prior near zero can lie nanoseconds from the value, beyond eight
       doublings of a bracket a few resolutions wide.
     - medium
     - A widened bracket starts from at least one time unit over a thousand (2.5 ns at
       tt_0p30V_25C), so eight doublings reach 640 ns there. Moving by a corner's own step once two
       entries of a row are solved is not built; its saving would show in ``make bench LIBRARY=1``.
     - ``tests/test_constraints.py::test_a_value_near_zero_far_below_a_slow_corners_bracket_is_reached_by_widening_from_the_least_width``
   * - K7
     - The budgets leave out the bracket's two ends and the number of trials of each table, so 8
       decks an entry may not add up.
     - medium
     - ``make bench LIBRARY=1`` reports each group's decks, check values and decks a value against
       the decks a bisection of its first bracket needs, and the CI time is measured.
     - ``reports/search_bench.md``
   * - K8
     - A rebuild with committed tables confirms each value in two decks and never takes the path of a
       new corner, and the withheld rebuild at tt 1.2 V has a delay ratio near 1.
     - medium
     - The withheld regeneration of ``sg13g2_dfrbp_2`` and ``sg13g2_dlhrq_1`` takes the kit's tables
       as nominal; the other three cells and a ratio far from 1 are first exercised at the low
       corners, where the run of ``sg13g2_dfrbp_2`` at tt_0p30V_25C measures the decks.
     - ``reports/search_regeneration.md``, ``reports/search_bench.md``
   * - K9
     - A widened bracket can ask for a deck that cannot be drawn (a pulse at or below zero width, a
       toggled reset before the priming), and a run failure stops the group.
     - medium
     - The pulse's zero width fails without simulation and the low end halves towards it as a
       bisection step. A toggle before the priming raises an error naming the pin; no entry of the
       regeneration runs reached it.
     - ``tests/test_constraints.py::test_a_toggle_before_the_priming_fails_naming_the_pin``,
       ``reports/search_regeneration.md``
   * - K10
     - A leading trial that does not bind the entry passes at the committed value less one
       resolution, so the bracket moves down and a change of lead climbs back, doubling the cost.
     - low
     - A bracket already within the resolution runs every trial at its high end at once, and where the
       lead passes at the low end the others run there before the bracket moves.
     - ``tests/test_constraints.py::test_a_committed_bracket_runs_every_trial_at_its_high_end_in_the_first_round``
   * - K14
     - Found while the scan flip-flop was characterised again: with one deck a trial beyond the
       bisection, a table of many trials spent most of its decks picking side states at its sample
       points (``pulse_RESET_B`` of ``sg13g2_sdfbbp_1``, 8 trials, 584 decks for 7 entries), and a
       trial dropped there could still bind an entry between them.
     - medium
     - Every trial of a table is searched at every entry; the picking at sample points is gone.
     - ``tests/test_constraints.py::test_a_table_of_many_trials_searches_every_trial_at_every_entry_and_writes_the_largest``
       (the slow trial first or last), ``test_a_removal_table_of_eight_trials_writes_the_worse_history``;
       ``reports/search_regeneration.md``
   * - K11
     - (Third review, row 20.) Neighbouring entries differ by 14 to 41 % along either axis, outside
       a 10 % bracket, so a neighbour-first prior wastes the committed table.
     - medium
     - The committed entry first (c less one resolution to c), then an adjacent solved entry moved by
       the scaled nominal step, three resolutions either side, then the scaled nominal table.
     - ``tests/test_constraints.py::test_committed_tables_seed_the_bisection``,
       ``test_an_adjacent_solved_entry_moves_by_the_scaled_nominal_step_in_either_axis``,
       ``test_a_table_with_nothing_solved_starts_from_the_scaled_nominal_table_at_its_first_point``
   * - K12
     - (Third review, row 21.) 18,000 decks a corner cannot hold the five cells' 2,247 check
       entries.
     - medium
     - The budget is 8 decks an entry for a rebuild with committed tables and 30,000 decks for a new
       corner; relaxed references are shared per related-pin slew and trial.
     - ``make bench LIBRARY=1`` (``reports/search_bench.md``)
   * - K13
     - (Third review, row 23.) The off-grid gate's window was set on the library value, v times 0.95
       to 1.05, where the bound is on the direct value.
     - low
     - The window is v / 1.05 to v / 0.95, with the 5 ps floor, for a positive v.
     - ``tests/test_offgrid.py::test_the_window_is_set_on_the_direct_value``

Deck batches
------------

Decks of one circuit run several to an ngspice run (the method note's Deck batches). One review whose
only inputs were the specification and a written plan of the batches tried to break them by
reasoning; it ran nothing. Rows B2 to B9 are its findings. Row B1 was found while the batches were
built, by running decks both ways.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - B1
     - ``alter`` of a capacitor reads its value one unit in the last place away from the netlist's
       (1.8e-13 is 1.7999999999999999e-13 in the netlist and 1.8000000000000002e-13 by ``alter``), and
       a clock deck of ``sg13g2_dfrbp_2`` run with its loads set that way moved an energy integral in
       the sixth digit. Meas lines typed into an interactive ngspice read their times another way than a
       control block does and moved an integral the same way.
     - high
     - Loads are part of the circuit, so a new load is a new batch; batches are decks run with ``-b``,
       their lines inside one control block.
     - ``tests/test_sim.py::test_shape_keeps_loads_in_the_circuit_and_sources_out``,
       ``test_batch_gives_the_values_of_each_deck_alone``
   * - B2
     - The points a source gets by ``alter`` could be read another way than the netlist reads them,
       the same kind of change as B1, and which way a source is read depends on its place in the batch.
     - high
     - None needed: printed to 17 digits, 240 drawn times of four to seven digits read by the netlist
       and by ``alter`` are the same doubles.
     - ``tests/test_sim.py::test_points_set_by_alter_are_the_netlist_points``
   * - B3
     - Decks A, B, A': a runner that compared each deck's points with the netlist's would skip A''s
       ``alter`` and run it with B's waveform.
     - high
     - The points in effect are tracked, and a source is set again whenever they differ.
     - ``tests/test_sim.py::test_a_source_set_back_by_a_later_deck_is_set_again``
   * - B4
     - The operating point of a later deck starts its iteration from the previous deck's last point,
       so a storage node could settle the other way, or an operating point that fails alone could
       converge in a batch. Not settled by reasoning.
     - high
     - None needed where measured: decks of passing and failing trials, in shuffled order, print the
       values they print alone, and so did one clock deck run twice in one ngspice, in a run made while
       the batches were built. A later failure of this kind
       would show as a fragment of the CI sample that is not the committed one.
     - ``tests/test_sim.py::test_cell_decks_in_a_batch_print_what_they_print_alone``; the CI
       sample's ``[[rebuilt]]`` item
   * - B5
     - A failed measure prints ``Error: measure NAME trig(TRIG) : out of interval`` on stderr (found
       true for ngspice 45), and a rule that took any stderr line but a note as a failed batch would
       run every batch with a trial that does not switch again deck by deck, while the values still
       matched.
     - medium
     - stderr may hold blank lines, notes and ``Error: measure NAME`` lines, as many for each name as
       stdout reports that measure failed; the runner counts the batches it runs again, and the
       equivalence tests ask for none.
     - ``tests/test_sim.py::test_failed_measures_on_stderr_are_matched_by_name_and_count``,
       ``test_cell_decks_in_a_batch_print_what_they_print_alone``
   * - B6
     - A ``.meas``, ``.tran`` or ``.save`` card in the netlist would act on every run of a batch.
     - high, were there such decks
     - The deck template writes none; a deck holding such a card runs alone.
     - ``tests/test_sim.py::test_a_netlist_card_that_acts_on_every_run_keeps_the_deck_alone``
   * - B7
     - Decks and CPU seconds could be counted per process or twice after a batch runs again.
     - medium
     - A deck is counted once, when its values are stored; a batch that runs again is counted in CPU
       (its ngspice is waited for) and in the count of batches run again, which the characterisation
       log prints. Groups run one after another, so a group's CPU holds its own runs only.
     - ``tests/test_sim.py::test_batch_with_a_failing_run_runs_each_deck_alone``
   * - B8
     - Batches of ceil(n / count) decks left a worker idle (9 decks on 4 workers in three batches).
     - low
     - Batch sizes differ by at most one, a whole number of batches a worker.
     - ``tests/test_sim.py::test_batches_are_a_whole_number_a_worker_within_the_limit``
   * - B9
     - A batched deck keeps no log of its own and its cached values do not say which batch made them.
     - low
     - Not adopted: only failures are filed, and each is filed from a run of its deck alone.
     - ``tests/test_sim.py::test_batch_with_a_failing_run_runs_each_deck_alone``
   * - B10
     - Found while the CI time was cut: the delay gate's direct decks of a flip-flop or the clock gate
       held a second instance, which serves only the energy split, at half of each deck's cost. A deck
       of one instance shares no time steps with a second, so its values differ from the
       characterisation's deck: by up to 0.1 % on delays and 0.4 % on slews at the grid points run.
     - low
     - The gate's decks hold the first instance alone; its bound (5 % or 2 ps) is unchanged.
     - ``tests/test_offgrid_delay.py::test_a_delay_deck_of_one_instance_gives_the_values_of_the_deck_of_two``

The four cells at the low supplies
----------------------------------

Rows L1 to L3 are the repairs that the issue of the low supplies asks for from a run of
``sg13g2_dfrbp_2`` at tt_0p30V_25C with the search before its rebuild; each is built before the four
cells are characterised there.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ``sta/offgrid.tcl`` timed a fixed 100 ns clock with a 10 ns high or low time, so at 0.30 V, where
       the pulse widths are hundreds of ns, OpenSTA reported the high pulse where the gate asked for the
       low one.
     - high
     - The script's period is 100 ns times the corner's delay scale, and the waveform keeps its shares;
       the power check scales its clock, slews, release and step the same way.
     - ``tests/test_offgrid.py::test_opensta_times_a_pulse_on_a_clock_scaled_with_the_corner`` (fails
       on the fixed clock), ``tests/test_power_check.py::test_every_time_of_the_stimulus_scales_with_the_corner``
   * - L2
     - Three entries of that run equal the end of their first bracket (the CLK high pulse at the 246 ns
       slew is 486.687 ns, its prior 442.443 ns plus 10 %), a value that nothing above was run to
       confirm.
     - medium
     - A value with no separation run above it, where the first bracket is not a committed one, is run
       once just beyond it; a fail there stops the entry as not monotonic. A committed bracket's top is
       not run again, because the committed value was searched from a wide bracket when it was made;
       the tt 1.2 V tables whose first search predates this check were not run again.
     - ``tests/test_constraints.py::test_a_value_on_the_top_of_its_bracket_is_checked_just_beyond_it``,
       ``test_a_fail_just_beyond_the_top_of_the_bracket_stops_the_entry``,
       ``test_a_committed_value_on_the_top_of_its_narrow_bracket_is_not_run_again``
   * - L3
     - At 0.30 V the subtracted leakage is a large share of the internal energy, and passive energies go
       below zero; a wrong sign of a whole table would pass unseen.
     - medium
     - Values are written as measured; ``make check-energy-sign`` fails a whole cycle below minus 1 %
       of the cell's largest whole-cell energy, in the gates of every corner (method note, Energy at
       the low supplies).
     - ``tests/test_energy_sign.py``
   * - L4
     - At the low corners the off-grid check gate misses eight check arcs by 5.00 % to 32.84 %, where
       the kit's check index scaled by k is too coarse; leaving an arc out of the characterisation there
       stopped the writer of ``sg13g2_dllrq_1``, whose recovery takes the ``RESET_B`` least pulse from
       the pulse table left out.
     - high
     - Each missed arc is left out of its corner's fragment and stands in ``signoff/pending`` with its
       measured error; an arc left out at one corner is characterised there and dropped by the writer,
       and the check and delay gates set its points aside at that corner with a line naming the row (the
       CI run of b5587ac failed the 0.30 V delay gate on three points of the ``sg13g2_dllrq_1`` preset
       arc, left out there after signoff's run, before the delay gate did so).
     - ``tests/test_left_out.py::test_an_arc_left_out_at_one_corner_stays_at_the_others``,
       ``test_the_check_gate_sets_a_point_of_an_arc_left_out_at_its_corner_aside``,
       ``tests/test_offgrid_delay.py::test_a_point_of_a_delay_arc_left_out_at_its_corner_is_set_aside``,
       ``tests/test_liberty.py::test_an_arc_dropped_at_its_corner_is_measured_and_not_written``
   * - L5
     - The D hold fall table of ``sg13g2_dfrbp_2`` at tt_0p30V_25C is not monotonic in the clock slew
       at the largest D slew, and its largest hold rise is 6.7 times the tt 1.2 V value times k.
     - medium
     - Traced to the cell for the most part (method note, The low supplies): its input stages switch at
       56 % to 57 % of the supply at V_near, and the search's entries are each monotonic in the
       separation. The dip along the last row was not traced further; the table keeps what the cell does.
     - ``tools/input_threshold.py``; the characterisation run of this work
   * - L6
     - At a slow corner OpenSTA's printed table entries and index values differ from the library's in
       their seventh digit (246.232986 for 246.233), and the delay gate, which finds the arc by its
       printed entries, failed every point of the latches with "no arcs of OpenSTA's report hold the
       library table".
     - high
     - Printed and written values are matched within 2e-7 of the value, at least 1.5e-6.
     - ``tests/test_offgrid_delay.py::test_printed_entries_of_a_slow_corner_match_in_single_precision``

Tables between their grid points
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At V_mid and V_near, check tables bent between grid points, beyond the gate's one point a table.
     - high
     - Check grid study, three rounds; a denser index per group; two arcs still left out.
     - Twelve gate points; ``tests/test_check_grid.py``
   * - W2
     - Power tables took each entry's slowest state; delays differ 0.3 %, energies 80 %, so tables
       stepped between states.
     - high
     - Each table holds its edge's state of most energy over the grid.
     - Five energy gate points; ``tests/test_grid.py``
   * - W3
     - Keep trials watched one settling time; a clock-gate latch resolving later let GCLK pulse, so the
       V_mid GATE hold came out up to 77 ps optimistic.
     - high
     - Kept outputs are watched 8 time units.
     - Two gate points; ``reports/keep_window.md``

Review of the keep window and the read-back
-------------------------------------------

Rows H1 to H10 come from a review of the keep window and of ``spcorner write --committed`` that read
the requirements, the plan, the earlier review and this change's plan, and no code.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Where GCLK must pulse, CLK falls back one settling time after it rises; a latch that resolves
       later would cut GCLK short under a longer clock, and the trial would not see it.
     - high
     - None: with CLK held high for the keep window, no point of the off-grid check gate moves
       (the clock gate's falling-enable holds and rising-enable setups among them).
     - ``reports/keep_window.md``, capturing outputs
   * - H2
     - A capturing trial reads its final level one settling time after the later edge; an output that
       reaches its new value and is pulled back later passes.
     - high
     - None: with capturing trials judged 8 time units after the later edge, no point of the off-grid
       check gate moves beyond one resolution at any corner.
     - ``reports/keep_window.md``, capturing outputs
   * - H3
     - Only the output is watched; a storage node left undecided at the end of the window, with the
       output stage still at its rail, would pass and resolve later.
     - medium
     - None: the storage nodes are not named in the cell descriptions; 16 time units move no point
       beyond 8.
     - ``reports/keep_window.md``, kept and settling outputs
   * - H4
     - A partial rewrite reads check tables back from a fragment judged over another window, under a
       header that states the new one; a measurement file of an earlier run is taken as current.
     - high
     - A group with a keep or settle trial is read back only from a fragment whose header states
       today's keep window, and its measurement file states the window it was judged over, which the
       writer checks; every such group was characterised again at every corner. The other criteria
       carry no such stamp.
     - ``tests/test_read_back.py::test_check_tables_of_another_keep_window_are_not_read_back``,
       ``tests/test_read_back.py::test_a_measurement_of_another_keep_window_is_refused_naming_it``
   * - H5
     - The byte-for-byte test covers only the read-back with nothing fresh: a group run again on
       another index, or written beside its read-back twin, is not tried.
     - medium
     - Fresh entries replace read-back ones by pin, related pin, timing type and when; templates come
       from the indices written.
     - ``tests/test_read_back.py`` (a group run again replaces its own tables; one on another index gets its own template)
   * - H6
     - The committed prior fails the new criterion where an entry moved, so the search widens up from
       a bracket one resolution wide.
     - medium
     - None: the widening reaches the new entry; the regeneration of this work ended with no entry
       failed.
     - The characterisation runs of this work
   * - H7
     - The study's points are the gate's, placed for interpolation; equal values at 8 and 16 units
       there show nothing about the slowest entries.
     - medium
     - None beyond the gate's points, which reach the last interval of each axis. The regenerated tables
       moved only where the study's points moved: at V_mid the GATE hold rise (109 of 342 entries) and
       the flip-flop's removal (15 of 96).
     - ``reports/keep_window.md``; ``tests/test_level_checks.py`` (20 units at one grid entry)
   * - H8
     - signoff judges check tables by its own criterion, which may watch a shorter time.
     - medium
     - None on our side; a miss of signoff would stand as a 'tool:' row.
     - ``signoff run`` in CI
   * - H9
     - The keep window drops the settling time's load term, so above 0.6 pF it would be shorter.
     - low
     - None: check trials carry the smallest table load, 1 fF, where a settling time is 2.01 units.
     - ``tests/test_constraints.py::test_the_keep_window_is_8_units_and_outlasts_a_settling_time``
   * - H10
     - The second run of a transient stopped at its stop time hides its cause, and its values are
       cached under the first deck's text.
     - low
     - Every measurement must print in the second run; a second stop fails and files the deck; each
       group's line counts these decks.
     - ``tests/test_sim.py`` (the stopping deck of ``sg13g2_dllrq_1``, a second stop)
