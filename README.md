# spcorner

spcorner re-characterises sequential cells of the IHP SG13G2 kit with ngspice 45, at supplies below
those of the kit's Liberty corners, and writes Liberty that OpenSTA and Yosys read. It simulates the
kit's own transistor netlists (`sg13g2_stdcell.spice`) with the MOS corners of `cornerMOSlv.lib`, so
every table comes from the project's own runs.

## Setting up

The kit must be installed, with `PDK_ROOT` naming the folder that holds `ihp-sg13g2`, and the tools
listed below must be on `PATH`:

```
export PDK_ROOT=<folder that holds ihp-sg13g2>
```

Then two commands do the rest on a fresh machine:

```
make
make check JOBS=2
```

`JOBS` is the number of ngspice runs at a time. It defaults to the number of cores (`nproc`), so
give it on a machine shared with other work.

| command | what it does |
|---|---|
| `make` | makes `.venv` in the checkout when it is missing, installs the package and its dependencies there, and merges the committed Liberty fragments (and any fresh ones in `build/frag`) into `build/lib/spcorner_sg13g2_<corner>.lib` |
| `make check` | runs every test, regenerates the cell descriptions, characterises the CI sample afresh, merges, runs the own checks, prints the pending list and runs `signoff` on both configurations |
| `make test` | runs the unit tests alone |

Every target runs the checkout's own `.venv/bin/python`, and so must a command typed by hand
(`.venv/bin/python -m spcorner ...`), because the package and its dependencies are installed there
and nowhere else. pip keeps no cache, so nothing is
written outside the checkout and two checkouts never share an install. A changed `pyproject.toml`
is installed again by the next `make`. `make PYTHON=python3` uses another interpreter and installs
nothing.

The kit name is fixed. spcorner characterises `ihp-sg13g2` only and gives every ngspice run
`PDK=ihp-sg13g2`, because the kit's `.spiceinit` finds its models and OSDI files through `PDK`.
When the shell sets `PDK` to another kit, `make char` says on one line that it is ignored and goes
on.

Characterising one cell at one corner takes tens of minutes. The CI sample, `sg13g2_dfrbp_2` at
`tt_1p20V_25C` before its timing checks were added (401 decks), was run with an empty `build/cache` by
`.venv/bin/python -m spcorner char --cell sg13g2_dfrbp_2 --corner tt_1p20V_25C -j N` on an 8-core machine
shared with other jobs:

| workers | wall time | CPU time of the process and its ngspice runs |
|---|---|---|
| `-j 1` | 18 min 30 s | 1,096 s |
| `-j 2` | 8 min 43 s | 1,028 s |

The two runs wrote identical measurements to `build/meas`.

With recovery and removal over both reset histories and the delay index of seven slews by eight
loads, the CI sample takes 3,530 decks, seeded by the committed fragment. A `.ci/run` on two cores
(`taskset -c 0,1`, clean clone, empty HOME, commit 89c2939) ran `make check` in 3,136 s, and one on
six cores of the same machine at the same time (`taskset -c 2-7`) in 1,257 s. With the check search at
the cost of its steps the CI sample takes 1,561 decks, and with the scan flip-flop back in the library
the gates judge 77 delay, 543 energy and 63 check points: `make check` of ca917c2 took 1,639 s on six
cores (`taskset -c 2-7`, clean clone, empty HOME). On two cores (`taskset -c 0,1`, clean clone, empty
HOME, nothing else running) `make check` of 89faf3d took 2,400 s and 2,621 s in two runs, within the
60 minutes; the gates at tt 1.2 V take 17.6 minutes of it (`signoff/pending`, `budget:ci/two-cores`).

## Tools the project needs

| tool | used for |
|---|---|
| ngspice 45 | every simulation; each deck sets `set num_threads=1` |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | netlists, device models, `.spiceinit`, the header thresholds and the area from the LEF |
| OpenSTA (`sta`) and Yosys | reading every written library |
| OpenROAD | wire-load designs (not built yet) |
| `signoff` | the project's sign-off; its last line is the verdict, and only `SIGNOFF PASS` is signed off |
| Python 3.11 | numpy, scipy, jinja2, liberty-parser, tqdm, matplotlib and pytest, installed into `.venv` by `make` |

## Using the library

