# tundra-pll

tundra-pll generates the front-end cells of a digital PLL for the IHP SG13G2 process: phase-frequency and XOR detectors, a bang-bang detector, a trimmable DCO stage, and the delay and sampling cells of a delay-line TDC. Every cell is two kit rows tall (7.56 um), abuts the kit's sg13g2_stdcell cells, and starts as one Tcl dict in `cells/`. The generator turns the dict into an xschem schematic (the source of truth), a Magic layout script and a Verilog model; xschem, Magic and the characteriser make the rest of the views.

The design is described in `doc/specification.rst`, and the findings of its design review with the runs that cover them in `doc/design_review.rst`.

## Use

```
make         # every cell's views under build/
make test    # from source: clean build with the template invariants, signoff run signoff/tundra.toml, the tcltest suite
make views   # copy the built views into views/ (commit them with the change that made them)
tclsh tundra/check_cell.tcl cells/NAME.tcl   # read a cell's dict and report what is wrong with it
```

`make test` is what CI runs (`.ci/run`). It prints the wall time of each step, and CI then prints `signoff/pending`. The tcltest suite ends with a line `N passed, N failed`; a failing case that `signoff/pending` lists as `tests:NAME` is counted but does not fail the run.

## Sign-off

The project's sign-off is `signoff run signoff/tundra.toml`, from the `signoff` tool (1.6c), which must be installed on the machine. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, and that list also holds every cell, bench row and fault of the plan that is not built yet. `signoff/tundra.limits.toml` holds the specification's limits and is a locked copy that must not be edited.

Abutment with the kit's cells is judged by signoff's abutment check. `library.abuts` in `signoff/tundra.toml` names sg13g2_inv_1, sg13g2_dfrbp_1 and sg13g2_fill_1, and signoff places every cell beside them in both rows and in every flip. It also stacks rows above and below, where a cell meets itself and a sample of the others (for tdcdly_x1 today, sg13g2_dfrbp_1). The project has no abutment check of its own.

## Cells

| cell | function | state |
|---|---|---|
| tdcdly_x1 | TDC delay element, Y = A | layout, LVS, LEF; Liberty not yet |

The other cells of the first release are listed in `signoff/pending` until they are drawn.

## Tools

| tool | version used | for |
|---|---|---|
| IHP SG13G2 open PDK | as installed under `$PDK_ROOT/ihp-sg13g2` | devices, kit cells, decks |
| xschem | 3.4.7 | schematics and netlists |
| Magic | 8.3.629 | layout, GDS and LEF |
| KLayout (Python module in `$PYTHON_EXE`) | 0.30.8 | template and its invariants |
| ngspice | 45 | characterisation and benches |
| Netgen | 1.5.321 | LVS inside signoff |
| OpenROAD and OpenSTA | 26Q2 and 3.1.0 | block (later) |
| Yosys | 0.69 | code register (later) |
| Tcl and tcltest | 8.6.16 and 2.5.9 | generator and tests |
| signoff | 1.6c | sign-off |

The kit's `versions.txt` names older releases of these tools (xschem 3.4.6, Magic 8.3.589, ngspice 43, KLayout 0.30.3). We use the newer ones installed here, because those are what the machine serves and the kit's decks and models load in them unchanged. `.ci/run` installs the Debian packages it needs (Tcl, tcllib, make, rsync, patch) and stops with a message if one of the EDA tools above is missing, since those are not served by a package registry.

The environment must set `PDK_ROOT` to the folder that holds `ihp-sg13g2`, and `PYTHON_EXE` to a Python with the `klayout` module. The Makefile sets `PDK=ihp-sg13g2` itself.
