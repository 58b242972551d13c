# jiskin

jiskin gives timing engineers wire models that keep what DC RC timing drops. Long sky130 global and clock wires are timed as RC, so skin, proximity and ground-plane eddy currents never reach the delay. jiskin computes R(f) and L(f) of sky130 lines over a ground plane, fits a piecewise series-impedance model, turns it into a passive RL ladder, and shows the effect on the delay of sky130_fd_sc_hd drivers through Liberty, SPEF, SDF and OpenSTA.

Today jiskin characterises sky130_fd_sc_hd__inv_2 and sky130_fd_sc_hd__clkbuf_4 at the tt corner from our own ngspice runs into Liberty. It also reads the sky130A metal stack from the kit, solves the reference R(f) and L(f) of three line cases at tt, ss and ff with its own filament solver (`doc/filament.rst`), fits the reference paper's piecewise series-impedance model to them (`doc/model.rst`), and turns each written model into a positive RL Foster ladder whose line is checked in ngspice and against the exact line (`doc/ladder.rst`). Its own MNA transient solver runs a fixed list of linear decks, and ngspice runs the same netlists as the reference (`doc/solver.rst`). Each of the two cells has a table model, a current source for each stage of the cell chained from its input pin, and a Thevenin baseline at tt, ss and ff, built from our own ngspice runs of the extracted netlist and played back in ngspice against the transistors into lumped loads from 5 fF to 1.5 pF and lines of 1 to 5 mm (`doc/driver.rst`). The wire bench runs each driver into 1 to 5 mm of each case's ladder ending in an inv_2 receiver, full and DC RC, in ngspice on the transistors and in the own solver on the table model, and gives the full-minus-RC shift of every point (`doc/bench.rst`). Each bench point is also written as a Verilog path, the SPEF of its RC line and the SDF of the solver's full-model wire delay, and OpenSTA times the path with and without the SDF against ngspice (`doc/sta.rst`). Everything else of the design is listed in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make` | sets up `.venv`, extracts the cell netlists with `signoff extract`, characterises every built cell and writes `build/lib/tt/jiskin_tt.lib` and `build/report/char_tt.txt`, then runs `make stack`, `make rl`, `make fit`, `make ladder`, `make solver`, `make driver`, `make bench` and `make sta` |
| `make stack` | reads the metal stack from the kit's Magic tech file and resistor models, and writes `build/stack/sky130A.json` and a table naming each source line |
| `make rl` | solves R(f) and L(f) of every case at every corner, with the halving check on every case, into `build/rl/` and `build/report/rl_CORNER.txt` |
| `make fit` | fits the piecewise model of every case at every corner to the solver's CSV files, and writes `build/fit/CASE_CORNER.json` for each model that meets its gates, a plot of each, and `build/report/fit_CORNER.txt` |
| `make ladder` | synthesises the Foster ladder of every written model at every corner, and writes `build/ladder/CASE_CORNER.json`, a SPICE subcircuit of a 1 mm segment, a plot, and `build/report/ladder_CORNER.txt` with the line points run in ngspice and in the exact line |
| `make solver` | runs the solver's deck list on the written m5w4 ladder at tt in ngspice, at the reference step and at half of it, and in the own solver, and writes `build/solver/solver.json` and `build/report/solver.txt` |
| `make driver` | builds the chained table models and the Thevenin baselines of inv_2 and clkbuf_4 at tt, ss and ff, writes `build/driver/CELL_ARC_CORNER.json` and a SPICE subcircuit of each, plays them back in ngspice against the transistors and in the own solver, and writes `build/report/driver_CORNER.txt` |
| `make bench` | runs inv_2 and clkbuf_4 into 1 to 5 mm of every written ladder at tt, ss and ff, full and RC, in ngspice and in the own solver, and writes `build/bench/bench_CORNER.json`, `build/report/bench_CORNER.txt`, a plot of the shift against length per case and driver, and the Verilog, SPEF and SDF of each point under `build/bench/CORNER/`; it also runs the three shift study points into `build/bench/shift_CORNER.json` and `build/report/shift_CORNER.txt` |
| `make sta` | runs `sta/path.tcl` in OpenSTA on every point that `make bench` wrote, times each path with Liberty and SPEF and again with the SDF added where the corner has its own Liberty, and reads and annotates the files against the tt Liberty elsewhere; it writes `build/report/sta_CORNER.txt` and, at a timed corner, the RC timing's error against ngspice as `build/report/sta_rc_error_CORNER.csv` and a histogram per length in `.png` |
| `make test` | does the set-up, runs pytest, characterises afresh, runs `signoff run signoff/jiskin.toml` once and prints `signoff/pending` |

`make test` fails when signoff ends in FAIL or ERROR, and when the pending list breaks the rule that a built gate never stands on it. CI runs `.ci/run`, which installs what it uses and calls `make test` with an empty HOME.

## Tools

| Tool | Used for |
|---|---|
| ngspice | every characterisation run, the ladder line and segment runs, the reference runs of the solver decks, the driver sweeps and playback and the wire bench, one thread per run |
| OpenSTA | reads the Liberty inside `signoff run`, and runs `sta/path.tcl` on the bench's Verilog, SPEF and SDF |
| Yosys | reads the Liberty inside `signoff run`, and later the mapping script |
| sky130A under `PDK_ROOT` | device models from `libs.tech/combined`, the cell LEF for areas, the cell layouts |
| `signoff` | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that fails stands on `signoff/pending` |
| Python 3.11 with numpy, scipy, sympy, lmfit, matplotlib and pytest | the package itself. Every named package is served by PyPI |

## Layout

| Folder | Holds |
|---|---|
| `jiskin/` | the package: the command line, the kit reader, the pending list and the plots, with a folder for each stage below |
| `jiskin/common/` | parts that the stages share: the corner table, the ngspice runner, the deck templates, the bound helper, the table type, the worker count and the slew thresholds with the timing type |
| `jiskin/wire/` | the metal stack, the cross-sections, the filament solver, the band edges, the hand values and the R(f) and L(f) stage |
| `jiskin/model/` | the piecewise model and its fit |
| `jiskin/sim/` | the MNA transient solver |
| `jiskin/ladder/` | the Foster ladder, the exact line, the segment writer, the ladder stage and the solver's deck list |
| `jiskin/char/` | characterisation into Liberty |
| `jiskin/driver/` | the table and Thevenin driver models and their playback |
| `jiskin/bench/` | the wire bench, its shift study points and its report, the writers and readers of its Verilog, SPEF and SDF, and the OpenSTA runner |
| `jiskin/sta/` | `jiskin sta`: the paths timed in OpenSTA against ngspice, their report and histogram, and the signoff bench of `sta_path` |
| `decks/` | SPICE deck templates |
| `sta/` | the OpenSTA script of the bench path |
| `signoff/` | the signoff configuration, its limits and the pending list |
| `lib/` | a committed Liberty sample with its generator named in its header |
| `doc/` | design notes and the review table |
| `tools/` | the benchmarks of the filament and MNA solvers, the eddy-case scan, the ladder's section sweep and the table printers of `doc/model.rst`, `doc/ladder.rst`, `doc/driver.rst`, `doc/bench.rst` and `doc/sta.rst`, which CI does not run |
| `tests/` | pytest, with inputs we write in `tests/cases/` and files taken from elsewhere in `tests/fixtures/` |

The stage folders follow the flow in the order of the table. A folder imports only itself and the folders above it, and any of them may import `kit`, `pending` and `plots`, which import no folder. Only `cli` imports a folder from the top of the package, and nothing imports `cli`. `tests/test_imports.py` fails on an import that breaks this.
