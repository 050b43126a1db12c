# nodeshift

nodeshift characterises the sequential cells of sky130_fd_sc_hd from their layout. Magic extracts each cell from the kit's `.mag`, ngspice simulates the extracted netlist with the combined sky130 model library, and a surrogate model fitted to a sparse set of runs is sampled on the kit's own index grids. The timing view is one Liberty file per cell and corner. The test view, a defect dictionary per cell with the detecting sequences, the supply current and the delay shift of every bridge and open, is built from the same extraction. Every number in both views comes from our own ngspice runs.

The cells built so far are the six of the specification: the scan flip-flops sdfxtp_1 and sedfxtp_1, the flip-flop with reset dfrtp_4, the latch dlxtp_1 and the clock gates dlclkp_1 and sdlclkp_2 (all sky130_fd_sc_hd). `lib/` holds them at tt_025C_1v80. They are characterised at ss_100C_1v60 and ff_n40C_1v95 too, and those grids are committed, but both corners are left out of `lib/`, because signoff puts their median error against the kit's tables over 10% (12.9% and 14.8%, `signoff run signoff/seq_library.toml` at f8ce6ce on a tree that held both, in `reports/characterisation.md`). `reports/kit_offset.md` (`python benchmarks/kit_offset.py` at 453dc2b) shows much of that gap on a plain kit inverter. An arc that missed its bound is left out of its file and stands on `signoff/pending` with its measured error, and so does the rest of the specification (the defect dictionary among it).

## Requirements

- Python 3.11 or later, with `venv`.
- The sky130A kit of open_pdks under `$PDK_ROOT`.
- Magic, ngspice (with `libngspice`), OpenSTA (`sta`) and Yosys on the PATH.
- `signoff`, the machine's sign-off command. The project cannot be signed off without it.

## Running

The main job installs the package and runs every step (kit, extract, characterise with holdout, liberty) for the cells built so far, at tt_025C_1v80 unless `--corner` names others:

```
python3 -m venv .venv && .venv/bin/pip install . && .venv/bin/nodeshift run
.venv/bin/nodeshift run --corner tt_025C_1v80 --corner ss_100C_1v60 --corner ff_n40C_1v95
```

The Liberty files are written to `build/lib/CORNER/`, and each corner's wall time, transients and deck loads to `build/fit/CORNER/run.json`. Single steps are subcommands (`nodeshift extract`, `nodeshift characterise`, `nodeshift holdout`, ...), and `nodeshift --help` lists them. `nodeshift run --regrid` decides the densified index vectors anew and writes `grids/`, which the committed library was built with.

## Code

`nodeshift/characterise.py` runs every table of one cell at one corner. Each table kind has a module of its own, and they all share one `CellContext` (`nodeshift/context.py`), which holds the cell, the kit, the bench, the ngspice service, the grids, the maximum step of constraint decks and the count of runs per table.

| module | tables |
|---|---|
| `nodeshift/delays.py` | cell_rise, cell_fall, rise_transition and fall_transition of every delay arc, one sampled surface per side state, the slowest written, and internal power in the state slowest at the grid centre |
| `nodeshift/constraint_tables.py` | setup, hold, recovery and removal, one sampled surface per side state, the worst written, and a clock gate's trials each after a CLK pulse with the enables at their levels; a side whose refined grid runs out before the stop rule holds samples up to 16 more points of that grid refined once more, by predicted error |
| `nodeshift/pulses.py` | min_pulse_width of clock and enable pins, and of a clear's asserting pulse |
| `nodeshift/pins.py` | pin capacitance, input energy and leakage. Pin capacitance is the charge of a full swing at the middle slew of the kit's power index, in the first state in which the pin does not move the output, with the other inputs low where that serves. Where that state deselects the pin, the selected pin draws more (sedfxtp_1 D is taken with DE low, 1.44 fF rising and 1.48 fF falling in `lib/`, whose tt_025C_1v80 fits are `nodeshift run --corner tt_025C_1v80 --workers 3 --regrid` at f8ce6ce). Leakage is simulated at ngspice's default `gmin` (1e-12 S), so leakage_power includes the simulator's own current and overstates the devices' leakage (see the IDDQ note under Defect dictionary): dlxtp_1 reads 34 to 40 pW in `lib/`, where its defect-free IDDQ at `gmin` 1e-15 in the dictionary is 3.2 to 6.9 pA (5.8 to 12.4 pW at 1.8 V, `nodeshift dictionary --workers 2 dlxtp_1` at 59e49ee) |

