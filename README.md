# pesad

pesad characterises sky130_fd_sc_hd combinational cells from their transistor netlists alone. It reads a cell's `.subckt`, finds its stages, series-parallel stacks, function, arcs, sensitising side states and timing senses at switch level, and then measures every table with ngspice in batch mode on decks that it generates. The results are NLDM Liberty per corner and a Verilog functional model per cell. The device models are those of sky130A in `$PDK_ROOT/sky130A/libs.tech/combined`, and no other process is supported.

## 1 Set-up and commands

pesad needs the tools below on the machine before its first command. `.ci/run` installs the Debian packages itself and stops with a message when a tool is missing.

| Requirement | Use |
|---|---|
| Python 3.11 or later, with the python3-venv package | the virtual environment `.venv` that holds pesad and its Python packages |
| ngspice (45 was used) on PATH | every simulation |
| Magic on PATH | netlist extraction through `signoff extract` |
| `signoff` on PATH | netlist extraction and the sign-off run (section 6) |
| `PDK_ROOT` set to the folder that holds sky130A | device models, kit netlists, LEF and Liberty |
| OpenSTA (`sta`) and Yosys on PATH | the Liberty tests and the sign-off run |

A fresh machine then needs two commands. Both create `.venv`, install pesad into it and extract the cells' netlists from the kit's layout with `signoff extract`.

| Command | Does |
|---|---|
| `make models` | runs `pesad check`, `pesad characterise`, `pesad effort` and then `pesad steps` at tt_025C_1v80, ss_125C_1v60 and ff_n55C_1v95 on `pesad.toml` (the default run, also the CI build: the nine written cells at tt_025C_1v80, tt_100C_1v80, ss_125C_1v60 and ff_n55C_1v95, with the effort model on all nine at each), and fails on a difference from the kit's Liberty that is not accepted, or when an effort fit misses the unseen-point bound and does not stand in signoff/pending with its measured error |
| `make test` | runs the tests with pytest |

Every Python package is installed at the version pinned in `constraints.txt`, which the Makefile passes to pip for the packages and for the build backend, so Python 3.11 and Debian's Python 3.13 install the same versions and write the same decks. `make PYTHON=/usr/bin/python3 test` chooses the interpreter, and `.ci/run` uses Debian's own. To move a pin, change its line in `constraints.txt`, run `make clean-venv test` under both interpreters, and compare `.venv/bin/pip freeze` between them. A package that a new version adds gets its own pinned line.

`make models JOBS=N` sets the number of ngspice processes that run at once, which defaults to the core count, and `.ci/run` passes its own `JOBS` on. Every command that simulates takes `-j N` for the same, and without it reads `JOBS` from the environment, so `JOBS=2 .venv/bin/pesad characterise` runs two at a time. The command itself is installed as `.venv/bin/pesad`, so call it by that path or activate the environment with `. .venv/bin/activate`. A cell that is not yet extracted is added with `signoff extract signoff/pesad.toml CELL`, which writes build/extracted/CELL.spice, and its name is then added to `[run] cells`. `pesad characterise --cell CELL` then simulates that cell alone and writes it into each corner's Liberty beside the cells already there. A command that finds no netlist for a configured cell names the file and, for the default `[run] netlists`, the `signoff extract` command that writes it. A cell name that the kit lacks is refused as such, with the nearest kit names.

The run configuration is a TOML file, `pesad.toml` by default, selected with `--config`. Relative paths in it resolve against the folder of that file, not against the working folder. Every command reads and checks the whole file alike before it does anything, and an error names the file, the key and its value in the file's units (for example `[grid] slew_min_ns = 2 is not below slew_max_ns = 1.5 (the default)`). The tests never read this file, and take their configurations from tests/cases/ or write their own, so adding a cell to it leaves `make test` as it was. Its keys are listed below.

