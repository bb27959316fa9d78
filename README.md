# aqulay

aqulay is a Magic Tcl library of matched layout primitives for the SKY130 process (package `aqu`) and, built from it, the trimmed low-pass filtering switched-capacitor feedback DAC of a motor-current delta-sigma modulator. Every layout, xschem view and netlist is made from source by make. Nothing in build/ is committed.

On a fresh machine two commands do everything:

    make            # every layout (.mag and GDS), xschem view, LVS netlist and bench deck
    make check      # the project's own tests and layout check, then signoff run on what make built

`make test` runs the tests alone (it builds the bench decks first, as the benches are tested on stand-in cells). Its last line is `N passed, N failed`, and it exits non-zero on any failure. `make check-layout` runs the layout check on every built cell, and `make check` runs it between the tests and signoff. `make steps BENCH=tgate` finds the largest maximum step of a bench whose figures stay within their tolerances of the same bench at 0.05 ns at every corner (about 75 CPU-minutes for tgate, three runs at a time), `python3 bench/steps.py tolerances tgate` lists those tolerances, and `make steps-doc` writes doc/steps_s2.rst, doc/steps_dac.rst, doc/steps_share.rst and doc/steps_trim.rst from the studies in build/steps. `make cost` runs the same study on the DAC's smoke bench at tt only, twelve periods at 0.05, 0.2, 0.5, 1 and 2 ns, which gives the CPU time of a clock period of the extracted DAC (about 20 CPU-minutes), `make doc` rewrites the generated tables of doc/tgate_ratio.rst from the last signoff run, `make review` runs the decks of the second review of the plan, and `make study` runs the schematic study of the structures for S2 at the nine corners (about 24 CPU-minutes; `make -j4 study` shares them out). After signoff, `make check` runs check/hand.py on the figures of its run (build/signoff/lpscdac/spec/values.csv). It holds the time constant of the charge sharing at tt within a factor of 1.5 of the on-resistance of S2 at 0.8 V from the tgate bench times Cs in series with C_lp,fb, the 3σ of row 4 within a factor of 2 of the hand figure from the kit's MIM mismatch, the reference current at tt between 0 and 30 % above Cs times the steps of X and fclk, and β of the calibration at tt within ±0.5 % of the share bench's. The second check of τ, against R at the chosen code times the capacitance on FB weighted over the phases, is made by calib/trim.tcl itself and judged by signoff as row tau_hand. `.ci/run` installs what is missing, builds from a clean tree, prints `signoff/pending` and runs `make check`. Each stage, in .ci/run and in `make check`, ends with a line of its wall time and of the CPU time of its processes and their children (.ci/stage).

`make sim CORNER=ss` runs every bench of the DAC and of S2 (the benches of signoff/lpscdac.toml whose cell is lpscdac or lpscdac_s2) on the extracted netlists at the corners of one process, ss_cold and ss_hot for ss and tt alone for tt. bench/sim.py takes the benches and the corners from the configuration, runs `signoff sim signoff/lpscdac.toml BENCH... --corner LIST --samples 0 -j J --out build/sim/CORNER` (`J=2` unless given) and prints the table of rows that signoff leaves in build/sim/CORNER/spec/table.md. Note that `--corner` takes the place of each row's own corners, so the rows held at tt alone (the hand calculations, the sign of the DAC, the trim step and the span) and powerup_junction, held at the hot corners, are also judged at the corners given. Those verdicts lie outside the specification. The table gives every row's verdict as signoff judged it, and the command fails only on a run that stopped or is missing. At commit 6977ff2 it took 252 CPU seconds at tt (104 s wall with `J=4`). At commit 2fa4d70, before the share bench read row 5 and the reference current, it took 468 CPU seconds at ss (216 s wall with `J=3`). At ss the row span_hot_margin, held at tt alone, read −2.54 % at ss_cold against its limit of 0, a verdict outside the specification.

`make mc N=200` runs the mismatch deck of row 4, `signoff sim signoff/lpscdac.toml share --corner tt --samples N --out build/mc/signoff`, which also runs the corner run of the share bench at tt. Sample K runs with seed K in build/mc/signoff/spec/share/tt_sample_K, and only its command.log holds its figures, as values.csv keeps the least and the greatest. bench/mc.py reads every sample and fails if one is missing, cut short or garbled. It writes build/mc/samples.csv (seed, beta_p, beta_n, beta_mismatch_pct) and build/mc/beta.png, histograms of β of FBP, β of FBN and the mismatch in %, with the mean in red and mean ± 3σ in orange. It prints the mean, σ and 3σ of β of each half, of their difference and of the mismatch, and the end of mean ± 3σ further from zero, which is the figure of row 4. σ is the sample standard deviation, as signoff takes it, so N must be 2 or more. At commit abc3212, N=4 took 133 CPU seconds (66 s wall with `J=3`) and N=200 took 4025 CPU seconds (1480 s wall with `J=3` on a machine shared with other work), about 20 CPU seconds a sample, the extraction and the corner run included. The CSV and the PNG of the last run are removed before signoff starts, because signoff empties build/mc/signoff.

