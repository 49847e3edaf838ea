# Flow times

CI runs `.ci/run`, which sets up the Python environment and then calls `make check`. `make check` runs the tests, netlists both cells with xschem, draws both layouts with Magic and runs `signoff run signoff/khn.toml`. The budget for the whole of `.ci/run` is 45 minutes on 2 cores.

## Whole CI run on 2 cores

The times below come from one run of `.ci/run` on a fresh clone of commit a12b13b, on 22 December 2026, started as `taskset -c 0,1 env HOME= CI=true bash .ci/run`. The step times are the ones that `.ci/run` prints, and the times inside `make check` are the ones that pytest and `signoff` print in the same log.

| step | time |
| --- | --- |
| machine, system packages, EDA tools | under 1 s |
| Python environment (fresh `.venv`, `pip install -e '.[test]'`) | 21 s |
| `make check` | 35 s |
| whole `.ci/run` (wall clock) | 56 s |

Inside `make check`, pytest took 20.8 s for 25 tests, most of it in the three ngspice runs of `tests/test_lpf.py`. The sign-off reported these check times, which overlap because `signoff` runs its checks side by side:

| check | time |
| --- | --- |
| lock | 0 s |
| drc (KLayout deck and Magic, both cells) | 4 s |
| lvs (both cells) | 1 s |
| pex (both cells) | 1 s |
| spec (`lpf` bench at tt, ss_cold and ff_hot on the extracted netlist) | 5 s |
| faults (three planted layout faults) | 8 s |

## Build steps alone

In the same clone, with `build/` removed and the same `taskset -c 0,1`, each step was then timed on its own with `/usr/bin/time`:

| command | time |
| --- | --- |
| `make netlists` | 0.1 s |
| `make layouts` | 0.9 s |
| `signoff run signoff/khn.toml` | 13.5 s |
| `pytest tests` | 21.0 s |

The `lpf` bench runs all its points (one operating point, eight to ten AC runs and two transients) in one ngspice session of about 4 s a corner, well under the 30 s a corner that the budget allows.
