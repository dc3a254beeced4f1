# elver-size

elver-size sizes the capacitor-free switched-inductor power receiver on the thick-oxide devices of IHP SG13G2 (`sg13_hv_nmos` and `sg13_hv_pmos`). It is a plain Tcl 8.6 tool that turns the receiver's design equations into device sizes, xschem schematics, ngspice testbenches and a CACE datasheet. The sizing is proved on one real block, the diode-switch comparator with its CTAT bias and gate driver. That block is laid out by a Magic Tcl script and signed off by the `signoff` command after DRC, LVS and parasitic extraction.

## Setting up

You need Tcl 8.6, ngspice, xschem, Magic, netgen, KLayout and `signoff` on your PATH, and `PDK_ROOT` must name a folder that contains `ihp-sg13g2`. From the top of the repository, run:

```
make
make test
```

`make` first runs `make deps`, which installs the Debian packages that are missing (tcl, tcllib, rsync, patch, gnuplot-nox, and python3 with its venv module) with `apt-get` and stops with one line for each EDA tool that is not on PATH. Those tools are never installed from apt, because `signoff` runs the builds on PATH. `make` then writes the block netlist and the layout, checks the layout's pair and mirror, builds the device tables, sizes the power stage and the comparator, and installs CACE 2.13.0 from PyPI into `build/cace-venv`, which the datasheet test compares with the plain runner. `make test` runs the project's tests and ends with the line `N passed, N failed`.

## Commands

You run the tool as `bin/elver-size COMMAND -option value ...`, and `bin/elver-size -help` lists the commands. Numbers take SPICE suffixes (`125k`, `261m`, `0.45u`, `1meg`). Note that `M` means milli, as in SPICE.

| Command | Example | Output | State |
|---|---|---|---|
| `lut` | `elver-size lut -dev sg13_hv_pmos -l 0.45u` | `build/lut/DEVICE_L.lut`, and with `-plot` two PNG plots of each table | built |
| `stage` | `elver-size stage -f0 125k -q 29 -rs 9.66 -vemf 261m -vrect 1.8` | report on stdout, `designs/receiver/stage.tcl`, and with `-check` the width sweep of the receiver | built |
| `comp` | `elver-size comp -vrect 1.8 -iq 5u -trip 25m -hyst 30m` | report on stdout, `designs/diode_comparator/sizing.tcl`, the xschem schematic and symbol, and with `-check` the trip bench on the schematic | built |
| `sheet` | `elver-size sheet comp` | `designs/diode_comparator/cace/diode_comparator.yaml` with its testbench templates, and the results table in `build/sheet/results.md`; with `-from FOLDER` the datasheet section of `doc/diode_comparator.rst` from a signoff run | built |

`sheet comp` writes the CACE datasheet from the two signoff files and runs it on the schematic netlist, with CACE when `cace` is on your PATH and otherwise with its own runner of xschem and ngspice (`-runner plain`). Both give the same table. `-p` runs only some parameters, and `-from FOLDER` writes the datasheet section of `doc/diode_comparator.rst` and its two plots from a whole signoff run instead. `stage` reads the tables of both devices at 0.45 um from `build/lut/`, and `comp` reads those and the `sg13_hv_pmos` table at the pair's length of 2 um, so run `lut` for them first (`make stage` and `make comp` do). `comp` also reads the stage design point for the GATE load, and `stage` reads the enabled current `iq` of the comparator's sizing. The device tables, the power stage and the comparator, with their options, accuracy and run time, are described in `doc/user_guide.rst`.

| Exit status | Meaning |
|---|---|
| 0 | the command finished |
| 1 | a simulation failed, and the message names its run folder, or the width sweep of `stage -check` or the trip or turn-off check of `comp -check` failed |
| 2 | a missing value, a garbled number, an unknown option or command, a device that the kit does not have, or a length below the device minimum (0.45 um for both hv devices), and nothing is written |

Every ngspice run has its own folder, `build/runs/pPID/NAME`, PID being the process ID of the command, so two commands at once never share a run folder. It holds the deck, a copy of the kit's `.spiceinit` and the output in `ngspice.out`. A command that makes a run removes the folders of that name left by commands that have ended, so the latest run of each name stays. ngspice is run there with `PDK=ihp-sg13g2` and one thread. A run fails on a non-zero exit or on any line of output that begins with `Error`.

## Make targets