Constraint trials load the output with the smallest load of the kit's delay grid (0.0005 pF in all six cells at all three corners). A flip-flop trial stores its value with a CLK pulse at the kit's fastest slew (0.01 ns) and sets the other inputs at least two gaps (2 ns) ahead of the timed CLK edge. For setup and recovery the constrained pin takes its level before the edge with them. For hold and removal it takes that level one gap (1 ns) later and holds it for at least one gap before it moves, so these values include that settling. A check with another load or input history runs another trial and can read other values.

The trial rules and bisection are in `nodeshift/constraints.py`, the decks in `nodeshift/bench.py`. The command line (`nodeshift/cli.py`) is the top of the package, and no module imports it.

## Runs and their files

Each step records the run that made its output: the command, the commit, and whether the tree was clean, which means no change outside the folders that nodeshift writes (`lib/`, `grids/`, `reports/` and the generated notes in `doc/`). `result.json` and `report.json` in `build/fit/CORNER/CELL/` carry it as `run`, `holdout.csv` in the lines above its columns, and the Liberty header names the writer's run, the fits' run and the holdout's run.

The holdout file also holds the SHA-256 digests of the `result.json` and the grid file that it judged. `nodeshift liberty` and `nodeshift holdout --check` refuse a holdout whose digests differ from the files on disk, and one that has no rows for a written table (pulse widths excepted). A holdout or characterisation that starts removes the old files first, so a failed run leaves none behind.

`nodeshift report` writes `reports/characterisation.md` from the fits, the holdout, the Liberty files in `build/lib/` and signoff's `report.json`. It refuses figures from more than one commit, from a tree with uncommitted changes or from outside a git checkout, and a signoff report older than the Liberty files it judged. The committed report is therefore made by committing the sources first and then running, at that commit:

```
nodeshift run --corner tt_025C_1v80 --corner ss_100C_1v60 --corner ff_n40C_1v95   # --regrid decides grids/ anew
nodeshift liberty --committed --corner tt_025C_1v80    # and each other corner
nodeshift step-study --corner tt_025C_1v80             # ss and ff with --out reports/step_study_CORNER.md
signoff run signoff/seq_library.toml
nodeshift report --lib-root lib --signoff-report build/signoff/seq_library/report.json \
    --signoff-command "signoff run signoff/seq_library.toml" \
    --step-study doc/step_study.json --step-study reports/step_study_ss_100C_1v60.json \
    --step-study reports/step_study_ff_n40C_1v95.json
```

For that signoff run, the `[[corner]]` entries of the corners left out of `lib/` are given their `lib/` paths, and the change is undone before the report, which needs a clean tree.

The report opens with the full run: each corner's wall time, transients and deck loads as `nodeshift run` recorded them in `build/fit/CORNER/run.json`, which is written only when every cell of the corner is done.

## Defect dictionary

`nodeshift dictionary CELL...` writes the cell-aware defect dictionary of dlxtp_1, sdfxtp_1, dlclkp_1 and sdlclkp_2 at tt_025C_1v80 into `dictionary/CORNER/CELL.csv` and `.json`, which are committed. The defects come from the RC view and its sites file (`nodeshift extract`): a 1 ohm bridge between the two fragments of every coupled net pair, and an open at every resistor, which is replaced by 1e15 ohm and simulated twice with its floating fragment started low and high by `.ic`. An open that leaves a transistor gate undriven reads levels that follow the simulator's integration of its charge, so its detecting set holds for the dictionary's own deck. The input sequences (`nodeshift/sequences.py`) are taken from the cell description and its logic model. The full set is exhaustive over the stored state and the other inputs, strobes in both clock phases and changes the inputs while the clock is high. In a clock gate the stored state is the enable latch's, each enable vector (GATE, and SCE for sdlclkp_2) is applied while CLK is low, and GCLK is strobed with CLK high and with CLK low. The enables then change while CLK is high, where the latch must hold, so a defect that leaves it open shows on GCLK. The stuck-at set is chosen from it greedily to detect every single stuck-at fault on the cell's pins.

