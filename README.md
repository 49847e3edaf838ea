# KHN filter

The KHN filter is a current-mode Kerwin-Huelsman-Newcomb biquad built from SKY130 1.8 V devices (`sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` and the MIM capacitor `sky130_fd_pr__cap_mim_m3_1`). Its signals are currents, which pass through current mirrors and through low-pass integrators. Each integrator is a flipped voltage follower (FVF) whose gate resistor RG and capacitor C set the time constant. RG is a pseudo-resistor of an nfet and a pfet in series, with a resistance of gigaohms, so the filter reaches frequencies of tens of hertz with on-chip capacitors. The control voltage VCP sets RG and so tunes the natural frequency f0.

The first two cells of the filter are built so far, and the whole filter is not. Each cell has an xschem schematic and a layout that a Magic script draws, and the `lpf` bench (`benches/lpf.sp`) characterises `khn_lpf` at the five corners of the specification, on the netlist that Magic extracts with wire resistance and capacitance. The testbench loads the cell's gigaohm node G with the gates of LPF-2's output groups (13 units of the output device in all), as the filter will, so the cell's corner frequencies are those of the more heavily loaded integrator. The bench also reports how well each operating point has settled the gigaohm node G (`g_settle_mv`), because ngspice cannot always settle it (see "Settled operating points" in the guide Low-pass cell and pseudo-resistor).

| Cell | Ports, in order | Contents |
| --- | --- | --- |
| `khn_prres` | A B VCP VCN VBN VDD VSS | The pseudo-resistor RG between A and B, with the drives of its two gates: a replica of the pfet fed through a current divider, and a pMOS follower for the nfet |
| `khn_lpf` | X OUT VBF VBP VCP VCN VBN VDD VSS | One FVF integrator, with its input current at X, its output current at OUT, one `khn_prres` and C |

VCP tunes the corner: a higher VCP gives a higher RG and a lower corner. VCP drives the source of an nMOS sink whose gate is at the ground-referred bias VBN, and the sink's current, divided by about 250, sets the current through the replica that biases the pfet's gate, so the corner barely follows VDD (the bench prints the change for VDD at 1.71 V and 1.89 V as `f3db_vdd_shift_pct`). VCN sets the nfet's gate shift through a second such sink, which biases the nfet's follower, and is held at one value (0.25 V in `design/khn.toml` and the bench). The bench visits the datasheet range of VCP, 0.035 V to 0.1 V.

## Tools

You need the following tools on your PATH and the SKY130 PDK at `$PDK_ROOT/sky130A` (`PDK_ROOT` defaults to `/opt/pdk`):

- `signoff`, the sign-off command. It is installed on the machine and is not part of this project.
- ngspice, xschem, Magic, netgen and KLayout, with a Python that has KLayout's `klayout.db` module in `PYTHON_EXE` (the Makefile takes `/opt/eda/bin/python3` where it exists).
- Python 3.11 or newer with `venv`. Set `BASE_PYTHON` if `python3` is older.

## Building and signing off

Two commands are all that a fresh clone needs:

```
make          # build every view and sign it off
make check    # run the tests, then build and sign off
```

On its first run, `make` creates a virtual environment in `.venv` and installs the package into it with its dependencies (numpy, scipy and sympy, and pytest for the tests). The netlists are then written by xschem into `build/netlist`, and the layouts are drawn by Magic into `build/mag` and `build/gds`. `khn characterise` rebuilds the device, pseudo-resistor, drive, junction, MIM capacitor and mismatch tables in `build/tables` (a few minutes on 2 cores), and the sign-off holds the committed tables in `data/tables` equal to them (see the guide Characterisation tables). `make` then extracts the drawn cells with `signoff extract` and writes the wiring capacitance on the gigaohm node G of `khn_lpf` with `khn wiring` to `build/wiring`, and the sign-off holds the committed figure in `data/wiring` equal to it. Every layout is checked for a contact (`licon1`) that sits over neither poly, diff nor tap, which the kit's DRC decks let pass (`layout/licon_check.py`). Finally `signoff run signoff/khn.toml` is run, and its reports are placed in `build/signoff/khn`. `signoff/khn.toml` takes the cells, the simulator options and the `lpf` bench with its rows from `signoff/khn_lpf.toml`.

`make crossings` runs the same bench on the extracted cell at the crossings beyond the corners (`signoff/crossings.toml`). It is not part of CI, and its verdict is not a sign-off (see "Crossings" in the guide Low-pass cell and pseudo-resistor).

`make check` is the command that CI runs, through `.ci/run`. Between the tests and the sign-off it also runs `khn predict`, which writes the engine model's predictions for the engine's sizing in `design/khn.sizing.json` to `build/predict` and prints each row of the specification with its predicted worst corner (see the guide Engine model and predictions). The proof test (`tests/test_proof.py`) holds the predictions for the hand sizing of the drawn cells in `design/khn.toml` against ngspice runs of those cells.

`khn size` chooses the sizing for least area under every row of the specification at every corner, and writes `design/khn.sizing.json` (see the guide Sizing for least area). `make` rebuilds it into `build/size` with `make size` (about 5 minutes on 2 cores), and the sign-off holds the committed file equal to that fresh copy. After a change to the design choices, the model or the tables, run `.venv/bin/khn size` and commit the new file.

Only a last line of `SIGNOFF PASS` means that the design is signed off. A last line of `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`, and those items are still open. `SIGNOFF FAIL` means that a check failed that is not on the pending list, and `SIGNOFF ERROR` means that the configuration could not be read.

## Repository

| Folder | Contents |
| --- | --- |
| `src/khn` | Python package: the ngspice runner, `khn characterise`, the table lookup `khn.tables`, the signal-flow graph `khn.graph`, the engine model `khn.model`, the area model `khn.area`, `khn size`, `khn predict` and `khn wiring` |
| `design` | Design choices, the hand sizing of the drawn cells and the search space of `khn size` (`khn.toml`), and the engine's sizing (`khn.sizing.json`, generated by `khn size`) |
| `data/tables` | Characterisation tables, generated by `khn characterise` |
| `data/wiring` | Wiring capacitance on G from the extracted cell `khn_lpf`, generated by `khn wiring` |
| `xschem` | Schematics and symbols of the cells, and the project's `xschemrc` |
| `layout` | Magic scripts that draw the cell layouts |
| `benches` | ngspice testbenches that the sign-off runs |
| `signoff` | Sign-off configuration, specification limits and the pending list |
| `doc` | Design documents |
| `tests` | pytest tests and the decks they use |
| `build` | Everything that is built (never committed) |