`make` writes `build/lib/spcorner_sg13g2_<corner>.lib`, which holds the five sequential cells, less
any left out at the corner, and nothing else. A design takes its logic from the kit's Liberty of the same corner, which at
`tt_1p20V_25C` is `sg13g2_stdcell_typ_1p20V_25C.lib`. The kit ships no Liberty below 1.08 V, so at
`tt_0p50V_25C` and `tt_0p30V_25C` the kit's logic has no tables and only our cells can be timed.
The tables come from the kit's schematic netlists (`sg13g2_stdcell.spice`), which carry no layout
parasitics, so they leave out the wiring inside each cell.

At `tt_0p50V_25C` and `tt_0p30V_25C` the library holds `sg13g2_dfrbp_2`, both latches and the clock gate;
`sg13g2_sdfbbp_1` is not characterised there yet. Their check tables there take a denser index than the
kit's seven slews, from the check grid study (`make check-grid-study CORNER=... ROUND=...`, written to
`spcorner/check_index.toml`, reports in `reports/check_grid_*.md`); its last rounds still find points
between the grid entries that miss 5 % or 5 ps, listed in `signoff/pending`. Three check arcs are left
out there because their tables miss the off-grid gate on that index, and one delay arc because signoff
finds it off between grid points. OpenSTA then checks nothing for those arcs at that corner, so a design
timed there must allow for them by hand: `signoff/pending` lists each (keys beginning `arcs:`) with its
measured error, and each fragment's header names its own. `reports/low_supply.md` gives, per arc class,
how far the tables at each low corner are from the tt 1.2 V tables scaled by the inverter chain's delay
scale.

Our five cells must first be taken out of the kit's Liberty. Two libraries that hold the same cell
are not merged, and the tools pick one without saying so: OpenSTA links the cell of the library it
read first, and with the kit's Liberty read first all five of our cells were linked to the kit's
tables, with a warning only about the supply pins of `sg13g2_slgcp_1`. `make check-map` writes the
kit's Liberty less our cells to `build/map/sg13g2_stdcell_typ_1p20V_25C_logic.lib` at every run, and
never commits it. With that copy, Yosys maps the sequential cells to ours and the logic to the kit's:

```
read_liberty -lib build/lib/spcorner_sg13g2_tt_1p20V_25C.lib
read_liberty -lib build/map/sg13g2_stdcell_typ_1p20V_25C_logic.lib
read_verilog my_block.v
synth -top my_block -flatten
dfflibmap -liberty build/lib/spcorner_sg13g2_tt_1p20V_25C.lib
abc -liberty build/map/sg13g2_stdcell_typ_1p20V_25C_logic.lib
```

OpenSTA then reads both libraries and the mapped netlist:

```
read_liberty build/map/sg13g2_stdcell_typ_1p20V_25C_logic.lib
read_liberty build/lib/spcorner_sg13g2_tt_1p20V_25C.lib
read_verilog my_block_mapped.v
link_design my_block
```

A flow must be told that it may use the cells. The ihp-sg13g2 platform of OpenROAD-flow-scripts
lists `sg13g2_dfrbp_2` and `sg13g2_slgcp_1` in `DONT_USE_CELLS`, and the kit's LibreLane
configuration lists `sg13g2_dfrbp_2`, `sg13g2_sdfbbp_1` and `sg13g2_slgcp_1` in its synthesis and
placement exclusions. A flow that is to use them must take them off those lists:

```
grep -A5 'DONT_USE_CELLS +=' $FLOW_HOME/platforms/ihp-sg13g2/config.mk
cat $PDK_ROOT/ihp-sg13g2/libs.tech/librelane/sg13g2_stdcell/synth_exclude.cells
```

The header gives `default_fanout_load : 1`, so that OpenSTA counts each of our input pins as one
fanout unit against a driver's `max_fanout`, and `default_max_transition` at the largest slew of
the corner's index. Every output has `max_capacitance` at the largest load and `max_transition` at
the largest slew of the index, and every input has `max_transition` at the largest slew its tables
use. `doc/method.rst` gives the conventions. Fragments written before these attributes lack them,
and a corner whose fragments disagree about them does not merge.

`make check-map` runs `designs/map_check.v`, a small always-on block (a gated counter, its period
register, a sticky wake flag on `sg13g2_sdfbbp_1` and two status latches), through Yosys
(`designs/map_check.ys.tcl`) and OpenSTA at 100 MHz (`designs/map_check.sta.tcl`) with the
`tt_1p20V_25C` library. It prints one line per item it checked: no warning from either tool while
reading a library, the mapped cell counts with none of the kit's sequential cells, the check types
each of our cells shows, a minimum pulse width, and the fanout OpenSTA counts on the reset net
against its load pins. It takes about 2 s and is not part of `make check` yet.