| Key | Default | Meaning |
|---|---|---|
| `[run] kit` | "sky130A" | process kit under `PDK_ROOT`, the only one supported |
| `[run] corner_file` | "signoff/pesad.limits.toml" | file whose corners give process, voltage and temperature |
| `[run] corners` | every corner of the corner file | corners to characterise |
| `[run] netlists` | "build/extracted/{cell}.spice" | netlist of each cell, `{cell}` standing for the cell's name |
| `[run] build` | "build" | folder of every output and default report, which a command refuses with exit 2 before any simulation when it cannot write there |
| `[run] cells` | none, required | cells to characterise and write, each named once; `--cell` must name one of them |
| `[run] models` | "combined" | the kit's model set: "combined" (libs.tech/combined, with the reduced includes), or "ngspice" (libs.tech/ngspice, a whole section a deck), which only the kit study uses |
| `[grid] points` | 8 | grid points per axis, 4 to 16 |
| `[grid] slew_min_ns`, `slew_max_ns` | 0.01, 1.5 | input transition range |
| `[grid] load_min_pf` | 0.0005 | smallest output load |
| `[grid] max_transition_ns` | 1.5 | output transition that sets each output's load limit |
| `[grid] step_ceiling_ps` | 20 | largest time step of every transient |
| `[grid] reltol`, `trtol` | 5e-5, 1 | ngspice's relative tolerance and truncation-error factor |
| `[grid] chgtol_per_um2` | 5e-19 | ngspice's charge tolerance per um2 of the cell's drawn gate area, in C |
| `[equivalence] cells` | the run's cells | cells compared with the kit's Liberty |
| `[equivalence] kit_corners` | ["tt_025C_1v80"] | corners of the kit's Liberty files to read |
| `[equivalence] accepted` | [] | accepted differences, each a table of `cell`, `item` and `reason` |
| `[effort] cells` | the run's cells | cells that `pesad effort` fits and checks, inv_1 among them |
| `[cell.NAME]` | none | a re-sized cell's `from`, area, ports and netlist (section 8) |
| `[steps] families` | none | lists of the sizes of one function, each with one `[run] cells` member, that `pesad steps` sweeps (section 9) |
| `[[left_out]]` | none | an arc edge left out of one corner's Liberty after a miss, a table of `corner`, `cell`, `pin`, `output` and `edge` (section 7) |

The `pesad` command has the subcommands below.

| Subcommand | Does |
|---|---|
| `pesad arcs NETLIST [--cell NAME] [--json PATH]` | prints the function, arc groups with states and senses, and the stack counts, with no simulation; exits 2 on a netlist fault or a device model that section tt of the kit's models does not define |
| `pesad characterise [--config F] [-j N] [--cell C] [--corner K] [--no-cache]` | runs the probe and main phases and writes Liberty and Verilog (section 3 says what `--cell` and `--corner` narrow) |
| `pesad effort [--config F] [-j N] [--cell C] [--corner K] [--report F] [--pending F]` | fits the logical-effort model of every arc state and edge and checks it at unseen points; exits 1 on a miss, or with `--pending` on a miss that the list does not name with its error and on a row that names no miss. `--cell` simulates and fits only the cells named, with inv_1, and keeps the other cells' rows of the earlier result where its tau, s_ref, p_inv and inv_1 mean g are the run's; a cell without such rows fails the run with the command that refits it |
| `pesad steps [--config F] [-j N] [--corner K] [--report F] [--lp-report F]` | sweeps every member of the `[steps] families` at s_ref and writes the steps of each pair to build/steps/CORNER.csv, and the steps and LP-fit reports when asked (section 9) |
| `pesad check [--config F] [--cell C] [--report F]` | compares functions, arc groups, senses and conditions with the kit's Liberty; exits 1 on a difference that is not accepted |
| `pesad converge [--config F] [-j N] [--cell C] [--corner K] [--report F]` | reruns the timing grid with every time-step setting tightened and compares every delay, transition and energy |
| `pesad report cost [--config F] [--out F] [--ci-log LOG ...] [--before REPORT] [--survey JSON] [--scaling-deck DECK]` | writes the cost report from build/runs, with CI wall times from .ci/run logs and the seconds per cell of an earlier report's survey table |
| `pesad report kit [--config F] [--study F] [--models-study F] [--out F]` | writes reports/kit.md from the signoff reports of the written corners and of the kit study, and from the refinement records (section 7.1) |
| `pesad report arcs [--config F] [--out F]` | writes reports/arcs.md, the functions, stack counts and arc groups (with their `when` and states) of every cell of `[run] cells` and `[equivalence] cells`, with no simulation; both kinds print one line naming the file written |
| `pesad pending [FILE]` | prints the list of unmet figures and fails when an accuracy check stands on it (section 6) |

Every subcommand answers `--help`. `pesad arcs` prints under its stack table what each column means: nser and pser are the longest series chain from the output to its rail, npar and ppar the most branches of one parallel group, and n and p drains the drains on the output net. Each input path gives its devices in series and its effective width in um, 1 / (sum of 1/W) over those devices, with the narrowest branch taken at a parallel group.

## 2 Outputs

Everything under `build/` is regenerated and never committed. The outputs are listed below, with `build/` standing for the configured `[run] build` folder (BUILD).

