# CI budget

CI must finish within 60 minutes on 2 cores. The budget below is the plan's. The measured column comes from one run of `.ci/run` at commit a76d018 in a fresh clone, started as `env -i HOME=$(mktemp -d) PATH=$PATH taskset -c 0,1 bash .ci/run` on this session's machine, where the pool sized itself to 2 workers from the affinity mask, while no other run of ours used the other six cores. The figures are the elapsed seconds that `tests/run.sh` printed for each of its stages. The clone had no `build/` folder, so every ngspice run was made afresh.

| stage | `tests/run.sh` stage | budget on 2 cores | measured |
|---|---|---|---|
| install | install | 3 min | 28 s |
| unit tests (pytest) | unit tests | 3 min | 264 s |
| arc list of the committed library | arc list | none of its own | 2 s |
| extraction of the sample cells | characterisation (`nodeshift run`) | 1 min | inside the next row |
| characterisation of dlxtp_1 and sdfxtp_1 at tt, with holdout | characterisation, holdout check | 22 min | 442 s and 2 s |
| dictionary playback of 26 dlxtp_1 and 8 sdfxtp_1 entries, with the shifts of one entry per cell | dictionary check, dictionary playback | 6 min | 41 s and 382 s (423 s) |
| proof on the committed library and variant, Yosys map | not built yet | 5 min | |
| signoff run of both configurations, with faults | signoff seq_sample, extraction of the library, signoff seq_library | 8 min | 327 s, 7 s and 51 s (385 s) |
| total | | 48 min (limit 60) | 1547 s |

The unit tests and the dictionary stage are over their shares and stand on `signoff/pending`. The signoff stage fits its 8 minutes in this run. Every stage ran faster than in the CI runs of earlier sessions (2279 s in all at 35925d4, with 975 s of characterisation and 593 s of signoff, and 2605 s at 270320f), which were made on another machine, so the two sets of figures compare poorly. The unit tests run under pytest-xdist with one worker per core and each test file on one worker. They now hold a second simulation of the delay shifts (`tests/test_shift_figures.py`, the Liberty decks of both cells on the RC view with a bridge) as well as the runs of the RC view of `tests/test_dictionary_runs.py`. The fault `d_scd_swapped` is the longest part of the signoff stage, because it characterises the D tables of sdfxtp_1 again, both side states, in the planted copy and bisects their holdout points afresh; `bridge_terminals_moved` plays back the 13 bridges of the fixed list in the planted copy. The library configuration judges the six committed cells at tt. ss_100C_1v60 and ff_n40C_1v95 are characterised but left out of `lib/` for their kit median error, so the configuration gives them no lib and judges nothing there; judging both in a tree that held them took 67 s for the three corners together on 8 cores (`signoff run signoff/seq_library.toml` at 07f143b).

The dictionary stage checks the committed defect-free rows against fresh runs (`nodeshift dictionary check`, both cells, 41 s) and plays back the fixed list of `dictionary/playback.toml` alone, one deck each, with the delay shifts of dlxtp_1 O_R111_L and sdfxtp_1 O_R244_H (382 s). Every listed entry agrees, so the list names no miss.

## Dictionary stage with delay shifts

Before the CI list gained shifts, one shift playback of each cell was timed from an empty run cache on two cores (`python benchmarks/shift_trial.py --workers 2 dlxtp_1=O_R111_L sdfxtp_1=O_R244_H` at commit 85b8775, pinned to two cores while a CI run used two others, `reports/shift_trial.md`). It runs the entry alone in the same lock-step rounds as the defect-free cell alone, as `nodeshift dictionary playback` does.

| cell | entry | seconds | transients |
|---|---|---|---|
| dlxtp_1 | O_R111_L | 89 | 23 |
| sdfxtp_1 | O_R244_H | 74 | 21 |

Each further entry of a cell adds one lone deck to each round, which two workers run beside the defect-free deck, so a second entry per cell would add about as much again. The stage without shifts had taken 403 s and 522 s in the last two CI runs of earlier sessions against its 6 minutes, so the list holds the least that plays shifts back at all, one working open per cell, and the stage was expected near 570 to 690 s from those runs. It took 423 s in the run above. Opens are chosen so that the planted bridge fault, which plays back the bridges of the list, runs no shift decks.