The sequences run back to back in one transient. Each strobe ends a static hold of 100 us, and the output is read there (1 above 0.7 VDD, 0 below 0.3 VDD, X between), while IDDQ is averaged over the last 20 us from every source at VDD (VPWR, VPB and each input held high). The deck runs at `gmin` and `abstol` of 1e-15, because at ngspice's defaults the simulator's own current was three quarters of the defect-free IDDQ, and at a charge tolerance (`chgtol`) of 1e-16 C, because ngspice's default let a floating fragment of 1 fF take millivolts of step error. It takes a time point every microsecond inside the IDDQ window, and each load has a 1e15 ohm leak, so that an output cut off by an open keeps a DC path. Defects are simulated eight copies to a deck, each copy with its own sources, and copy 0 of every batch is the defect-free cell. Every copy starts from the defect-free operating point by `.nodeset` (an open's floating fragment from its `.ic`), so that a batch and a lone run start alike. A run whose operating point needs source stepping after failed gmin stepping is refused before its transient, the defects of such a batch run alone, and a lone run that is refused stands as unsimulated.

A strobe is static when no output's slope over the IDDQ window would carry it across the threshold it heads for within 1 ms, and IDDQ changes by less than 2% between the window's first and last fifth. Every defect-free strobe must be static. A defect is detected by voltage where a static strobe reads the opposite of the defect-free 0 or 1, and by current where no sequence detects it and its IDDQ at a static strobe exceeds ten times the defect-free worst state. IDDQ is the current of a static state, and a moving strobe's current can change by 2% within its own window, so a moving strobe that reads another value or draws over that threshold is a possible detection only. The dictionary records every moving strobe with its reason. An open counts as detected only if it is detected from both start values. A run that reaches ten times the defect-free run's time points stops there. The defects of such a batch run alone, and one that still reaches the limit stands as unsimulated, with the strobes it reached marked moving.

```
nodeshift dictionary dlxtp_1 dlclkp_1         # build, then commit dictionary/
nodeshift dictionary check                     # defect-free row against a fresh run, and every control copy
nodeshift dictionary playback sdfxtp_1         # every entry alone in a deck of its own
nodeshift dictionary playback --list dictionary/playback.toml
nodeshift dictionary report dlxtp_1 sdfxtp_1  # reports/dictionary.md from the dictionaries, playbacks and causes
nodeshift dictionary shifts dlxtp_1 sdfxtp_1   # delay shifts of the working rows, in place
nodeshift dictionary coverage                  # reports/coverage.md and reports/delay_shift.png
```

Playback compares the detecting set and the moving strobes exactly, and IDDQ within 2% at every strobe that is static in both. CI plays back the fixed list in `dictionary/playback.toml` against the committed dictionary. Entries that disagree stay on the list under `misses`, stand on `signoff/pending`, and fail the playback only when they start to agree. `reports/dictionary.md` gives the coverage of dlxtp_1 and sdfxtp_1, their moving strobes and the playback of every entry, and `reports/dictionary_clock_gates.md` gives the same for dlclkp_1 and sdlclkp_2 (`nodeshift dictionary report --out reports/dictionary_clock_gates.md dlclkp_1 sdlclkp_2`). The report reads the playback records in `build/dict/`, which are not committed, and those of the first two cells were not kept, so the clock gates have a report of their own. Each entry that disagrees, and each unsimulated one, needs its cause in `dictionary/causes.toml`, labelled by reading the entry and its playback, or the report is not written. Every deck runs in a new ngspice worker, because each deck that one instance loads takes longer than the one before. The dictionaries of sedfxtp_1 and dfrtp_4 are not built yet and stand on `signoff/pending`.

### Delay shifts