| Output | Path |
|---|---|
| Liberty, one file per corner | build/lib/CORNER/pesad_CORNER.lib |
| Verilog functional model with specify delays | build/verilog/CELL.v |
| Per-state tables, load limits and pin capacitances, in SI units | build/tables/CORNER/CELL.json |
| Run folders with deck, log and parsed values | build/runs/CORNER/CELL/probe/, build/runs/CORNER/CELL/main/OUTPUT/STATE/, and for the effort model build/runs/CORNER/sky130_fd_sc_hd__inv_1/srefN/ (the s_ref runs), build/runs/CORNER/CELL/effort/OUTPUT/STATE/ and build/runs/CORNER/CELL/domainN/OUTPUT/STATE/ |
| Job cache | build/cache/ |
| Seconds per job of the last run | build/runs/cost.json, build/runs/effort_cost.json |
| Effort fits, one file per corner | build/effort/CORNER.csv, a plain CSV with one header line and one row per arc state and edge, whose first columns repeat the corner's reference figures (corner, tau_ps, s_ref_ps, p_inv, inv_mean_g, sref_runs, corner_passes), so `csv.DictReader` and `pandas.read_csv` read it as it is |
| Effort report of the last run | BUILD/effort/effort.md under the configured `[run] build` (reports/effort.md when asked for with `--report`) |
| Delay against h per arc, with the fitted lines and test points | build/plots/CORNER/CELL_PIN_OUTPUT_SENSE.png |
| Extracted netlists | build/extracted/CELL.spice |
| Equivalence report of the last check | BUILD/equivalence/equivalence.md (reports/equivalence.md when asked for with `--report`) |
| Convergence report of the last run | BUILD/converge/convergence.md (reports/convergence.md when asked for with `--report`) |

The committed reports in `reports/` name the run that made them.

The tables JSON holds every figure in SI units (s, F, J and W), as its `units` entry states, while the Liberty uses ns, pF, pJ and nW. Its `stamp` is a hash of the cell's probe deck and cache key and of the grid settings, which together fix every deck of the cell at that corner, so a later run can tell whether the tables are current. The Verilog `specify` delay of each input and output is the cell_rise and cell_fall of the Liberty at the grid entry (points / 2 - 1, points / 2 - 1), counted from 0 (entry (3, 3) of the default 8 by 8 grid, at 0.0856 ns input transition and the fourth load), taken from the slowest arc group of that pin and output, at tt_025C_1v80 where that corner is written and otherwise at the first written corner. Every Liberty number is written with 7 significant figures in plain decimals, so that a leakage of a few fW keeps its figures in nW.

## 3 Method

