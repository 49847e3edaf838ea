# Flow times

CI runs `.ci/run`, which finds a Python of 3.11 or newer and calls `make check`. On a fresh clone, `make` first creates `.venv` and installs the package into it. `make check` then runs the tests, netlists both cells with xschem, draws both layouts with Magic, runs the licon check on both layouts, rebuilds the characterisation tables with `khn characterise`, extracts both cells with `signoff extract` and writes the wiring on G with `khn wiring` (`make wiring`, a few seconds), rebuilds the engine's sizing with `khn size` (`make size`), and runs `signoff run signoff/khn.toml`. `khn predict` runs between the tests and the sign-off. The crossings (`make crossings`) are not part of CI. The budget for the whole of `.ci/run` is 45 minutes on 2 cores.

## Whole CI run on 2 cores

The times below come from one run of `.ci/run` on a fresh clone of commit d2314b0, on 24 December 2026, started as `taskset -c 0,1 env -i PATH=... PDK_ROOT=/opt/pdk HOME=(an empty folder) CI=true bash .ci/run` on an AMD EPYC host. Other runs of `khn size` used other cores of the machine at the same time. The step times are the ones that `.ci/run` prints, and the times inside `make check` are the ones that pytest, `khn characterise`, `khn size`, `khn predict` and `signoff` print in the same log.

| step | time |
| --- | --- |
| machine, system packages, EDA tools | 0 s |
| Python environment (`make venv`: fresh `.venv`, `pip install -e '.[test]'`) | 18 s |
| `make check` | 1187 s |
| whole `.ci/run` (sum of its step times) | 1205 s |

Inside `make check`, pytest took 340 s for 601 tests (one of them the listed miss of the hand sizing's tuning range, which pytest marks as an expected failure). The ngspice runs of `tests/test_lpf.py`, the fresh runs of `tests/test_tables.py`, the proof test, the supply branch test, the capacitor characterisation in three host settings and one run of `khn characterise` for the junction tables alone take most of it; `tests/test_size.py` adds one search of one tuple and a fresh prediction of the committed sizing. `khn predict` then took 51 s at the five corners for the engine's sizing. The full characterisation (`make tables`, 127 ngspice runs over the 2 cores) took 367 s, and `khn size` (`make size`) took 265 s. The sign-off reported these check times, which overlap because `signoff` runs its checks side by side:

| check | time |
| --- | --- |
| lock | N/A in a clone with no `../shared/lock` beside it |
| rebuilt (43 tables against `data/tables`, the wiring figure against `data/wiring` and the sizing against `design/khn.sizing.json`) | 0 s |
| drc (KLayout deck and Magic, both cells) | 6 s |
| lvs (both cells) | 1 s |
| pex (both cells, with wire resistance) | 4 s |
| spec (`lpf` bench at the five corners on the extracted netlist) | 56 s |
| faults (four planted layout faults and four patches of the tool, `rg_slope_flip`, `area_reach`, `drive_branch` and `filter_thd_bp_sum`, whose tests run on a clean and on a patched copy) | 100 s |

The bench runs every analysis on KLU (guide Low-pass cell and pseudo-resistor, section Simulator options). With the default solver and G already loaded as LPF-2's is, its five decks took 29 s, 50 s, 27 s, 26 s and 27 s (CI run of commit a1f3495), against 13 s to 27 s on KLU (CI run of commit 8bf4f72). The CI run of commit 1e878f9, which kept the probe alive in the transients, failed: the decks at two corners had not finished after the sign-off's 30-minute time-out, and `make check` took 2843 s. The whole `.ci/run` at 1205 s is well inside the 45 minutes on 2 cores.

## Sizing

`khn size` first chooses the pair and divider (a few seconds), then runs one search for each count tuple and mirror unit that it takes up. A search solves Ibf, the pMOS unit, the tuning law at the five corners and C for the three capacitor options, and takes 10 s to 15 s on one core whatever the tuple. The searches run two at a time, in order of the least area that each could reach, and stop once two candidates are ready that no remaining search can undercut. Each full check of a candidate with the full model at the five corners takes about 50 s, and two run side by side. In the CI run of commit d2314b0 it ran 34 of its 96 searches (48 count tuples with two mirror units) and two full checks, in 265 s on 2 cores.

Its time therefore grows linearly with the number of searches that it takes up, about 6 s a search on 2 cores, plus a minute for each pair of full checks. The bound leaves out the searches whose least possible area lies above the chosen one, so the number taken up depends on how close the bounds of the tuples lie to the chosen area, not on the size of the search space alone. If every one of the 96 searches were taken up, the run would take about 11 minutes on 2 cores.

On the sources of commit 3691f6a, `khn size --jobs 1` on one core took 489 s and `khn size --jobs 2` on two took 259 s, and both wrote the committed file byte for byte. A third run on two cores with FMA and AVX2 masked from glibc and numpy (`GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA,-FMA4 NPY_DISABLE_CPU_FEATURES=X86_V3 OPENBLAS_CORETYPE=Prescott`) wrote it byte for byte too. On the sources of commit d2314b0 the same masked run differed in one figure of one message, the swing across RG at which the large-signal model stopped (40.0 mV against 40.1 mV), and commit 3691f6a took that figure out of the message. The file holds every other figure rounded to 4 or 6 significant digits and every chosen size snapped to its grid, so that the last bits of the host's libm do not reach it.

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
