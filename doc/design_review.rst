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
     - the study has chosen them (``corners.toml``); they enter the lock with their libraries:
       ``unbuilt:R4/tt_0p30V_25C``, ``unbuilt:R4/tt_0p50V_25C``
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
     - not built: ``unbuilt:R15``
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
       the closing edge.
     - not built: latches, ``spcorner:liberty:sg13g2_dlhrq_1/...`` and ``sg13g2_dllrq_1``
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
     - not built: ``spcorner:liberty:sg13g2_sdfbbp_1/tt_1p20V_25C/present``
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
       (``Setup.unit``).
     - ``tests/test_constraints.py::test_slews_steps_and_windows_scale_with_the_corner_but_resolution_does_not``;
       only the nominal corner runs so far: ``unbuilt:R4/tt_0p30V_25C``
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
       hold wants GCLK low. Falling enable: setup wants GCLK low, hold wants a full pulse.
     - not built: ``unbuilt:R7/clock-gate-falling-enable``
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
       times the relaxed CK-to-Q delay, and the larger hold is written.
     - ``tests/test_constraints.py::test_hold_is_tried_keeping_and_capturing``,
       ``test_largest_trial_is_written_in_either_order``
   * - S4
     - Clock-gate setup accepts a late, shortened GCLK pulse, so STA times gated registers from an
       edge that comes later.
     - high
     - Where a pulse is due, CLK-to-GCLK must stay within 1.10 times its settled-enable value, with a
       matching bound on lost pulse width.
     - not built: ``unbuilt:R7/clock-gate-late-pulse``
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
     - not built: ``unbuilt:R4/tt_0p30V_25C``. At 1.2 V signoff's energy items agree within 0.1 %.
   * - M2
     - The Q_N share (X1 less X2) is small and can be negative, and equal loads never test that the
       shares add up when Q and Q_N carry different loads. An edge that moves only one output would
       give its energy to the wrong pin.
     - high
     - Negative shares are kept (-0.39 fJ at most in the ``clk`` group, read by OpenSTA without a
       warning). The energy check loads Q with 0.05 pF and Q_N with 0.12 pF. For cells where one
       edge moves one output, the whole energy goes to the output that moves.
     - ``make check-energy``; single-output edges not built (``sg13g2_sdfbbp_1``)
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
     - every ``clk`` and ``async`` deck of ``make sample``; low corners: ``unbuilt:R4/tt_0p30V_25C``
   * - M5
     - The leakage hold scales with k, but stack-node settling follows off-currents, so at a cold or
       low corner the 1 % drift rule may stop a cell.
     - medium
     - At 1.2 V the slowest state measured had settled by 30 us of the 50 us hold. An adaptive hold
       is for the low corners.
     - ``tests/test_flipflop.py::test_leakage_that_still_drifts_fails``; ``unbuilt:R4/tt_0p30V_25C``
   * - M6
     - A 20 ps maximum step may be coarse for the fastest arcs at 1.2 V.
     - medium
     - None: with ``reltol=1e-4`` a 10, 20 or 40 ps step moved CLK-Q delay by under 0.05 % in the
       ``clk`` deck at the smallest slew and load of ``tt_1p20V_25C``.
     - ``signoff run signoff/spcorner.toml``
   * - M7
     - The start state could assert SET_B and RESET_B together on ``sg13g2_sdfbbp_1``.
     - medium
     - The start never asserts a clear and a preset together.
     - ``tests/test_sequential.py::test_start_never_asserts_clear_and_preset_together``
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