## Characterising

Characterisation never starts from file timestamps. It is asked for by name:

```
make char CELL=sg13g2_dfrbp_2 CORNER=tt_1p20V_25C [GROUP=clk] [JOBS=8]
make frag CELL=sg13g2_dfrbp_2 CORNER=tt_1p20V_25C
make merge
```

`make char` writes one JSON file per arc group to `build/meas/<corner>/<cell>/`.
`.venv/bin/python -m spcorner groups --cell <cell>` lists a cell's groups. Decks run in
`build/run/<pid>/worker<N>`, one folder per worker of each process, removed when the process ends
(and `build/run` with them once no other process uses it). Decks of one circuit that differ only in
their sources' points and their `tran` and `meas` lines run up to eight to an ngspice run, which loads
the models once; each deck keeps its own values and cache entry, and a batch that fails in any way
runs again deck by deck (`doc/method.rst`, Deck batches).
Each result is cached under `build/cache` by the SHA-256 of the deck, the netlist, `cornerMOSlv.lib`
and every file it pulls in, the `.spiceinit`, the OSDI binaries and the ngspice version. An entry
also holds a digest of its own content, and one that does not parse or does not match its digest
is named on stderr and simulated again. A run that fails keeps its deck and log in
`build/failed/<corner>/<cell>/<group>/<deck>`, which is cleared for the group once the group
completes. An interrupt (Ctrl-C) stops every ngspice run, prints one line with the decks done and
those taken from the cache, files nothing as failed and exits with 130.

On a terminal each group shows a progress bar. Otherwise a line with the decks done, those from the
cache and the total is printed at every tenth of the group's decks. A grid group adds its full-grid
decks once the side states are sampled, so its total can grow during the run.

`make frag` writes the cell's Liberty fragment to `build/frag/<corner>/<cell>.lib`. It needs the
measurements of every group of the cell, so after `make char ... GROUP=<group>` it refuses, naming
the first missing group, until the others are measured too. `make frag ... COMMITTED=1` instead reads
every table, capacitance and leakage that no measurement in `build/meas` gives back from the committed
fragment, as printed, so that a fresh checkout can run some groups again and replace their tables
alone; a check group with a keep or settle trial is read back only from a fragment whose header states
today's keep window (`doc/method.rst`, How long a kept output is watched). The measurement of such a
group states the keep window it was judged over, and `make frag` refuses one of another window, naming
the file. `make promote` copies
the fragment to `lib/<corner>/`, where committed fragments live, once the corner still merges with
it in place. A missing or refused fragment leaves `lib/` as it was. `make merge` leaves out a cell that
`LEFT_OUT_CELLS` in `spcorner/char.py` names at a corner (none at present), with
one line naming its row in `signoff/pending`, while the cell's committed fragment stays in `lib/` as
the prior of its next characterisation. At merge and at promotion every
fragment's units and thresholds must equal the kit Liberty header's, and its `nom_voltage`,
`nom_temperature`, `operating_conditions` and supply `voltage_map` must equal the corner's.

The arc groups of a flip-flop are:

| group | decks | measures |
|---|---|---|
| `clk` | slew by load on the delay index, side states where the function allows several, the slowest picked for each table within its arc's `when` | CLK to Q and Q_N delay and slew, internal energy |
| `async_<pin>` | slew by load, every side state at the four corners and centre, the full grid for states within 2 % of the slowest | clear and preset arcs, internal energy |
| `passive_<pin>` | slew, per state of the other pins | energy of input edges that move no output |
| `capacitance` | every state and edge at the smallest slew | charge over swing |
| `leakage` | every reachable state | VDD times the mean supply current after a 50 us settle |
| `setup_<pin>`, `hold_<pin>` | constrained-pin slew by related-pin slew (seven each), one search per table entry: one trial bisects, the others run at its value | setup and hold against the clock |
| `recovery_<pin>`, `removal_<pin>` | as above | recovery and removal of the clear or preset |
| `pulse_<pin>` | slew, one search per entry as above | minimum pulse width |
| `nonseq_setup_<pin>`, `nonseq_hold_<pin>` | as `setup_<pin>`, from both asynchronous pins asserted | non-sequential setup and hold of the preset against the clear |