`nodeshift dictionary shifts CELL...` adds the delay shift of every working row to the committed dictionary, in place. A row works logically when its levels equal the defect-free levels at every strobe, and every other row gets no shift and says why (the first strobe that reads another level, an X, or that the row is unsimulated). Shifts are taken at the dictionary's reference point (the third slew index and the fourth load index of the kit grid) against the defect-free RC view alone, and they are positive where the defective cell is slower.

| cell | delays | setup |
|---|---|---|
| sdfxtp_1 | CLK to Q, Q rising and falling | D to CLK rising, D rising and falling, SCD and SCE low |
| dlxtp_1 | GATE to Q and D to Q, Q rising and falling | D to GATE falling, D rising and falling |
| dlclkp_1 | CLK to GCLK, GCLK rising and falling | GATE to CLK rising, enabling (GATE rising) and disabling (GATE falling) |
| sdlclkp_2 | CLK to GCLK, GCLK rising and falling | GATE to CLK rising with SCE low and SCE to CLK rising with GATE low, each enabling and disabling |

The shift decks (`nodeshift/decks/shifts.sp.j2`) hold up to eight copies with the dictionary's simulator options, the defect-free cell as copy 0, and each copy has its own data source. A flip-flop deck loads 0, times a rising D against a CLK rise, loads 1 and times a falling D. A latch deck times GATE to Q in both directions, with D moved a whole slot ahead, then a rising and a falling D against GATE falling. A clock-gate deck pulses CLK with every enable low, then for each enable in turn times an enabling edge against a CLK rise and a disabling edge against a later one, each enable moving no earlier than a slot after the CLK fall before it. Every trial after the first follows a CLK pulse of its own, with the enables as the last edge left them, because a trial's GCLK delay depended on whether GCLK had pulsed in the cycle before, which made the SCE setups of sdlclkp_2 depend on the search path of the GATE edges. CLK to GCLK falling is timed at the CLK fall after GATE's enabling edge. The clock-gate rules are the Liberty's: the enabling trial passes where GCLK gives a full pulse within the pushout of its relaxed CLK to GCLK delay, and the disabling trial where GCLK stays within 10% of VDD of ground for the whole CLK high phase. A disabling edge times no output edge, so it has no relaxed delay and its search starts at once from the defect-free setup. The delay of each copy is its relaxed delay, with the data edge at the defect-free distance first and then at its own (both ramps and three of its own delays, at least 3 ns), doubled until the pair agrees within 1 ps, up to 12 ns. Where no pair agrees by 12 ns, the delay of the last pair's farther run (24 ns from a 3 ns start) is written with a note that gives every pair, as for dlclkp_1 O_R41_L and O_R41_H CLK_GCLK_rise (371.9, 337.1, 311.2 and 291.4 ps at 3, 6, 12 and 24 ns, `nodeshift dictionary shifts --workers 6 dlclkp_1` at 7feb205). Such a shift depends on the data distance and is not the defect's alone. The setup is found by the Liberty's pass rule (10% pushout of the relaxed delay) and bisection, searching outward from the defect-free setup, and every copy of every batch runs its next trial in the same round of decks. The first runs of the defect-free cell alone set each timed edge's bound to ten times its delay. An output that has not crossed 50% within it is recorded as too slow to measure, with the bound, a setup that fails at 12 ns is recorded as longer than that (an outward step past 12 ns runs the trial at 12 ns), and any other search that does not bracket is an error of the row, named with its reason. The control copy of every batch must time its edges within 0.5 ps of the defect-free cell alone, or nothing is written. The step of the shift decks is that of the constraint decks of the same cell kind. An open is started at its own value by `.ic` as in the dictionary, except where its fragment holds a port (a supply net that stays whole through another path), which no source leaves floating: there the copy starts from its operating point alone, because an `.ic` against the port's source stalled the first time step (dlxtp_1 O_R16_H in `nodeshift dictionary shifts dlxtp_1` at commit 583fc4b). An open's fragment drifts from its start value as the deck runs, so an open's shift holds for this deck's timeline.