| Target | What it does |
|---|---|
| `make` | `make deps`, then `make netlist`, `make layout`, `make check-layout`, `make stage`, `make comp` and `make cace` |
| `make deps` | installs missing Debian packages and checks the EDA tools and the kit |
| `make netlist` | rebuilds the schematic and symbol from the sizing in `build/xschem/` and netlists them with xschem into `build/netlist/diode_comparator.spice`, and writes the receiver switches of `designs/receiver/stage.tcl` as SPICE parameters into `build/netlist/stage.spice` for the testbenches |
| `make schematic` | writes the committed xschem schematic and symbol from the committed sizing, as `comp` does |
| `make layout` | runs the Magic layout script and writes `build/gds/diode_comparator.gds` and `build/lef/diode_comparator.lef` |
| `make stage` | builds the tables of both devices at 0.45 um if they are missing, writes the default stage design point to `build/receiver/stage.tcl` and runs its width sweep (`-check`) |
| `make comp` | builds the `sg13_hv_pmos` table at 2 um if it is missing, sizes the comparator at `-hyst 30m` into `build/comp/sizing.tcl` (the signed-off point) and at `-hyst 20m` into `build/comp/hyst_20m/`, each with its trip and turn-off checks (`-check`) |
| `make sizing` | rewrites the committed sizing, schematic and symbol at the signed-off point (`-trip 25m -hyst 30m`), after a change of `comp`; the comparator faults run it on their copies |
| `make check-layout` | runs `scripts/check_layout.py` on the built GDS with `$PYTHON_EXE` (KLayout's Python): closed tap rings on VRECT and VSS around the pair and the mirror, equal fingers, the pair's centroids within 0.01 um, a dummy at each row end and the mirror's interdigitation, one line a rule |
| `make views` | copies the rebuilt schematic, symbol and LEF over the committed ones, after a change of sizing or layout |
| `make test` | `tclsh tests/run.tcl` |
| `make cace` | installs CACE 2.13.0 from PyPI into `build/cace-venv` |
| `make sheet` | writes the datasheet and runs it with CACE on the schematic netlist (about 6 minutes on 6 cores) |
| `make signoff` | `signoff run signoff/diode_comparator.toml` |
| `make clean` | removes `build/` |

`make netlist` and `make layout` delete their old output first, so a script that fails can never leave a stale file behind.

## Tests

`tclsh tests/run.tcl` sources every `tests/test_*.tcl` in a fresh interpreter. You can give a glob pattern to run some of them, for example `tclsh tests/run.tcl units`. Each case prints one line as it runs (`ok`, `FAIL` with the message, or `miss`), and the last line is `N passed, N failed`. The exit status is 1 when any case failed. An error outside a case counts as one failure of its file.

Inside a test file, `$::root` is the repository root and every file of `lib/elver/` has been sourced. These commands are provided:

| Command | Passes or returns |
|---|---|
| `check NAME SCRIPT` | passes when SCRIPT raises no error |
| `check_error NAME SCRIPT PATTERN` | passes when SCRIPT raises an error whose message matches the glob PATTERN |
| `run_command WORDS` | runs an external command with stdin from `/dev/null` and returns `{exitcode stdout stderr}`, never raising |
| `expect EXPRESSION ?TEXT?` | raises an error unless the expression holds |
| `expect_equal ACTUAL EXPECTED` | raises an error unless both strings are equal |
| `expect_near ACTUAL EXPECTED ?TOLERANCE?` | raises an error unless the numbers agree within a relative tolerance (default 1e-9) |
| `expect_failure RESULT CODE PATTERN` | raises an error unless a `run_command` result has exit status CODE and one stderr line matching the glob PATTERN |
| `slurp PATH` | returns the bytes of a file |
| `fake_command FOLDER NAME BODY` | writes an executable shell script NAME with BODY into FOLDER and returns FOLDER, to put first on PATH |
| `bench_values RUN BENCH CELL NAMES ?SEED? ?CORNER?` | runs a signoff bench on a cell netlist in the run folder RUN of the test process at tt, 27 °C or at the sign-off corner `ss_cold` or `ff_hot` with its kit extremes, with GATE loaded by M_P of the stage design point, and returns the named figures (`$ROOT` in the deck names the repository root, as in a signoff run) |
| `ended_run NAME` | returns the run folder NAME of the one command that has ended and holds it, as after a command run with `run_command`, and raises if none or more than one does |
| `expect_within FIGURES NAME EXPECTED LIMIT` | raises an error unless one figure of a dict lies within an absolute limit of EXPECTED |

A case name must be one word and must be unique across all files. A case that is known to fail stays in its file and is listed in `tests/misses.txt` with the case name, a space and the reason. A listed case that fails prints `miss NAME (listed)` and is not counted as failed. A listed case that passes is counted as passed and reported as `listed miss now passes`, so its line can be removed.

## Sign-off

The project needs the `signoff` command, which comes with the machine and must be on your PATH. `make signoff` runs `signoff run signoff/diode_comparator.toml` on what you have built, so run `make` first. A whole run takes minutes and writes its report to `build/signoff/diode_comparator/report.json`.

The last line of the run is the verdict. Only `SIGNOFF PASS` means the block is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which holds every row not met yet and every part not built yet, each with a plain reason. A row under which nothing fails any more must be removed from `signoff/pending`.

## Continuous integration

`.ci/run` installs the Debian packages that are missing, creates the xschem folder in `HOME` (which may be empty), and runs the two commands of "Setting up", `make` and `make test`, and then `elver-size sheet comp -runner plain`. CACE runs the whole datasheet in 883 s on two cores (`taskset -c 0,1 make sheet` on 2026-12-21, at commit e69d2e1 with the sheet command added), which with signoff would leave too little of the hour, so CI runs CACE on one parameter in the test that compares it with the plain runner. It then runs `signoff run signoff/diode_comparator.toml` whole, prints `signoff/pending` and the wall time of each step, and fails when any step or signoff exits non-zero.