Every trial of a check table is searched at every entry. Each entry's first bracket
is the committed entry of the same corner, else an adjacent solved entry moved by the step of the
nominal table (the project's tt 1.2 V fragment, else the kit's typical Liberty) times the cell's delay
ratio from its clock group, which runs first. `spcorner char --without-committed` withholds the
project's fragments, as at a new corner.

Latches have `data_D`, `enable_<pin>` and `async_RESET_B` in place of `clk`, and the clock gate has a
`clk` group for CLK to GCLK; `doc/method.rst` describes them and the failure criteria of the checks.
Their check groups are named as above (`setup_D`, `hold_D`, `recovery_RESET_B`, `removal_RESET_B` and
`pulse_<pin>` on a latch, `setup_GATE`, `hold_GATE`, `setup_SCE`, `hold_SCE` and `pulse_CLK` on the
clock gate), and they are taken against the closing edge of a latch and against CLK rising on the gate.

The four fragments in `lib/tt_1p20V_25C` were made on an 8-core machine shared with other runs, from
one cache that the index study and group runs (`make char ... GROUP=<group>` with 2 to 4 workers)
had filled, and then `make char` and `make frag` of each cell. The decks of each cell, every group
counted once:

| cell | decks |
|---|---|
| `sg13g2_dfrbp_2` | 3,678 |
| `sg13g2_dlhrq_1` | 3,271 |
| `sg13g2_dllrq_1` | 3,280 |
| `sg13g2_slgcp_1` | 3,513 |

`sg13g2_sdfbbp_1` was characterised again with the check search at the cost of its steps, from its
previous fragment as the prior and the same cache: 11,577 check and passive decks, 6,558 of them
simulated (11,203 CPU s), and 2,268 delay decks, all cached by the index study. The index study then
added a load point at 0.010639 pF, and the delay groups of all five cells were run again on the index
of seven slews by nine loads, every deck from that study's cache; the check tables of the other four
cells are those of the run above.

Internal energy is the supply energy over the window less leakage over it and the C V^2 of the load
that the supply charges. Where one edge moves Q and Q_N, the shared energy is written once, under
Q, and Q_N holds only the extra energy its own load causes, because a power tool adds both outputs.

