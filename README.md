# spcorner

spcorner re-characterises sequential cells of the IHP SG13G2 kit with ngspice 45, at supplies below
those of the kit's Liberty corners, and writes Liberty that OpenSTA and Yosys read. It simulates the
kit's own transistor netlists (`sg13g2_stdcell.spice`) with the MOS corners of `cornerMOSlv.lib`, so
every table comes from the project's own runs.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make` | installs nothing, merges the committed Liberty fragments (and any fresh ones in `build/frag`) into `build/lib/spcorner_sg13g2_<corner>.lib` |
| `make check` | installs the Python package, runs every test, characterises the CI sample afresh, merges, runs the own checks, prints the pending list and runs `signoff` on both configurations |

## Tools the project needs

| tool | used for |
|---|---|
| ngspice 45 | every simulation; each deck sets `set num_threads=1` |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | netlists, device models, `.spiceinit`, the header thresholds and the area from the LEF |
| OpenSTA (`sta`) and Yosys | reading every written library |
| OpenROAD | wire-load designs (not built yet) |
| `signoff` | the project's sign-off; its last line is the verdict, and only `SIGNOFF PASS` is signed off |
| Python 3.11 | numpy, scipy, jinja2, liberty-parser, tqdm, matplotlib and pytest, installed by `make install` |

## Characterising

Characterisation never starts from file timestamps. It is asked for by name:

```
make char CELL=sg13g2_dfrbp_2 CORNER=tt_1p20V_25C [GROUP=clk] [JOBS=8]
make frag CELL=sg13g2_dfrbp_2 CORNER=tt_1p20V_25C
make merge
```

`make char` writes one JSON file per arc group to `build/meas/<corner>/<cell>/`. Decks run in
`build/run/worker<N>`, one folder per worker, and each result is cached under `build/cache` by the
SHA-256 of the deck, the netlist, `cornerMOSlv.lib` and every file it pulls in, the `.spiceinit`, the
OSDI binaries and the ngspice version. A run that fails keeps its deck and log in `build/failed/`.
`make frag` writes the cell's Liberty fragment to `build/frag/<corner>/<cell>.lib`, and
`make promote` copies it to `lib/<corner>/`, where committed fragments live.

The arc groups of a flip-flop are:

| group | decks | measures |
|---|---|---|
| `clk` | slew by load, side states where the function allows several | CLK to Q and Q_N delay and slew, internal energy |
| `async_<pin>` | slew by load, every side state at the four corners and centre, the full grid for states within 2 % of the slowest | clear and preset arcs, internal energy |
| `passive_<pin>` | slew, per state of the other pins | energy of input edges that move no output |
| `capacitance` | every state and edge at the smallest slew | charge over swing |
| `leakage` | every reachable state | VDD times the mean supply current after a 50 us settle |

Latches have `data_D`, `enable_<pin>` and `async_RESET_B` in place of `clk`, and the clock gate has a
`clk` group for CLK to GCLK; `doc/method.rst` describes them.

Internal energy is the supply energy over the window less leakage over it and the C V^2 of the load
that the supply charges. Where one edge moves Q and Q_N, the shared energy is written once, under
Q, and Q_N holds only the extra energy its own load causes, because a power tool adds both outputs.

## Adding a cell or a corner

- A cell: `python3 tools/describe_cell.py <cell> --out cells/` writes `cells/<cell>.toml` from the
  kit Liberty's non-numeric attributes, the LEF and the subckt. Cells of a kind that has arc groups
  (`flip_flop`, `latch` and `clock_gate`) can then be characterised; other kinds stop with an error naming the kind.
- A corner: names follow `<process>_<volts>V_<temp>C` (for example `tt_0p30V_25C`). The nominal
  corner `tt_1p20V_25C` needs nothing more. Any other corner must be listed in `corners.toml` with
  its delay scale, which the minimal-energy-point study writes.

## Low supplies

`make mep` sweeps a 20-stage `sg13g2_inv_1` chain from 1.2 V down in 10 mV steps, finds the minimal
energy point per activity, and writes `corners.toml` (V_near and V_mid with their delay scales),
`reports/mep.md` and `reports/mep.png`. All three are generated, so they are rewritten, never edited.
The sweep runs one deck at a time, because each stop time comes from the delay at the supply above.
- Add the library's `lib` to `signoff/spcorner.toml` and, while the cell or corner misses, a row in
  `signoff/pending`.

## Checks

`make check` runs the unit tests, the CI sample (`sg13g2_dfrbp_2` at `tt_1p20V_25C`), the own power
check (OpenSTA's `report_power` on one flop against ngspice), the energy check, the off-grid check gate
(`make check-offgrid`), the MEP sample (`make check-mep`: the chain afresh at MEP(0.1) and 10 mV either side, and the
switching-energy hand check at 1.2 V), the pending list and then `signoff run signoff/spcorner.toml` (every check, with `[[rebuilt]]`
comparing the fresh fragment with the committed one) and `signoff run signoff/faults.toml` (the
planted faults, each a patch in `tests/faults/`). `make kit-histograms` writes `reports/kit_nominal.md`
from the last signoff run, with the error of every table entry against the kit. `make bench` reports CPU
seconds per table value and the speed-up of two workers over one. `make other-output-load` writes
`reports/other_output_load.md`, the change of each output's delay when the other outputs are lightly loaded.

`signoff/pending` lists every figure not yet met and every part of the specification not built yet.
Accuracy gates never stand on it.