## Clock gates in the dictionary stage

The dictionary stage now checks the defect-free rows of dlclkp_1 and sdlclkp_2 as well, and the CI list gained 10 dlclkp_1 and 8 sdlclkp_2 entries, with the delay shifts of dlclkp_1 O_R144_L and sdlclkp_2 O_R197_L. Each clock gate's part of the list was played back alone on 2 workers from an empty run cache, with `nodeshift dictionary playback --workers 2 --list` on a file that held only that part, in a fresh clone at the commit named.

| cell | entries | shifts of | commit | seconds | machine |
|---|---|---|---|---|---|
| dlclkp_1 | 10 | O_R144_L | bed9806 | 188 | a shift run of 8 workers shared the 8 cores |
| sdlclkp_2 | 8 | O_R197_L | aca5d83 | 195 | no other run |

Every entry agreed. Most of each run is the shift playback, whose rounds run one after another with two decks each, so the list holds one shift entry per clock gate and no more. The two add about 380 s to the 423 s of the stage in the run above, and the stage stays over its 6 minutes on `signoff/pending`.

## Characterisation stage from one trial deck

The constraint method samples every side state of a table, so its cost was recomputed before the CI run from timed decks at the chosen steps (20 ps for flip-flops, 10 ps for latches). `python benchmarks/trial_deck.py --workers 2` at commit 15c8be3 with the fits of the full run timed one constraint trial deck at the kit grid's corners and centre and one delay deck per cell, and multiplied them by the transient counts of `report.json`:

| cell | trial deck (s) | delay deck (s) | constraint transients | delay transients | estimate on 2 workers (s) |
|---|---|---|---|---|---|
| sdfxtp_1 | 0.159 | 1.446 | 4920 | 29 | 412 |
| dlxtp_1 | 0.126 | 0.289 | 839 | 48 | 60 |

The estimate of 472 s leaves out the holdout bisections, the pulse-width, capacitance, leakage and side-state runs and the surrogate fits, which all run in the same stage. The stage took 1016 s in the CI run at commit eb7f4fa, 983 s at db84af1, 1061 s at b67002c, 923 s at 17ef6ef, 950 s at eb8246f, 799 s at 3c2dc7a, 975 s at 35925d4 and 442 s in the one above, within its 22 minutes, so CI still characterises both sample cells whole and no smaller sample was needed. The state of a flip-flop trial is loaded with the kit's fastest edges, which halved the trial deck at a 0.5 ns slew (0.31 s before, from a one-off timing script on the deck of commit 15c8be3).

## Rebuild

The committed Liberty files of tt_025C_1v80 were written by `nodeshift run --corner tt_025C_1v80 --workers 3 --regrid` and `nodeshift liberty --corner tt_025C_1v80 --committed` at commit f8ce6ce in a clean work tree. dlclkp_1 was characterised again and its holdout points bisected again from the run cache by `nodeshift characterise --corner tt_025C_1v80 --workers 4 --regrid dlclkp_1` and `nodeshift holdout --corner tt_025C_1v80 --workers 4 dlclkp_1` at the same commit, because its grid file had been replaced by the committed one after the run and no longer matched the run's holdout; its tables are unchanged. Since 5d0b55b a side state whose refined pool runs out before the stop rule holds samples up to 16 points of that pool refined once more, by predicted error, so every constraint table with such a side moved, by up to +7.8 ps (sedfxtp_1 D hold_rising fall_constraint) and -7.1 ps (sdfxtp_1 SCD hold_rising fall_constraint). sdlclkp_2 carries its GATE hold again. All grid files at the three corners were decided anew by those runs, which moved dfrtp_4's RESET_B to Q clear tables onto a new grid too (cell_fall by up to -4.7 ps), though delay sampling did not change. CI rebuilds sdfxtp_1 and dlxtp_1 with 2 workers from the committed grids, and signoff's `[[rebuilt]]` check compares both with these files.
