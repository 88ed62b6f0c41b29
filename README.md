# tundra-pll

tundra-pll generates the front-end cells of a digital PLL for the IHP SG13G2 process: phase-frequency and XOR detectors, a bang-bang detector, a trimmable DCO stage, and the delay and sampling cells of a delay-line TDC. Every cell is two kit rows tall (7.56 um), abuts the kit's sg13g2_stdcell cells, and starts as one Tcl dict in `cells/`. The generator turns the dict into an xschem schematic (the source of truth), a Magic layout script and a Verilog model; xschem, Magic and the characteriser make the rest of the views.

The design is described in `doc/specification.rst`, and the findings of its design review with the runs that cover them in `doc/design_review.rst`.

## Use

```
make         # every cell's views, its Liberty at both corners, Verilog and datasheet under build/
make test    # from source: clean build, characterisation, KLayout LVS, signoff run signoff/tundra.toml, the tcltest suite
make views   # copy the built views, Liberty and datasheets into views/ and doc/datasheets/ (commit them with the change)
tclsh tundra/check_cell.tcl cells/NAME.tcl   # read a cell's dict and report what is wrong with it
```

`make test` is what CI runs (`.ci/run`). It prints the wall time of each step, and CI then prints `signoff/pending`. Each step runs its targets side by side (`JOBS`, by default the `nproc` count), so the DCO ring bench runs beside the characteriser. The tcltest suite ends with a line `N passed, N failed`; a failing case that `signoff/pending` lists as `tests:NAME` is counted but does not fail the run. `tclsh tests/all.tcl` runs the test files side by side, as many at once as `nproc` reports (fewer with `-jobs N` or `TUNDRA_TEST_JOBS`), each with `build/test/NAME` as its tcltest scratch folder, and prints the files' lines in a fixed order. `tclsh tests/all.tcl tests/NAME.test` runs one file.

## Layout

Each kind's file holds a stick plan of its cells: the devices of each row as columns, and every net's wires as Metal1 and poly runs on the channel tracks, jogs, and Metal2 on the router's tracks. `tundra/layout.tcl` turns the plan into a Magic script and refuses a plan whose wires short two nets or leave a terminal unreached, naming the row, the column and the net. The format is described in `doc/specification.rst` (Layout writer). To try a changed plan without editing the kind, give it in a file:

```
tclsh tundra/generate.tcl --topology my_plan.tcl build/try cells/tdcsmp_x1.tcl
```

## Characterisation

`make lib` extracts each cell's layout with `signoff extract` (Magic, RC) and characterises that netlist with `tundra/characterise.tcl` at the two corners of the locked limits. A pool of workers (`WORKERS`, by default one for each core that `nproc` reports) shares the cores. Each arc's job is cut into parts of a few seconds, started longest first, and each worker has its own run folder under `build/char/`. A part keeps one ngspice session, so the models load once, and steps from point to point with `alter`. ngspice runs one thread with seed 1, gear, reltol 1e-4 and trtol 1 at a 50 ps maximum step, settings that `doc/runs/char_convergence.tcl` compares with a tight run. The model sections, temperature and supply are those of signoff's own decks. Each cell and corner prints a progress line, and `build/char/report.txt` gives the analyses and wall time of each cell, the workers' time by kind of job and the longest parts. The flip-flop tdcsmp_x1 also gets setup and hold, bisected on a 3 x 3 grid of D and CLK slews. A cell named in the Makefile's `UNCHARACTERISED` (empty today) gets no Liberty, datasheet or specify delays, and must stand in `signoff/pending` for them.

The grid has five input slews (15 to 600 ps, 20 to 80 %) and five loads (1 to 50 fF for x1), and max_transition is the largest slew. Delays are taken at 50 % of VDD. Energy is what the supply gives over the edge's window, less the load's CV2 on a rising output. Pin capacitance is the charge over the swing at 40 ps and 3 fF, and leakage is the power of every source at each input state. Where side inputs can sensitise an arc in several ways, each table entry is taken from the slowest state. The typical Liberty gives the Verilog specify delays at 40 ps and 3 fF, and both Liberty files give the datasheet in `doc/datasheets/`.