`make trim` runs the calibration of rows 1 and 2 at every corner, `signoff sim signoff/lpscdac.toml trim trim_scaled --samples 0 -j J --out build/trim/signoff` (`J=2` unless given). That is the bench trim at the nine corners of the specification on the extracted DAC and trim_scaled at the four cold and four hot corners on the copy of the netlist whose xhigh_po bodies are scaled by the model's tc1 and tc2. It then runs the study of the kit's resistor and capacitor extremes, `signoff sim signoff/lpscdac_extremes.toml trim_scaled --samples 0 -j J --out build/trim/extremes`, with the high sets at −40 °C (rc_high_cold), the low sets at 125 °C (rc_low_hot) and tt, which signoff requires beside them and the study takes as its reference. These corners lie outside the specification and have a configuration of their own, which `signoff run` does not read. bench/trim.py reads the command.log of every run and fails if one is missing, cut short, garbled or stopped on an error, or if its figures do not follow from the codes that it reports run. A missed row (trim_pole, for one) is signoff's verdict and does not stop it. It writes build/trim/table.csv and prints the table, one line for each run: the corner, its bench (trim, scaled, extreme, or reference for the study's tt), τ of each half at codes 0 and 15, the code chosen, τ and τp of each half at that code and the number of impulse runs. The study follows, as described under The resistor and capacitor extremes in doc/lpscdac.rst, and gates nothing. At commit 26e351f, `make trim J=3` took 1272 CPU seconds (631 s wall on a machine shared with other work).

All three check CORNER, N and J before anything is built or run, so a refused call leaves build/sim, build/mc and build/trim as they were. `make trim` runs every corner without samples, so it refuses CORNER and N.

## Tools

| Tool | Use |
|---|---|
| Magic 8.3 with the kit's startup file | draws the cells through the kit's device generators |
| xschem with the kit's xschemrc | netlists the cell schematics (the schematics for LVS) and the benches |
| ngspice, netgen, KLayout | simulation, LVS and DRC, run by signoff |
| python3 | the post scripts of the benches (bench/oxide.py, bench/gate_level.py, bench/junction.py, bench/resistance.py), the charge-sharing bench (bench/share.py, which signoff runs as a command on three decks), the patterns of its reference current deck (bench/iref_patterns.py), the hand checks (check/hand.py), the step study (bench/steps.py with bench/timed.py), `make sim`, `make mc` and `make trim` (bench/sim.py, bench/mc.py with its PNG writer bench/png.py, bench/trim.py) and the table generator |
| tclsh 8.6 | the calibration of rows 1 and 2 (calib/trim.tcl, the command of the trim benches), which reads ngspice's raw files itself and drives ngspice through a pipe |
| `$PYTHON_EXE` with the klayout module | the layout check, check/layout.py (`make check-layout`) |
| `signoff` | the project's sign-off command |

`signoff` judges what make has built: DRC, LVS, extraction, the lock of the specification and every row of it at every corner. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything failing is listed in `signoff/pending`, which CI prints.

The kit is sky130A under `$PDK_ROOT` (default /opt/pdk). xschem in batch mode needs `$HOME/.xschem`, which make creates.

## Layout of the repository

| Path | Holds |
|---|---|
| aqu/ | the package, one file a primitive, and the xschem writer |
| cells/ | one script for each signed cell, calling aqu with that cell's parameters |
| calib/ | the calibration: the raw file reader, the fit of β, τ1, τ2, γ and r, the scaled netlist, the ngspice pipe, the code search and the command bench calib/trim.tcl |
| check/ | the layout check (dummies of every cap and resistor array, closure of every guard ring) and the hand checks of signoff's figures |
| bench/ | xschem testbenches, their post scripts, the project's xschemrc, bench/review with the decks of the second review (`make review`) and bench/study with the schematic study of S2 (`make study`) |
| signoff/ | lpscdac.toml, the locked limits copy, pending, and lpscdac_extremes.toml with the corners of the study of make trim |
| tests/ | tcltest suite; tests/cases for inputs written here, tests/fixtures for files from elsewhere, tests/faults for the patches of signoff's faults |
| doc/ | reference manual, studies and the design review table |

| Document | Contents |
|---|---|
| doc/aqu.rst | reference manual of the package |
| doc/lpscdac.rst | the DAC as built: values, ports, elements, floorplan, matching, simulation cost, and the port rules for the blocks around it |
| doc/tgate_ratio.rst | the charge-sharing gate S2, its study and both attempts at row 6 |
| doc/design_review.rst | the findings of the reviews of the plan and what covers each |
| doc/steps_*.rst | the step studies of the benches, generated by `make steps-doc` |