Playback runs the shifts of each named working entry alone, with the stored decks and search starts, in the same rounds as the defect-free cell alone, and compares them with the entry within 2 ps or 5% of the shift, the larger. The defect-free figures must agree with the stored ones within the same bound. `dictionary/playback.toml` names under `shifts` the working entries of the CI list whose shifts CI plays back.

`nodeshift dictionary coverage` writes `reports/coverage.md` and its histogram `reports/delay_shift.png` from the dictionaries with their shifts: the shares detected by the stuck-at set by voltage, by the full set by voltage and by the full set with current, the undetected defects by name, and the shifts binned per kind, of every working row and of those that no sequence detects by voltage. `nodeshift report` stays the report of the characterisation runs, because its inputs are those runs.

## Measuring the method

Seven commands measure the method itself:

- `nodeshift step-study` bisects one constraint and one pulse-width point per cell at several time steps and writes `doc/step_study.md` and `.json`, from which the step per cell kind is taken.
- `nodeshift families` refits every constraint table side in each axis warp and model family and writes `doc/constraint_families.md`.
- `python benchmarks/trial_deck.py` times one constraint trial deck and one delay deck per cell and recomputes the CI characterisation time from the run's transient counts.
- `python benchmarks/kit_offset.py` simulates the kit's own inv_1 netlist with the combined models at one grid point of the kit's tables at each corner and writes `reports/kit_offset.md`: how far the kit's tables lie from those models before any extraction or fitting of ours.
- `python benchmarks/dictionary_batch.py` times one defect batch of each size given per cell and reads the worker's peak size (`reports/dictionary_batch.md`, with `--sizes 1,4,8`).
- `python benchmarks/dictionary_hold.py` runs one defect batch with longer static holds before each strobe and counts the strobes that are still moving (`reports/dictionary_hold.md`, with `--out`).
- `python benchmarks/shift_trial.py CELL=DEFECT...` plays back the delay shifts of one working entry per cell from an empty run cache, as CI does, and gives the seconds and transients of each (`reports/shift_trial.md`, with `--out`).

## Clock gates in OpenSTA

`sta/clock_gating.tcl` links a netlist of one clock gate (`designs/clock_gate.v`, a dlclkp_1 and an sdlclkp_2 module) against our Liberty files and reports the paths that end at the gate's GATE and SCE pins. OpenSTA names their endpoint a clock gating check, with the library setup and hold times, only because the cell carries `clock_gating_integrated_cell`. `sta` takes no script arguments, so a caller sets `liberty_files` and `top` and then sources the script, as `tests/test_sta.py` does on the committed files.

## Tests

The tests install the package with its test dependencies into `.venv`, run the unit tests, then characterise the sample cells, check the holdout, check the committed dictionaries and play back the fixed list of entries, run `signoff run signoff/seq_sample.toml` on the fresh build and `signoff run signoff/seq_library.toml` on the committed library:

```
bash tests/run.sh
```

The unit tests run under pytest-xdist, one worker per core that the process may use, each test file on one worker. After them, `nodeshift arc-check` compares every committed file in `lib/` with its cell description. An arc that the description calls for and the file lacks must stand on `signoff/pending` under its `arc:` key, and every `arc:` row must name an arc that its file lacks.

`tests/test_written_rows.py` times single written values against direct runs on the C view, each in a side state that a timing tool applies the table in. A row that the committed files still miss is listed there with its cause, and fails the tests only once it passes.

`.ci/run` installs any missing Debian package and then runs the same command. Each stage prints its elapsed time.

## Sign-off

The library is judged by `signoff`, configured in two files, each with its locked limits beside it (`signoff/NAME.limits.toml`). `signoff/seq_sample.toml` judges the Liberty files of the two sample cells that CI has just built, and `signoff/seq_library.toml` judges the committed library in `lib/`, all six cells at every corner that `lib/` holds. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed is on `signoff/pending`, and no accuracy check (kit median error, holdout, timed paths) may ever stand there. The files in `lib/` and `grids/` are generated by `nodeshift run` and committed, and the `[[rebuilt]]` entries require a fresh build to reproduce them. The planted faults of the sample configuration are patches in `tests/faults/`, and the one that moves every bridge to another node pair must make the playback of the fixed list disagree with the committed dictionary.