`make bench` runs the DCO ring bench, `benches/dco_ring_x1.sp`, with `signoff sim` on the extracted cells at both corners and keeps its figures in `build/bench/` for the datasheet. Sign-off also runs the TDC line bench, `benches/tdc_line.sp`, which judges the tap spread of 18 tdcdly_x1 with a tdcsmp_x1 on every tap. `python3 benches/sizing/dcotrim_b3_x1.py` repeats the schematic runs that sized the DCO stage. `make sizing` measures the extracted tdcsmp_x1 beside the kit's extracted sg13g2_dfrbpq_1 at both corners and writes `doc/runs/tdcsmp_x1_sizing.txt`. It took 15 minutes on two cores and is not part of `make test`.

`make klayout_lvs` runs the kit's KLayout LVS deck (`sg13g2.lvs`) on each cell's GDS against its committed xschem netlist with `tundra/klayout_lvs.py`. Any mismatch, warning or unreadable report fails it.

## Sign-off

The project's sign-off is `signoff run signoff/tundra.toml`, from the `signoff` tool (1.6c), which must be installed on the machine. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, and that list also holds every cell, bench row and fault of the plan that is not built yet. `signoff/tundra.limits.toml` holds the specification's limits and is a locked copy that must not be edited.

Abutment with the kit's cells is judged by signoff's abutment check. `library.abuts` in `signoff/tundra.toml` names sg13g2_inv_1, sg13g2_dfrbp_1 and sg13g2_fill_1, and signoff places every cell beside them in both rows and in every flip. It also stacks rows above and below, where a cell meets itself and a sample of the others. The project has no abutment check of its own.

## Cells

| cell | function | state |
|---|---|---|
| tdcdly_x1 | TDC delay element, Y = A | layout (3 sites), LVS, LEF, Liberty at both corners, Verilog with delays, [datasheet](doc/datasheets/tdcdly_x1.md) |
| tdcsmp_x1 | TDC sampling flip-flop, Q takes D at the rising edge of CLK | layout (10 sites), LVS, LEF, Liberty at both corners with setup and hold, Verilog with delays and timing checks, TDC line bench, [datasheet](doc/datasheets/tdcsmp_x1.md) |
| dcotrim_b3_x1 | DCO stage, Y = !A while EN is high and floating while EN is low, three trim bits | layout (12 sites), LVS, LEF, Liberty at both corners with a three-state output and an arc for each trim code, Verilog with delays, ring bench, [datasheet](doc/datasheets/dcotrim_b3_x1.md) |

The other cells of the first release are listed in `signoff/pending` until they are drawn.

## Tools

| tool | version used | for |
|---|---|---|
| IHP SG13G2 open PDK | as installed under `$PDK_ROOT/ihp-sg13g2` | devices, kit cells, decks |
| xschem | 3.4.7 | schematics and netlists |
| Magic | 8.3.629 | layout, GDS and LEF |
| KLayout (Python module in `$PYTHON_EXE`) | 0.30.8 | template and its invariants, KLayout LVS, datasheet pictures |
| ngspice | 45 | characterisation and benches (with `stdbuf` from coreutils for its pipe) |
| Netgen | 1.5.321 | LVS inside signoff |
| OpenROAD and OpenSTA | 26Q2 and 3.1.0 | block (later); signoff reads the Liberty with OpenSTA |
| Yosys | 0.69 | code register (later); signoff reads the Liberty with Yosys |
| Tcl and tcltest | 8.6.16 and 2.5.9 | generator and tests |
| signoff | 1.6c | sign-off |

The kit's `versions.txt` names older releases of these tools (xschem 3.4.6, Magic 8.3.589, ngspice 43, KLayout 0.30.3). We use the newer ones installed here, because those are what the machine serves and the kit's decks and models load in them unchanged. `.ci/run` installs the Debian packages it needs (Tcl, tcllib, make, rsync, patch, coreutils) and stops with a message if one of the EDA tools above is missing, since those are not served by a package registry.

The environment must set `PDK_ROOT` to the folder that holds `ihp-sg13g2`, and `PYTHON_EXE` to a Python with the `klayout` module. The Makefile sets `PDK=ihp-sg13g2` itself.
