# aqulay

aqulay is a Magic Tcl library of matched layout primitives for the SKY130 process (package `aqu`) and, built from it, the trimmed low-pass filtering switched-capacitor feedback DAC of a motor-current delta-sigma modulator. Every layout, xschem view and netlist is made from source by make. Nothing in build/ is committed.

On a fresh machine two commands do everything:

    make            # every layout (.mag and GDS), xschem view, LVS netlist and bench deck
    make check      # the project's own tests and layout check, then signoff run on what make built

`make test` runs the tests alone (it builds the bench decks first, as the benches are tested on stand-in cells). Its last line is `N passed, N failed`, and it exits non-zero on any failure. `make check-layout` runs the layout check on every built cell, and `make check` runs it between the tests and signoff. `make steps BENCH=tgate` finds the largest maximum step of a bench whose figures stay within their tolerances of the same bench at 0.05 ns at every corner (about 75 CPU-minutes for tgate, three runs at a time), `python3 bench/steps.py tolerances tgate` lists those tolerances, and `make steps-doc` writes doc/steps_s2.rst, doc/steps_dac.rst and doc/steps_share.rst from the studies in build/steps. `make cost` runs the same study on the DAC's smoke bench at tt only, twelve periods at 0.05, 0.2, 0.5, 1 and 2 ns, which gives the CPU time of a clock period of the extracted DAC (about 20 CPU-minutes), `make doc` rewrites the generated tables of doc/tgate_ratio.rst from the last signoff run, `make review` runs the decks of the second review of the plan, and `make study` runs the schematic study of the structures for S2 at the nine corners (about 24 CPU-minutes; `make -j4 study` shares them out). `.ci/run` installs what is missing, builds from a clean tree, prints `signoff/pending` and runs `make check`. Each stage, in .ci/run and in `make check`, ends with a line of its wall time and of the CPU time of its processes and their children (.ci/stage).

## Tools

| Tool | Use |
|---|---|
| Magic 8.3 with the kit's startup file | draws the cells through the kit's device generators |
| xschem with the kit's xschemrc | netlists the cell schematics (the schematics for LVS) and the benches |
| ngspice, netgen, KLayout | simulation, LVS and DRC, run by signoff |
| python3 | the post scripts of the benches (bench/oxide.py, bench/gate_level.py, bench/junction.py, bench/resistance.py, bench/span.py), the charge-sharing bench (bench/share.py, which signoff runs as a command), the step study (bench/steps.py with bench/timed.py) and the table generator |
| `$PYTHON_EXE` with the klayout module | the layout check, check/layout.py (`make check-layout`) |
| `signoff` | the project's sign-off command |

`signoff` judges what make has built: DRC, LVS, extraction, the lock of the specification and every row of it at every corner. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything failing is listed in `signoff/pending`, which CI prints.

The kit is sky130A under `$PDK_ROOT` (default /opt/pdk). xschem in batch mode needs `$HOME/.xschem`, which make creates.

## Layout of the repository

| Path | Holds |
|---|---|
| aqu/ | the package, one file a primitive, and the xschem writer |
| cells/ | one script for each signed cell, calling aqu with that cell's parameters |
| check/ | the layout check: dummies of every cap and resistor array, closure of every guard ring |
| bench/ | xschem testbenches, their post scripts, the project's xschemrc, bench/review with the decks of the second review (`make review`) and bench/study with the schematic study of S2 (`make study`) |
| signoff/ | lpscdac.toml, the locked limits copy, pending |
| tests/ | tcltest suite; tests/cases for inputs written here, tests/fixtures for files from elsewhere, tests/faults for the patches of signoff's faults |
| doc/ | reference manual, studies and the design review table |

| Document | Contents |
|---|---|
| doc/aqu.rst | reference manual of the package |
| doc/lpscdac.rst | the DAC as built: values, ports, elements, floorplan, matching, simulation cost, and the port rules for the blocks around it |
| doc/tgate_ratio.rst | the charge-sharing gate S2, its study and both attempts at row 6 |
| doc/design_review.rst | the findings of both reviews of the plan and what covers each |
