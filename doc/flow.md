# Flow times

CI runs `.ci/run`, which finds a Python of 3.11 or newer and calls `make check`. On a fresh clone, `make` first creates `.venv` and installs the package into it. `make check` then runs the tests, netlists both cells with xschem, draws both layouts with Magic, runs the licon check on both layouts, rebuilds the characterisation tables with `khn characterise`, extracts both cells with `signoff extract` and writes the wiring on G with `khn wiring` (`make wiring`, a few seconds), and runs `signoff run signoff/khn.toml`. The crossings (`make crossings`) are not part of CI. The budget for the whole of `.ci/run` is 45 minutes on 2 cores.

## Whole CI run on 2 cores

The times below come from one run of `.ci/run` on a fresh clone of commit 8bf4f72, on 23 December 2026, started as `taskset -c 0,1 env -i PATH=... PDK_ROOT=/opt/pdk HOME=(an empty folder) CI=true bash .ci/run` on an AMD EPYC host. The machine's other cores were idle. The step times are the ones that `.ci/run` prints, and the times inside `make check` are the ones that pytest, `khn characterise`, `khn predict` and `signoff` print in the same log.

| step | time |
| --- | --- |
| machine, system packages, EDA tools | 0 s |
| Python environment (`make venv`: fresh `.venv`, `pip install -e '.[test]'`) | 25 s |
| `make check` | 936 s |
| whole `.ci/run` (sum of its step times) | 961 s |

Inside `make check`, pytest took 328 s for 544 tests (one of them the listed miss of the hand sizing's tuning range, which pytest marks as an expected failure). The ngspice runs of `tests/test_lpf.py`, the fresh runs of `tests/test_tables.py`, the proof test (its decks at three corners, run twice, the filter THD transient and the loaded extracted cell at two corners, 11.2 s and 7.4 s), the supply branch test, the capacitor characterisation in three host settings and one run of `khn characterise` for the junction tables alone take most of it. `khn predict` then took 44 s at the five corners, against 93 s in the CI run of commit 15dc89c, because the FVF's X, Y and Ibf are now solved once for each corner and supply and kept, instead of again at every operating point. The full characterisation (`make tables`, 127 ngspice runs over the 2 cores, for the five corners of the specification and tt at -40 C and 85 C) took 409 s. The sign-off reported these check times, which overlap because `signoff` runs its checks side by side:

| check | time |
| --- | --- |
| lock | N/A in a clone with no `../shared/lock` beside it |
| rebuilt (43 tables against `data/tables` and the wiring figure against `data/wiring`) | 0 s |
| drc (KLayout deck and Magic, both cells) | 5 s |
| lvs (both cells) | 2 s |
| pex (both cells, with wire resistance) | 3 s |
| spec (`lpf` bench at the five corners on the extracted netlist) | 56 s |
| faults (four planted layout faults and four patches of the tool, `rg_slope_flip`, `area_reach`, `drive_branch` and `filter_thd_bp_sum`, whose tests run on a clean and on a patched copy) | 92 s |

The five decks of the `lpf` bench ran two at a time on the 2 cores and took 15 s (tt), 13 s (ss_cold), 13 s (ff_hot), 14 s (ss_hot) and 27 s (fs_hot) from their deck files to the end of their logs. With the default solver and G already loaded as LPF-2's is, they took 29 s, 50 s, 27 s, 26 s and 27 s (CI run of commit a1f3495), and 31 s, 43 s, 29 s, 32 s and 31 s before the load (CI run of commit 15dc89c). The bench runs every analysis on KLU (guide Low-pass cell and pseudo-resistor, section Simulator options). The CI run of commit 1e878f9, which kept the probe alive in the transients, failed: the decks at two corners had not finished after the sign-off's 30-minute time-out, and `make check` took 2843 s. The whole `.ci/run` at 961 s is well inside the 45 minutes on 2 cores.

In the characterisation of the CI run of commit 99a384f, the device runs took 5.1 to 8.0 s each on one core (4.3 to 4.8 s in the CI run of commit c5ba716, of which about 3.6 s was the loading of the model library). The pair runs that ran a sweep again alone (see the guide Characterisation tables) took 16.5 to 49.9 s.

## Build steps alone

In a clean clone of commit a8bf1aa, before the characterisation existed, with `build/` removed and the same `taskset -c 0,1`, each step was then timed on its own with `/usr/bin/time`:

| command | time |
| --- | --- |
| `make netlists` | 0.1 s |
| `make layouts` | 1.3 s |
| `make licon` (layouts already built) | 0.2 s |
| `signoff run signoff/khn.toml` | 38 s |
| `pytest tests` | 57 s |

The `lpf` bench runs all its points in one ngspice session: one `reset` to seed G and the probe's drive, eighteen operating points (the seed, the DC error, eight settling points and the probe pair twice at four of them), eight to eleven AC runs and two transients. In the standalone sign-off run of commit a8bf1aa in the table above, with the follower drive, on the extracted netlist, it took 15 s at tt, 24 s at ss_cold and 6 s at ff_hot (from the times of each corner's deck and log). The tt and ss_cold runs were slower because ngspice fell back to its transient operating point at the unsettled points.
