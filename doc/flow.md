# Flow times

CI runs `.ci/run`, which finds a Python of 3.11 or newer and calls `make check`. On a fresh clone, `make` first creates `.venv` and installs the package into it. `make check` then runs the tests, netlists both cells with xschem, draws both layouts with Magic, runs the licon check on both layouts, rebuilds the characterisation tables with `khn characterise` and runs `signoff run signoff/khn.toml`. The budget for the whole of `.ci/run` is 45 minutes on 2 cores.

## Whole CI run on 2 cores

The times below come from one run of `.ci/run` on a fresh clone of commit 87ab8e2, on 23 December 2026, started as `taskset -c 0,1 env -i PATH=... HOME= CI=true bash .ci/run` on an AMD EPYC host. Other ngspice runs shared the machine's other cores at the time. The step times are the ones that `.ci/run` prints, and the times inside `make check` are the ones that pytest, `khn characterise`, `khn predict` and `signoff` print in the same log.

| step | time |
| --- | --- |
| machine, system packages, EDA tools | 0 s |
| Python environment (`make venv`: fresh `.venv`, `pip install -e '.[test]'`) | 18 s |
| `make check` | 759 s |
| whole `.ci/run` (sum of its step times) | 777 s |

Inside `make check`, pytest took 235 s for 473 tests. The ngspice runs of `tests/test_lpf.py`, the fresh runs of `tests/test_tables.py`, the proof test (its decks at three corners, run twice, and the filter THD transient), the supply branch test, the capacitor characterisation in three host settings and one run of `khn characterise` for the junction tables alone take most of it. `khn predict` then took 44 s. The full characterisation (`make tables`, 93 ngspice runs over the 2 cores) took 280 s, against 330 s in the CI run of commit 99a384f. The sign-off reported these check times, which overlap because `signoff` runs its checks side by side:

| check | time |
| --- | --- |
| lock | N/A in a clone with no `../shared/lock` beside it |
| rebuilt (31 tables against `data/tables`) | 0 s |
| drc (KLayout deck and Magic, both cells) | 4 s |
| lvs (both cells) | 1 s |
| pex (both cells, with wire resistance) | 4 s |
| spec (`lpf` bench at tt, ss_cold and ff_hot on the extracted netlist) | 107 s |
| faults (four planted layout faults and four patches of the tool, `rg_slope_flip`, `area_reach`, `drive_branch` and `filter_thd_bp_sum`, whose tests run on a clean and on a patched copy) | 88 s |

The three decks of the `lpf` bench ran side by side on the 2 cores and took 54 s (tt), 67 s (ss_cold) and 50 s (ff_hot) from their deck files to the end of their logs, against 15 s, 24 s and 6 s alone in the run of commit a8bf1aa below. The bench now seeds the probe's drive and runs with more Newton iterations and gmin and source steps (guide Low-pass cell and pseudo-resistor, section Simulator options), and it was not timed alone.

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