Each arc group's maximum time step, in time units, is read from `spcorner/steps.toml`. `make
step-study JOBS=3` writes that table and `reports/step_study.md` by halving the step at each group's
worst points (the method note, Time step). It is not part of `make check`. A group missing from the
table stops its decks with an error naming the file.

## Adding a cell or a corner

- A cell: `.venv/bin/python tools/describe_cell.py <cell> --out cells/` writes `cells/<cell>.toml` from the
  kit Liberty's non-numeric attributes, the LEF and the subckt. Cells of a kind that has arc groups
  (`flip_flop`, `latch` and `clock_gate`) can then be characterised; other kinds stop with an error naming the kind.
  Its groups need rows in `spcorner/steps.toml`, which `make step-study` writes.
- A corner: names follow `<process>_<volts>V_<temp>C` (for example `tt_0p30V_25C`). The nominal
  corner `tt_1p20V_25C` needs nothing more. Any other corner must be listed in `corners.toml` with
  its delay scale, which the minimal-energy-point study writes, as a `[[corner]]` table with `name`
  and `scale`. Other keys may hold a string, a number, a boolean or a list of those, and
  `millivolts`, when given, must match the name. A scale that is missing, not a number or below
  0.01, a supply above the highest `nom_voltage` of the kit's Liberty corners (read from
  `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib`, 1.65 V in the installed kit), or an entry of
  another shape, is refused with an error naming `corners.toml` and the corner. A cell description
  that lacks a part that `tools/describe_cell.py` writes is refused with an error naming the file and
  the part.
- A temperature outside the device models' -40 C to 125 C is characterised as model extrapolation.
  `make char` prints a line saying so, the fragment's header says so, and `reports/corners.md` lists
  every corner with its process, supply, temperature, delay scale and whether its models are
  extrapolated. `make corners-report` writes that report from `corners.toml`, `make mep` rewrites it
  with `corners.toml`, and `make check` fails when the committed one differs from a fresh one.
- Add the library's `lib` to `signoff/spcorner.toml` and, while the cell or corner misses, a row in
  `signoff/pending`.

## Low supplies

`make mep` sweeps a 20-stage `sg13g2_inv_1` chain from 1.2 V down in 10 mV steps, finds the minimal
energy point per activity, and writes `corners.toml` (V_near and V_mid with their delay scales),
`reports/mep.md` and `reports/mep.png`. All three are generated, so they are rewritten, never edited.
The sweep runs one deck at a time, because each stop time comes from the delay at the supply above.

## Checks

`make check` runs, in order:

| step | what it checks |
|---|---|
| `make test` | the unit tests |
| `make check-cells` | every `cells/<cell>.toml` regenerated by `tools/describe_cell.py` into `build/cells` equals the committed one |
| `make check-corners-report` | `reports/corners.md` regenerated from `corners.toml` into `build` equals the committed one |
| `make sample` | the CI sample, `sg13g2_dfrbp_2` at `tt_1p20V_25C`, characterised afresh |
| `make gates` | the steps below, at every corner with fragments in `lib/` (`make <step> CORNER=<corner>` runs one) |
| `make check-map` | Yosys maps `designs/map_check.v` with the merged library and the kit's logic, and OpenSTA times it (see Using the library); at a corner below the kit's, `designs/map_check_seq.v`, which has no logic, with our library alone, on a clock scaled with the corner |
| `make check-energy-sign` | the internal energy of a whole cycle (a passive pin's rise and fall, or a related pin's edges over every output), less leakage, is not below minus 1 % of the cell's largest |
| `make check-offgrid-delay` | every delay and slew table read by OpenSTA's `report_dcalc` at a fixed off-grid point, and every miss of a review's draw, against direct runs of the point's delay group (5 % or 2 ps) |
| `make check-power` | OpenSTA's `report_power` for one flop against ngspice, D toggling and D held low |
| `make check-energy` | Q plus Q_N internal energy from the library against a whole-cell ngspice run, for both flip-flops |
| `make check-offgrid-energy` | every internal-power table read from the merged library at a fixed off-grid point against a direct run of its group's deck |
| `make check-offgrid` | each check table read by OpenSTA at a fixed off-grid point against a direct search started from the bound's window on the direct value |
| `make check-mep` | the inverter chain afresh at MEP(0.1) and 10 mV either side, and the switching-energy hand check |
| `make pending` | prints `signoff/pending` and fails if an accuracy gate stands on it |
| `make signoff` | `signoff run signoff/spcorner.toml`, every check, with `[[rebuilt]]` comparing the fresh fragment with the committed one |
| `make kit-histograms` | writes `reports/kit_nominal.md` from that signoff run, the error of every table entry against the kit |
| `make faults` | `signoff run signoff/faults.toml`, the planted faults, each a patch in `tests/faults/` |

`make low-supply-report RUNS="<char logs>"` writes `reports/low_supply.md`: per low corner and arc class, the
delay scale the tables show against the tt 1.2 V tables beside the inverter chain's k, signoff's items per
corner, and the decks and CPU seconds of each cell's run read from the given `make char` logs.
`make index-study` places the points of the delay index (`spcorner/index.toml`, `reports/index_study.md`).
`make bench` reports CPU seconds per table value, simulations per check value and the speed-up of
two workers over one. `make bench LIBRARY=1` characterises every group of the five cells at `CORNER`
from an empty cache and reports each group's decks, CPU seconds, check values, decks a value and the
decks a bisection of its first bracket needs (`WITHHELD=1` withholds the committed tables);
`tools/compare_checks.py` sets the fragments it writes against the committed ones, entry by entry. `make other-output-load` writes `reports/other_output_load.md`, the change of
each output's delay when the other outputs are lightly loaded. `make clock-fall-study` writes
`reports/non_seq_clock_fall.md`, the non-sequential setup of `sg13g2_sdfbbp_1` against the offset of a
clock fall near the releases (design review E1). `make reset-history` writes `reports/reset_history.md`,
one recovery or removal entry of each kind bisected from the DC start, from a toggled-in reset and from
both (design review E3). `make keep-window-study` writes `reports/keep_window.md`, the off-grid check
points with kept outputs watched 2, 8 and 16 time units and with capturing trials judged after 8 (design
review W3). `make check-index-study` writes
`reports/check_index_study.md`, direct bisections of the scan setup table of `sg13g2_sdfbbp_1` inside
its last clock-slew interval against the committed table (design review G3). `make check-grid-study
CORNER=<corner> ROUND=<n>` studies every check table of the four low-corner cells at the mid-points of
its intervals against direct bisections and rewrites `spcorner/check_index.toml` and
`reports/check_grid_<corner>_round<n>.md` (method note, The low supplies).

`signoff/pending` lists every figure not yet met and every part of the specification not built yet.
Accuracy gates never stand on it. Only a last line of `SIGNOFF PASS` from `signoff` is signed off.