A cell at a corner runs in two phases. The probe phase measures leakage per input vector, pin capacitance per pin and sensitising state, the load limit of each output and the delay and transition of every arc state at the corners of the grid, which set the simulation windows. The main phase runs the 8 by 8 grid of every arc state, as one job per output and arc state (build/runs/CORNER/CELL/main/OUTPUT/sN/), so that a cell with many states spreads over the workers. A state of a finer grid is split further by slew rows, so that no main job holds more than 128 transients. Every transient makes one straight edge of the related pin and starts from the DC operating point of its arc state with the pin at its starting level, so each grid point is two transients, one per input edge, and no edge meets inner nodes that an earlier edge left behind. Each job runs on one thread (`OMP_NUM_THREADS=1`, and `set num_threads=1` in the run folder's `.spiceinit`, because ngspice otherwise starts a second OpenMP thread) in its own folder, and a finished job is cached under a hash of its deck (which carries the netlist), the model files that it loads, the start-up settings, the ngspice version and the pesad version. A job whose measures are incomplete is rerun once as a whole new job, with doubled stop times and the windows that go with them, and a second miss fails it. A measure is incomplete when it is missing, repeated or unreadable, when ngspice reports an aborted transient anywhere in the job (ngspice 45 still exits 0 and prints cut integrals), or when an integral's echoed window differs from the one asked for. A failed job is never given a value. Its cell loses that corner's Liberty entry and tables and is listed with its log in build/runs/failed.txt, and the run exits 1. The cell's Verilog, which serves every corner, is removed only when the cell is written at no corner, and a corner with no cell written loses its Liberty. The Liberty of each corner that a run simulates holds every cell of `[run] cells`. `--cell` and `--corner` narrow what is simulated, never what the library holds: a cell that `--cell` leaves out is written from its tables, when their stamp shows that they are current, and is otherwise left out of that corner's Liberty with a line that says why and names the command that simulates it, while its tables stay, and the run exits 1 after writing the rest, as for a failed cell. A corner that `--corner` leaves out keeps its files as they were. A run removes the tables of a simulated corner only for cells that `[run] cells` no longer names and for cells that failed there, and prints each file that it removes.

The netlist is checked before any simulation, and each fault stops the run with the netlist's file and line. A misspelt device model, one that the corner's section of the combined models does not define, is refused, and `pesad arcs` checks the models against section tt in the same way. Model names match in any case, as in ngspice. A device parameter written without `=` (`l0.15`) is reported as such. A node other than a rail or port that only one device terminal touches (drain, gate or source, the bulk not counted) is named with that device as misspelt or misconnected. A special device of the kit's sequential cells, a resistor (conb_1) or another passive device is refused as out of scope, and so is an output that floats at some input vector (the three-state outputs of ebufn_1 and einvp_1). Every command that reads a configured netlist applies the same model check.

After the main phase each timing group's four tables (delay and transition of both edges, reduced over its states as given below) are read along both axes. The bilinear error at the middle of an interval is estimated as its width squared times the second derivative there over 8, the derivative being the mean of the point triples centred on the interval's ends, or the neighbouring triple for the first and last interval. An interval whose estimate exceeds 2.5 % of its value or 1 ps, half of signoff's between-point bound of 5 % or 2 ps, gets a point at its middle, at most two per axis of a group, the largest estimates first. At the middle of a grid cell the errors of both axes add, each with its sign and taken as the mean over the cell's two lines, and splitting an interval quarters its axis's share. While a cell's sum on the chosen axes would still exceed the bound of 5 % or 2 ps itself, the worst such cell gets a point beyond that count, on the axis whose split cuts its error most, and a cell that no split helps gets none. A second main pass runs the added points of every state of the group (build/runs/CORNER/CELL/refine/OUTPUT/sN/), and the group's tables, and its internal power, are written on its own axes with a template of their size. The Verilog delays stay those of the base grid's middle entry. Every estimate goes to build/refine/CORNER.json, and reports/kit.md counts the added points and compares the estimates with signoff's between points.

A transient may run at most 20000 step ceilings (`[grid] step_ceiling_ps`), counted as its stop time over the ceiling. The longest transient of the default grid at tt_025C_1v80 runs 859 (fa_1 SUM, in the run folders of the CI run of main at 769080a). A longer one, from a runaway slew or load range, is refused before its deck runs with the corner, cell, measure key and count, and exit 2: the probe's transients from the configured grid, the main and effort transients from the probe's predictions.

A run stopped with Ctrl-C (SIGINT) or `kill` (SIGTERM) stops every ngspice process of the run, prints one line that names the stopped jobs' folders and exits with 130 or 143. It writes no Liberty, tables, Verilog or cost file. A signal that arrives once the simulations are over is held until the Liberty, tables, Verilog and cost file (for `pesad effort` the fits, plots, report and cost file) are all written, so that no new file stands beside an earlier run's, and the run then stops with the same line and exit code. Jobs that finished before the signal stay in build/cache/, so the next run with the same configuration takes them from the cache and runs only the stopped jobs again. The progress bar counts a cell's main jobs once its probe has finished, so the number left can rise during a run. `pesad effort` shows one bar for its probes and one for its effort points, titled so, with a line for the s_ref runs of inv_1 between them.

Deck numbers carry sixteen significant digits, because ngspice's netlist parser holds a shorter `1.800000e+00` one bit below 1.8, and a supply one bit off moves every later time step. A deck's text therefore depends on the netlist, the settings and the probe's ngspice results only, under any Python 3.11 or later.

The grid and thresholds are given below.

| Figure | Value |
|---|---|
| Grid points | 8 per axis by default, 4 to 16 with `[grid] points` |
| Input transition | 0.01 ns to 1.5 ns, geometric steps, 20 % to 80 %, straight ramp of slew / 0.6 |
| Output load | 0.5 fF to the load limit, geometric steps |
| Load limit | load at which the slowest arc state reaches 1.5 ns at 0.01 ns input, confirmed within 5 % |
| Delay | 50 % of the input to 50 % of the output |
| Time step | ngspice's truncation-error control with trtol 1, reltol 5e-5 and chgtol 5e-19 C per um2 of the cell's gate area, written as the exact decimal product (3.7125e-19 C for a21oi_1), never more than 20 ps, chosen by `pesad converge` (reports/convergence.md) |
| Worst-state reduction | at each grid point, the delay of the slowest state of one sense and the largest transition over the same states |
| Pin capacitance | input charge of one edge divided by VDD, per input edge, at 0.12 ns with 5 fF on the outputs, largest over states |
| Internal energy | VPWR charge over each edge's window, less leakage, less C VDD squared for every output that rises (5 fF on an output that is not measured), shared equally between the outputs that switch, mean over the states of one arc group and written with that group's `when` |
| Input pin energy | the same for input edges that switch no output, at the first, middle and last grid slew, mean over such states |
| Leakage | VPWR current of every input vector at an operating point, with gmin lowered to 1e-15 S and restored to 1e-12 S after the last vector |
| Area | SIZE of the kit's LEF macro |

## 4 Logical-effort model

Every arc state and output edge is fitted to d = tau (g h + p) + (eta + kappa h) (s - s_ref), where h is the output load over the related pin's capacitance in that state for that input edge, and s is the input slew. The reference cell sky130_fd_sc_hd__inv_1 must be among the configured cells, because it sets s_ref and tau at each corner. s_ref is the self-consistent fanout-of-4 transition of inv_1: the input slew is set to the last mean output transition at h = 4 until two runs agree within 1 %, at most 8 runs, and the input slew of the agreeing run is kept. tau is the mean of inv_1's rise and fall slopes of delay against h at s_ref, over the training points that the domain keeps.

Each point is one transient in which the related pin makes one edge from a steady state. The point sets are given below.

| Set | h | s / s_ref |
|---|---|---|
| Training | 1, 2, 4, 8 | 0.5, 1, 2 |
| Test, never fitted | 1.5, 3, 6, 12 | 0.75, 1.5 |
| Test, range corners | 1.2 and 12 | 1.8 and 0.6 |
| Domain corners, run where no point lies | h_min and h_max of the written domain | s_min and s_max of the written domain |

A point is kept when its input slew is at most twice the arc's own output transition there and its load is at most the output's load limit. A point above the load limit is not simulated. g, p, eta and kappa come from least squares over the kept training points, and a fit needs four of them. Where the kept points fix g, p and eta but not kappa, kappa is held at 0 and the fit carries a note: buf_8's fall edge keeps s_ref only at h = 8, because its output is faster than half of every slower input. The unseen points then judge the fit like any other. Points that do not fix g, p and eta fail the fit.

The kept points do not fill a box, because the output transition grows with h (inv_1's fall edge keeps no point at h = 1 and only 0.5 s_ref at h = 2). The domain written beside each fit, h_min to h_max and s_min to s_max in build/effort/CORNER.csv and in the report, is therefore a box whose sides pass through the h and s of kept points, which holds no refused point and whose four corners are kept points. The output transition grows with h and by less than half as fast as the input slew, so the rule binds at the corner of smallest h and largest s. Of the boxes that qualify, the one that holds the most kept training and test points is written, and of equal ones the one with the smaller h_min, then the larger h_max, the smaller s_min and the larger s_max. A corner where no point lies is run as a domain corner point. The points of each arc state, both output edges, are one job, and its corner passes follow it through the same pool and cache. A corner that the rule refuses rules out every box around it, and the next box is tried in a further pass. At most 4 corner passes run, and a fit whose box is not closed then misses.

A fit passes when every kept test point and every kept domain corner point lies within 5 % or 2 ps of its direct run, whichever is larger, the same bound for every class of arc, and every training point at a corner of its box meets the same bound. The worst of the first two kinds is the unseen error of the report, and the training points at box corners, which the fit has seen, are reported apart. A fit with no test point or no written domain misses. A miss is left out of the effort report and printed as a row `effort:CORNER/CELL/PIN/OUTPUT/sSTATE/EDGE` with its worst error, in ps and in % with as many decimals as keep it off the bound (a miss at 5.004 % is printed +5.004 %, never +5.0 %). Without `--pending` a miss makes `pesad effort` exit 1. With `--pending signoff/pending`, as `make models` runs it, the run exits 1 unless every miss stands in that list by its key with its measured relative error, for example `(+5.4 %)`, and unless every such row of a corner and cell that the run fitted names a miss of the run, so a row goes when its fit passes.

Beside each fitted g the report names the input of the output's stage whose change completes the conducting path of that edge: the related pin, or an inner node where the arc passes through an inner stage (o2bb2ai_2's inverted inputs; mux2i_4's select inverter where S with A0 high and A1 low moves Y; buf_8's first stage; every arc of fa_1, whose COUT and SUM are inverters of inner nodes and whose sum stage also takes the inverted carry; xnor2_1's first stage where the other input is high). For such an arc p holds the inner stages' delay, and the report says so beside it. The thesis's prediction for that driving stage is its input's gate width over its path's effective width, over the same ratio for inv_1, and it is given as seen from the stage's own input and referred to the related pin by the ratio of their gate widths.

An arc driven through an inner stage gets two fits on the same kept training points. Its output stage sees the inner node's transition, which the pin's slew hardly moves, so the delay bends below a line in h (fa_1 B to COUT fall at tt_025C_1v80 rises 47 ps per unit of h near h = 1 and 24 ps near h = 12). The straight-line fit above gives the g, p, eta and kappa that a sizer reads. The full model adds lambda / (h + h0) and fits g, p, eta and kappa together with lambda, where h0 comes from the arc's output transition at s_ref written as a line a (h + h0) through its kept training points, so no run is added. The gate judges the full model. lambda is held at 0 with a note, and the two fits are then the same, where h0 is not positive, where fewer than two loads at s_ref are kept for h0 or where the kept points hold fewer than three loads, on which the term is a line in h. build/effort/CORNER.csv gives the straight line as `g`, `p`, `eta` and `kappa`, the full model as `g_full`, `p_full`, `eta_full`, `kappa_full`, `lambda_ps` and `h0`, the full model's unseen error as `worst_error_ps` and `worst_error_pct`, the straight line's worst error over the same points as `straight_error_ps` and `straight_error_pct`, and the training points at box corners as `corner_train_points`, `corner_train_error_ps` and `corner_train_error_pct`. An arc driven from its pin has one fit, written in both sets with `lambda_ps` 0 and no `h0`.

## 5 Equivalence with the kit's Liberty

`pesad check` compares what pesad finds at switch level in each netlist it characterises with the kit's shipped Liberty, by truth table over every input vector. The check covers every cell of `[equivalence] cells` and every further cell of `[run] cells`, so no characterised netlist goes unchecked, and `--cell` narrows it to the cells named. The report and the summary line say which cells were checked. The kit files are set by `[equivalence] kit_corners`, which reads the tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 files. Only the needed cell groups are cut from each file and parsed with the liberty-parser package. Functions are compared output by output, both pesad's switch-level table and its written function. Arc groups are matched by related pin, output pin and timing_sense, and every extra or missing group is a difference. The kit writes no `when` on the timing groups of these cells, so the kit's condition of a group is the Boolean difference of its function with respect to the related pin, split by sense, and ANDed with the group's `when` where one is written. pesad's condition expression, its condition table and the side states that it simulates must each equal it.

A difference fails the check unless an entry of `[equivalence] accepted` names its cell and item with a reason, and an accepted entry that matches nothing fails it too. A missing kit file, a missing or repeated cell, a group that does not parse and a garbled function stop the check with exit 2, naming the file and, for a cell group, its line, and no report is written. The committed reports/equivalence.md is written by the command that it names.

## 6 Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. `signoff run signoff/pesad.toml` judges the written Liberty and Verilog against fresh ngspice runs and the kit's own tables. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, the one list of what is not met yet, and no release is cut while that list holds a row. `signoff/pesad.limits.toml` is a locked copy of the specification's corners and is never edited.

`pesad pending`, which CI runs before signoff, fails when a row excuses an accuracy gate rather than naming a miss. Such a row is one whose key starts with `pesad:reference`, `pesad:arcs`, `miss:reference` or `miss:paths`, or an `effort:` row whose key holds a wildcard or whose reason lacks the measured error in the form that `pesad effort` prints, `worst unseen error +39.35 ps (+5.4 %)`. A fit that misses without a measured error, because too few points lie inside its domain, therefore cannot stand on the list.

## 7 Corners

The corners come from `signoff/pesad.limits.toml`. The default run characterises four of its six corners, and CI builds and signs off all four:

| Corner | Role | Built |
|---|---|---|
| tt_025C_1v80 | reference and logical-effort unit | in `make models` and CI |
| tt_100C_1v80 | the kit's anchor for temperature | in `make models` and CI |
| ss_125C_1v60 | mission, hot | in `make models` and CI |
| ff_n55C_1v95 | mission, cold | in `make models` and CI |
| ss_100C_1v60 | kit anchor of the hot corner | no: its kit median misses, so it stands on the pending list with the kit study's figure (section 7.1) |
| ff_n40C_1v95 | kit anchor of the cold corner | no: its kit median misses, so it stands on the pending list with the kit study's figure (section 7.1) |

The device models are characterised down to -40 C, so ff_n55C_1v95 extrapolates them. Its Liberty header says so, and so does reports/effort.md beside that corner's figures.

An arc edge whose table misses at one corner is left out of that corner's Liberty by a `[[left_out]]` entry of the run configuration, with the keys `corner`, `cell`, `pin`, `output` and `edge` (the output's rise or fall). The group keeps its other edge, and a comment in it says that the edge was left out. The same arc stands in signoff/pending as `left_out:CORNER/CELL/PIN-OUTPUT/EDGE` with its measured error, and a test holds the entries and the rows to each other.

A leakage operating point that ngspice does not find (it reports that gmin and source stepping failed and falls back to a transient op) fails its job, because ngspice prints a value all the same and keeps that solution for the analyses after it. The probe's rerun loosens the Newton tolerance of the leakage points alone, from the step control's reltol of 5e-5 to ngspice's default of 1e-3, and restores it after them; at the cold corners the tight tolerance finds no point for a few states (design review K2 in doc/design_review.rst).

### 7.1 Kit study

`make kit-study`, which CI does not run, builds the nine cells at the two kit corners, once with the combined models (`kit-study.toml`, build/kit-study) and once with the kit's libs.tech/ngspice models (`kit-study-ngspice.toml`, build/kit-study-ngspice, each deck loading a whole section of that set, so a job takes about three times as long). It runs signoff on each with a configuration of its own (`signoff/kit-study.toml` with `--only reference,arcs`, `signoff/kit-study-ngspice.toml` with `--only reference`), and then `pesad report kit` writes reports/kit.md from those reports, from the last `signoff run signoff/pesad.toml` for tt_025C_1v80 and tt_100C_1v80, and from the refinement records of the builds. A signoff verdict of FAIL there is the study's finding and does not stop the target; a report that is missing or unreadable stops `pesad report kit`. Its last run, at the commit that reports/kit.md names, took 1386 s of one core for both corners with the combined models and 3968 s with libs.tech/ngspice (the jobs' seconds in runs/cost.json of the two builds), and found the kit's ss and ff tables within the 10 % median only with the libs.tech/ngspice models (reports/kit.md); a written corner uses the combined models that signoff simulates with, so the two kit corners stay out of the written library.

## 8 Re-sized cells

A re-sized cell is a copy of a kit cell's netlist with new widths or lengths, under the kit's name or a name of its own. pesad compares the merged devices of every netlist it reads with the kit's plain netlist of the same name, pairing devices by kind, gate and channel nets (the kit's `#` net suffix dropped) and comparing width times fingers times `m`, and length. A netlist that differs there, or whose name the kit lacks, is re-sized, and it needs a `[cell.NAME]` table with the keys below. Each command refuses a re-sized cell without an area, or with a `from` that the kit lacks, with exit 2 before any simulation, naming the cell and the key.

| Key of `[cell.NAME]` | Meaning |
|---|---|
| `from` | the kit cell it was sized from, which `pesad check` compares it with; a re-sized cell under the kit's name defaults to that name |
| `area_um2` | its area, as a number |
| `lef` | a LEF file with a `MACRO NAME` whose `SIZE` gives its area, instead of `area_um2` |
| `ports` | a table of its own port names to those of `from`, needed only when the ports match neither by name nor by position on the `.subckt` line |
| `netlist` | its netlist file, instead of the `[run] netlists` template |

A re-sized cell is written with its own area, and its Liberty entry opens with a comment that names the `from` cell, why it counts as re-sized and where its area came from. `pesad check` compares its function, arc groups, senses and conditions with the `from` cell's group in the kit's Liberty, seen under the re-sized cell's port names, and its report says so.

The steps below re-size a21oi_1 to twice its widths under a name of its own, from a clone on which `make models` has run. The first writes the netlist from the kit's, the second a configuration of its own with its own build folder, so the default run stays as it was.

```
mkdir -p cells
awk '/^.subckt sky130_fd_sc_hd__a21oi_1 /,/^.ends/' \
    "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
  | sed -e 's/sky130_fd_sc_hd__a21oi_1/space_a21oi_2x/' \
        -e 's/w=650000u/w=1.3e+06u/' -e 's/w=1e+06u/w=2e+06u/' > cells/space_a21oi_2x.spice

cat > resize.toml <<'END'
[run]
cells = ["sky130_fd_sc_hd__inv_1", "space_a21oi_2x"]
corners = ["tt_025C_1v80"]
build = "build_resize"

[cell.space_a21oi_2x]
from = "sky130_fd_sc_hd__a21oi_1"
area_um2 = 7.5072
netlist = "cells/space_a21oi_2x.spice"
END

.venv/bin/pesad check --config resize.toml
.venv/bin/pesad characterise --config resize.toml
.venv/bin/pesad effort --config resize.toml
```

The Liberty is then build_resize/lib/tt_025C_1v80/pesad_tt_025C_1v80.lib and the effort report build_resize/effort/effort.md. inv_1 stands in the cells because the effort model takes tau and s_ref from it. The netlist here keeps the kit's `.subckt` ports, and a copy whose ports are renamed (IN1, IN2, IN3 and OUT for A1, A2, B1 and Y) is matched by their position.

## 9 Drive-strength steps and the LP-paper fit

`pesad steps` measures what an LP sizer trades when it swaps one size of a function for its neighbour (the LP-sizing paper, section 2.1). The families are the lists of `[steps] families` in `pesad.toml`: a21oi, o2bb2ai, mux2i, fa and xnor2 at sizes 1, 2 and 4, and buf and inv at 1, 2, 4, 6, 8, 12 and 16, each with its one member of the written library. The 22 sizes outside it are extracted by `make extract`, checked by `pesad check` against the kit's Liberty, and get the probe phase and the sweep only, no timing grid and no effort points. Every member must have the same outputs, arc states and senses, or the run stops naming the member and the arc, and a member whose netlist is missing stops it naming the file.

The sweep runs every arc state and both output edges of every member at s_ref, one edge a transient from the operating point, as the main phase does (build/runs/CORNER/CELL/steps/OUTPUT/sN/). tau and s_ref come from `pesad effort`'s result at that corner, so the effort run comes first. Each pair of neighbouring sizes runs 1/8, 1/4, 1/2 and 1 times the smaller member's load limit, each load capped at both members' limits, and each family runs the same fractions of its smallest member's limit on every member, which the LP-paper fit needs; loads that two sets share run once. build/steps/CORNER.csv gives, per pair, arc state, edge and load, both delays and the delay step, the load at which that arc state and edge's delay step changes sign (interpolated between the pair's loads) or `keeps`, both internal energies per transition and their step, the step in mean leakage and the step in the related pin's C_in V squared. `--report` writes the steps report (reports/steps.md, one table a corner) and `--lp-report` the LP-fit report (reports/lp_fit.md): delay against the drive strength x fitted as a + b x by least squares at each family-set load, with the written member's full effort model scaled to each size by the effective width of its output stage in the state after the edge (conducting devices, series widths as conductances and parallel branches added), and a point outside the written member's domain counted as outside. The LP-fit report is a comparison and gates nothing.

`make models` runs the sweep at tt_025C_1v80 and at the two mission corners, ss_125C_1v60 and ff_n55C_1v95, as CI does: with them `.ci/run` stays within its 30-minute line with 8 workers and its 2-worker goal on the host of the clean-clone runs that reports/cost.md names. reports/steps.md and reports/lp_fit.md are written after such a build by `pesad steps` with `--report` and `--lp-report` on the same corners, which takes every job from the build's cache, and each names its command. Every figure of ff_n55C_1v95 in those reports and in its CSV states that -55 C extrapolates the device models.

### 9.1 The stack-length fault

The specification's one fault is a copy of a21oi_1 whose A2 nfet of the A1 and A2 series stack, the one at VGND, is twice as long. `signoff/pesad.toml` lists it as a `[[fault]]`, so every `signoff run` applies it in a copy of the project and its build: tests/faults/double_stack_length.py finds the device by its gate, its nets and its type in build/extracted (the kit netlist and the extraction number devices differently), refuses a netlist with no such device, two of them or a length other than 0.15 um, doubles the length, gives the re-sized cell the kit's area from the kit's LEF in the copy's `pesad.toml`, and reruns `pesad characterise --cell sky130_fd_sc_hd__a21oi_1 --corner tt_025C_1v80`. signoff then requires its arcs check to fail on a21oi_1's A2 to Y fall. `make fault-report` builds the same fault in build/fault and writes reports/fault.md, which sets the faulty tables beside signoff's ngspice figures of the last clean run.

## 10 Documents

The design is described in `doc/`, whose `design_review.rst` lists each finding of the design review with its fix and the test or run that covers it. The references are the sizing thesis (CMOS delay-path transistor sizing by constant fanout, 1987) and the LP-sizing paper (Linear Programming for Sizing, Vth and Vdd Assignment, 2005).

## 11 Licence

pesad is free software under the GNU General Public License, version 3 or any later version (GPL-3.0-or-later), whose text is in `COPYING`. It imports liberty-parser, which is under the same licence.
