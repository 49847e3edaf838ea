# Engine model and predictions

The engine model (`khn.model`) predicts what the benches will measure on the filter, from the characterisation tables alone. It never runs ngspice. `khn predict` applies it to a sizing at every corner of the specification and judges each prediction against its row, and the proof test holds the predictions against independent ngspice runs of the cells as drawn.

## Signal-flow graph

`khn.graph` writes the node equations of the filter's signal-flow graph and solves them with sympy:

| node | equation |
| --- | --- |
| adder 1 | u = H iin + s_a1 a1 y1 + s_a0 a0 y2 - c s_a1 a1 e3 + n1 |
| LPF-1 | y1 = l1 u + e1 |
| adder 2 | v = s_HBP HBP y1 - c s_HBP HBP e3 + n2 |
| LPF-2 | y2 = l2 v + e2 |
| outputs | LP = s_HBP HLP y2, BP = HBPO (y1 - s_HBP y2 / HBP), HP = HHP (u - 2 y1 + s_HBP y2 / HBP) |

Each gain is a positive ratio of device counts and each s is the sign of its group (-1 for a group that takes current out of its adder). l1 and l2 are the cells' transfers, e1 to e3 the cells' output offsets (LPF-3 is LPF-1's DC twin), n1 and n2 other currents injected at the adders, and c is 1 with compensation and 0 without. With lossy integrators, l = psi / (s + psi), the graph gives

    D(s) = s^2 + ((1 + a1) psi1 + psi2) s + (1 + a1 + HBP a0) psi1 psi2
    w0 = sqrt((1 + a1 + HBP a0) psi1 psi2),   Q = w0 / ((1 + a1) psi1 + psi2)

which reduce to the plan's expressions for psi1 = psi2. A sizing whose a1 group adds to adder 1, or whose HBP and a0 groups have the same sign, makes a regenerative loop and is refused. At DC with a1 = 2, HBP = 1 and a0 = 5, the solution gives y1 = (e1 - 5 e2 + 7 e3)/8, y2 = (e1 + 3 e2 - e3)/8 and BP = e3 - e2, or BP = -e2 without compensation.

## Cell model

`khn.model.CellModel` models `khn_lpf` at one corner. All currents come from the device tables at each device's own unit width, because the kit's models are binned in W.

1. The bias voltages are solved from the diodes of the bias tree in the sizing (VBN, VBP and the VBF stack).
2. X, Y and Ibf are solved together: the pMOS source gives Ibf at VDS = VDD - Y, the follower Mf carries it with its gate at VBF, and M1 carries it with its gate at Y. The root search on X steps up from 0.06 V and starts at the first step that the device tables can answer, because at a low X M1 would need a Y so high that the source's VDS leaves the table's grid (at ss_hot and 1.71 V the first step asked for a VDS of 0.047 V against the grid's 0.05 V). Past that start, a point that the tables cannot answer ends the search, as before.
3. The gate shifts come from the drive tables at the cell's own Y and VBN current: sp at the VCP, as the replica's VSG at the divided current I_t, and sn at VCN. The drive tables hold the drawn replica of sixteen 2/2 units. A sizing whose pair has another pfet (and so a replica of that pfet), or another replica count, moves sp by the difference of the two replicas' VSG at the replica's current, from the device tables on a 5 mV grid of VGS.
4. RG is taken from the pair table at the cell's Y and nfet shift. Between the table's sp points, ln RG falls at the weak-inversion slope 1/(n UT), and the model integrates that slope from an anchor, the shift at the low end of the VCP range. The tuning law is therefore RG at one point and the slope, and the model reports n at the operating point.
5. C is the capacitor (MIM units from the capacitor tables, with the corner's capacitor corner, or for a MOS capacitor the nfet's cgg at G from the device tables), the gate capacitance of every output unit on G and the wiring capacitance on G (see "Gate load and wiring on G" below). psi = 1 / (RG C). The poles at Y (gm of M1 over the capacitance at Y) and at X are kept in the cell's transfer.
6. G sits at Y less the drop that the junction current at G drives through the pair, solved on the pair's own I-V curve. The output group and its cascode are solved with the cascode's gate at VBF and its drain at the output voltage, which gives the cell's DC error against M1's current.
7. The cell's supply current is Ibf plus the drive's branches from the drive tables: the VCP sink's current, the divider's pMOS copy into ND, and the VCN mirror's diode and its copy into GN.

f0 and Q of the filter are found as the benches define them: f0 where the LP phase has turned by 90 degrees from DC, and Q = |LP(f0)| / |LP(0)|, on the graph's response with the cells' transfers.

### Gate load and wiring on G

Each integrator's G carries the gates of all the output groups that it drives, not only the cell's own group. `khn.model.gate_units` counts them from the sizing: the a1, HBP, HBPO and HHP groups on G1 (HHP twice, for its -2 y1 term), the a0, HLP, HBPO and HHP groups on G2, and the a1 group on G3 of LPF-3. With the hand sizing that is 9, 13 and 4 units of the output device. The gate capacitance is the units times the output device's cgg from the tables, at G and at the drain voltage that the cascode gives, at each corner. `FilterModel` solves LPF-1 and LPF-2 as the same cell with their own loads, so psi1 and psi2 differ, and the graph, the tuning search, the offsets and the large-signal THD model use each cell's own psi and C. `CellModel` alone takes the cell's own output group, as the `lpf` bench's cell has it, unless it is given another load.

The wiring capacitance on G comes from the extracted cell. `khn wiring` reads the extraction netlist of `khn_lpf`, as `signoff extract` and `signoff run` write it, and sums every wire capacitor with exactly one end on a piece of G, grouped by the net at its other end. `make` writes the figure to `build/wiring/khn_lpf.toml`, and the sign-off holds the committed `data/wiring/khn_lpf.toml` equal to it. The drawn cell carries 112.7 fF on G, 104.3 fF of it to VSS over the two MIM units and 6.6 fF to Y. The engine adds the figure to C of each integrator by default. For a sizing with other MIM units, the part to VSS is scaled with the MIM area and the rest is kept, and a MOS capacitor keeps only the rest (`khn.model.sizing_wiring`). The proof decks on the schematic netlist have no wiring, and the proof test gives the model a wiring of zero there.

### Distortion

The large-signal model integrates the G node of each cell in time, each with its own C. Y follows M1's current through M1's curve from the tables, the pair's current into C follows its I-V curve from the pair table at the gate shifts that the drive table gives at each Y (the curve is not odd, because both gates are referred to Y), and the output expands G back into a current through the output group's curve. The mirrors of the graph are ideal. The integration runs for eight periods and the THD is taken from harmonics 2 to 10 of the last two, as the `lpf` bench takes it. The same model gives the THD of one cell at a given modulation, which the proof test holds against a transient.

### Offsets, current, area and headroom

| figure | how the model makes it |
| --- | --- |
| `offset.bp_offset_pct`, `offset.lp_offset_pct` | the graph's DC solution with each cell's offset e = DC error times Ibf, each from its own cell's point, at both ends of the VCP range and at the 20 Hz setting, as a share of Ib |
| `supply.idd_ua` | branch by branch: the bias tree, the input bias and its copy, three cells, 3 a1 Ibf, 2 HBP Ibf, 3 a0 Ibf, and each output group with its bias copy |
| `khn_filter.area_um2` | three `khn_lpf` outlines (LPF-3 without C) from the layout generators' pitches (`khn.area`), with each cell's row holding all its output groups and `khn_prres` drawn with the sizing's pair, replica and divider units, a capacitor beside the rows or a MOS capacitor as a row of its own, a pMOS mirror row with the LP inverter's units and the VBP diode's, and 2000 um2 for the bias tree and wiring, which are not drawn yet |
| headroom | VDS less VDSAT of M1, Mf, the Ibf source, the output group and its cascode, and the gate nodes of the VBP diode and of the LP inverter's diode (at the a0 group's current) against 0.6 V, at ss_cold and 1.71 V |
| sigma of ln RG | `khn.model.rg_sigma`: the pair's own sigma from the mismatch table at the shift of use, and the drive's, scaled from the sampled `khn_prres` by Pelgrom weights of the divider unit and the replica (guide Sizing for least area, section Checks against ngspice) |

The model has no noise, supply-path or mismatch term yet, so `lp_noise`, `lp_psrr`, `bp_offset_sigma` and `q_spread` are reported as not predicted.

### Tuning range and drive

`khn predict` searches the VCP of 30 Hz and of 15 Hz at each corner over 0 V to 0.2 V, wider than the datasheet range, so that a range too narrow still shows where the tuning points lie. The lowest VCP of 30 Hz and the highest VCP of 15 Hz over the corners are the span that the filter needs, and the command prints the datasheet range `vcp_range` of the sizing file against it, covered or not. The 20 Hz setting is searched inside the datasheet range. Each tuning row is also judged against its limit moved inward by the sizing's margin (`[margins] tuning_pct`, guide Sizing for least area), and the command prints the rows that fall short of it. At both ends of the range the command takes RG at each corner, and at the top of the range, where I_t is smallest, it takes I_t and the leak of the replica's drains into GP. That leak takes its share of I_t away from the replica's channels and so raises RG, and the project row `gp_leak` holds it (`drive.leak_gp_pct`) at 25 % of I_t or less at every corner (Design review table, finding 19).

## Sizing file

`khn predict` reads the engine's sizing `design/khn.sizing.json` where it exists, and `design/khn.toml` otherwise (`--sizing` names either). `design/khn.toml` holds the cells as `khn_lpf` and `khn_prres` draw them and the plan's gains as unit counts, and the engine's sizing holds the same tables under its key `sizing` (guide Sizing for least area).

| table | keys |
| --- | --- |
| `[bias]` | `ib`, `ibf`, `input` (A), `vcn`, `vcp_range`, `vout` (V), and the diodes `vbn`, `vbp` (with `units`, 1 by default) and `vbf` with their currents |
| `[cell]` | W, L and units of `m1`, `output`, `follower`, `cascode`, `source` and `capacitor`; the capacitor's `kind` (`cap_mim_m3_1` by default, or `nfet_01v8`) and `place` (`over` the rows by default, or `beside`) |
| `[pair]` | `pfet` and `nfet` W/L, the well `tie`, and the drive: `sink_p` (the VCP sink), `divider` (W, L and units of each 16:1 stage), `replica` (units of the pair's pfet), `sink_n` and `mirror_n` |
| `[gains]` | for each of h, a1, a0, hbp, hlp, hbpo and hhp: `units`, optionally `over` (M1's units by default) and `mirror` ([diode, copy] of a pMOS mirror), and `sign` for a1, hbp and a0 |
| `[margins]` | `tuning_pct`, the margin in percent that a sizing keeps on each tuning row |

A gain of zero, a count that is not a whole number, a corner missing from the tables and a VCP outside the drive tables (0 V to 0.2 V) are refused with the name of the entry or the axis.

## Running it

```
make predict                    # the engine's sizing, or: .venv/bin/khn predict --sizing design/khn.toml
```

The command writes `build/predict/predictions.json` (every figure at every corner, the supply branches, the tuning range, the area parts and the headroom) and `build/predict/predictions.md`, and prints the row table, the tuning range with the drive's figures at each corner, and the headroom. `--no-thd` leaves out the large-signal model, which takes most of a run's time (a whole run took 41 s at five corners in the CI run of commit a1f3495).

## Proof against ngspice

`tests/test_proof.py` runs the decks of `tests/proof_benches.py` on the netlists that xschem writes from the committed schematics, at the corners of the specification with their resistor and capacitor corners and with the sign-off's simulator options. The whole filter is not built yet, so f0, Q and the supply current are held on a test deck of the signal-flow graph built from three `khn_lpf` cells (LPF-3 as the bias reference) with ideal mirrors, which the test says in its output. The test adds the filter's gate load to each G of the graph deck, as repeated output units of the kit's nfet with their cascodes beside each cell's own group (9, 13 and 4 units in all).

| compared figure | where |
| --- | --- |
| f0 and Q | the graph deck at three VCP values a corner inside the datasheet range, near the VCP of 30 Hz, 20 Hz and 15 Hz (0.045, 0.06, 0.075 V at tt, 0.04, 0.05, 0.065 V at ss_cold, 0.06, 0.075, 0.095 V at ff_hot) |
| supply current | the graph deck's three cells at the middle VCP |
| DC output error of `khn_lpf` without compensation | one cell, IN at zero, OUT at 0.9 V, against M1's drain current |
| RG drop of the well-at-VDD pair | a copy of `khn_prres` with the pfet's well on VDD, B floating, at tt and V(A) = 0.85 V, VCP 0.035, 0.0675 and 0.1 V (at ff_hot the drop passes the pair table's 40 mV everywhere in the range) |
| THD, second harmonic | one cell at tt and the model's 20 Hz setting, 20 % modulation at 5 Hz |
| LP THD at 5 Hz and BP THD at 20 Hz, with their second harmonics | a transient of the graph deck (`tests/cases/proof_sfg_thd.sp`) at tt and the model's 20 Hz setting, IN = (Ib/2) sin(2 pi f t), eight periods, harmonics 2 to 10 of the last two |
| -3 dB frequency of one cell at the low end of the VCP range, with 2, 9 and 13 output units on G | three extracted `khn_lpf` cells of the drawn layout (`signoff extract`) at tt and ss_hot, VCP 0.035 V (`tests/cases/proof_cell_load.sp`), against the model with the drawn cell's wiring, within 3 % |

Each prediction must lie within 20 % of ngspice, except the loaded cell's corner, which must lie within 3 %, and whose largest error, with the 0.8 % lost at 1.71 V, must stay inside the sizing's tuning margin. A figure that misses and is named in the test's list of known misses is printed with its reason and does not fail the test. A second test reruns the same decks with reltol ten times tighter and requires each compared figure to move by under 1 %.

The planted fault `rg_slope_flip` patches a copy of the tool so that the slope in step 4 has the wrong sign, and the sign-off requires the proof test to fail with an f0 miss. The fault `filter_thd_bp_sum` forms BP as y1 + y2/HBP in the large-signal model, and the filter THD test must report a BP THD miss.

### Supply branches

`tests/test_supply_branches.py` holds each term of one cell's supply current against an operating point of `khn_lpf` in ngspice: Ibf into Y, the VCP sink's current into PD, the divider's pMOS copy into ND, the VCN mirror's diode current into PB and its copy into GN. The test finds each branch in the netlist by the node that VDD feeds, not by device names, so it follows the drive when the drive is redrawn. It sums the channel currents of every device with its drain or source on VDD, grouped by the node at its other terminal, and fails if VDD feeds a node that no model branch names, or if more than 0.1 nA of the cell's VDD current runs in no branch. Every branch must lie within 2 % of ngspice at both ends of the datasheet range and at one VCP inside it (0.06 V at tt and ss_cold, 0.08 V at ff_hot), and no miss is listed. The planted fault `drive_branch` reads the divider branch from I_t, the nMOS copy's current, instead of the pMOS copy's current into ND, which puts that branch 14 to 17 times low, and the test must report the `divider_p` miss.

### Area against the drawn cells

`tests/test_area.py` holds every outline that `khn.area` predicts against the bounding box of the drawn GDS: the `khn_prres` block, `khn_lpf` with and without C, its mirror rows and the block of MIM units with their bottom plates (met3, via3, met4 and capm only). Both the model and the Magic scripts put every edge on the 0.005 um grid, so a real error is a whole grid step, and each width, height and edge must agree within half a step (0.0025 um). The planted fault `area_reach` doubles the gate-to-diffusion reach of the model, and the outline of `khn_lpf` without C must miss by 0.39 um in height. A probe of further pitch changes, made before the replica drive, found four that the drawn cells of that time did not exercise, so no test held them: the met3 space between two capacitor pairs (the drawn cell had one pair), the clearance above `khn_prres` (the well set that height), the pfet gate head (the well margin covered it) and a capacitor gap changed by one grid step (which moved each edge by half a step and was rounded away). In the present `khn_lpf` the stack of rows and tracks is lifted to clear `khn_prres`, so the clearance above it now enters the cell's height. In a run made after commit d58609b, the clearance raised by one grid step failed `test_lpf_without_capacitor_against_gds`, and the pfet gate head raised by one grid step still passed every outline test.

## Figures

The figures below come from the CI run of commit a1f3495, for the sizing in `design/khn.toml`, which is the plan's (a1 = 2, HBP = 1, a0 = 5, Ib = 1 uA, output ratios 0.5) with the cells as drawn and VCN at 0.25 V. LPF-1, LPF-2 and LPF-3 carry 9, 13 and 4 output units on G, and each G carries the drawn cell's 112.7 fF of wiring. The supply shift moves VDD to 1.71 V and 1.89 V, the ends of the operating range.

Predictions of `khn predict`:

| figure | tt | ss_cold | ff_hot | ss_hot | fs_hot | row |
| --- | --- | --- | --- | --- | --- | --- |
| f0 at VCP 0.035 V (Hz) | 29.2 | 26.5 | 35.1 | 24.7 | 25.0 | at least 30, missed at four corners |
| f0 at VCP 0.1 V (Hz) | 5.27 | 3.30 | 10.5 | 7.61 | 7.66 | at most 15, met |
| VCP for f0 = 20 Hz (V) | 0.0501 | 0.0444 | 0.0639 | 0.0460 | 0.0465 | |
| psi1 and psi2 at the 20 Hz setting (Hz) | 7.32, 6.82 | 7.30, 6.84 | 7.35, 6.80 | 7.30, 6.84 | 7.30, 6.85 | |
| C of LPF-1 and LPF-2 (pF) | 2.49, 2.67 | 2.74, 2.92 | 2.25, 2.44 | 2.73, 2.91 | 2.73, 2.91 | |
| Q at the 20 Hz setting | 0.694 | 0.695 | 0.693 | 0.695 | 0.695 | 0.601 to 0.813, met |
| RG at the 20 Hz setting (GOhm) | 8.74 | 7.97 | 9.61 | 7.99 | 7.99 | |
| n of the pair at the 20 Hz setting | 1.30 | 1.36 | 1.46 | 1.46 | 1.46 | |
| LP THD at 5 Hz (%) | 1.05 | 1.16 | 1.01 | 1.07 | 0.88 | at most 2, met |
| BP THD at 20 Hz (%) | 14.2 | 15.0 | 13.3 | 14.1 | 13.3 | at most 2 (stretch), missed |
| supply current (uA) | 84.5 | 85.9 | 83.5 | 82.6 | 83.9 | at most 100, met |
| BP rejection at 1 Hz (dB) | 22.9 | 22.9 | 22.8 | 22.9 | 22.9 | at least 20, met |
| HP rejection at 1 Hz (dB) | 51.1 | 51.2 | 50.9 | 51.2 | 51.2 | at least 40, met |
| f0 change with VDD at 1.71 V or 1.89 V (%) | 0.004 | 0.009 | 0.001 | 0.003 | 0.001 | at most 10, met |

The predicted area is 9709 um2 (LPF-1 2715 um2, LPF-2 3519 um2, LPF-3 1379 um2, the pMOS mirror row 96 um2 and 2000 um2 for the parts not drawn yet). The nominal offsets are near zero, because LPF-3 cancels the equal offsets of the cells exactly and the model has no mismatch term. The supply-shift figure only holds the Ibf source's drain voltage, because the drive and pair tables are made at 1.8 V, while the `lpf` bench measures 0.63 % to 1.05 % on the cell. With the gate loads and the wiring on G, the hand sizing misses `f0_reaches_30hz` at tt, ss_cold, ss_hot and fs_hot, and most at ss_hot (24.7 Hz), where the CI run of commit 15dc89c, with the cell bench's 2 units on each G and no wiring, gave 30.35 Hz. The miss is the sizing's to close (guide Sizing for least area). psi2 lies about 7 % below psi1, which moves Q from 0.707 to 0.694.

At ss_cold and 1.71 V every signal device of the cell keeps at least 0.22 V above its VDSAT, but the 8/2 VBP diode that the benches use leaves its gate node at 0.47 V, 0.13 V under the 0.6 V that the plan asks for.

15 Hz to 30 Hz over the corners needs 0.0248 V to 0.0796 V, so the datasheet range of 0.035 V to 0.1 V does not cover it, and the largest RG over the range is 48 GOhm, at ss_cold at the top. The tuning points and the drive at each corner:

| figure | tt | ss_cold | ff_hot | ss_hot | fs_hot | row |
| --- | --- | --- | --- | --- | --- | --- |
| VCP of 30 Hz (V) | 0.0339 | 0.0306 | 0.0431 | 0.0248 | 0.0253 | |
| VCP of 20 Hz (V) | 0.0501 | 0.0444 | 0.0639 | 0.0460 | 0.0465 | |
| VCP of 15 Hz (V) | 0.0612 | 0.0538 | 0.0796 | 0.0612 | 0.0619 | |
| largest RG over the range (GOhm) | 33.2 | 48.3 | 18.3 | 21.0 | 20.9 | |
| sink current at the 20 Hz setting (nA) | 12.0 | 11.8 | 10.1 | 12.7 | 12.7 | |
| I_t at the 20 Hz setting (pA) | 48.3 | 43.9 | 43.7 | 53.8 | 54.5 | |
| I_t at the top of the range (pA) | 12.7 | 7.21 | 19.5 | 16.1 | 16.4 | |
| leak at GP at the top of the range (pA) | 0.0026 | 6.2e-8 | 1.28 | 1.28 | 1.28 | |
| leak at GP over I_t at the top, `drive.leak_gp_pct` (%) | 0.02 | 9e-7 | 6.6 | 8.0 | 7.8 | `gp_leak`, at most 25, met |

The leak at GP is the junction current of the replica's p+ drains, so only the three corners at 85 C show it.

Proof test, predictions against ngspice on the test deck (with each G loaded as in the filter) and the cell decks, and the supply branch test at its middle VCP (0.06 V at tt and ss_cold, 0.08 V at ff_hot):

| figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| f0 (Hz), low, middle and high VCP | 23.79/23.64, 16.19/16.08, 10.89/10.81 | 23.79/23.66, 17.57/17.49, 11.03/10.93 | 22.69/22.42, 17.15/16.87, 11.95/11.80 |
| Q, middle VCP | 0.694/0.687 | 0.695/0.690 | 0.692/0.690 |
| three cells' supply current (uA) | 7.17/7.16 | 7.29/7.28 | 7.07/7.07 |
| DC error of one cell at OUT = 0.9 V (%) | 0.0016/0.0012, listed miss | 0.00056/0.00047 | 0.00064/0.0018, listed miss |
| drop of the well-at-VDD pair at VCP 0.035, 0.0675, 0.1 V (mV) | -7.3/-8.4, -15.1/-16.8, -27.3/-30.9 | | |
| cell THD, VCP 0.0518 V, 20 % modulation (%) | 5.95/5.94 (H2 5.91/5.91) | | |
| LP THD at 5 Hz, graph deck, VCP 0.0518 V (%) | 1.054/1.145 | | |
| BP THD at 20 Hz, graph deck, VCP 0.0518 V (%) | 14.20/13.80 | | |
| Ibf of one cell (uA) | 2.379/2.377 | 2.420/2.415 | 2.348/2.347 |
| VCP sink into PD (nA) | 9.24/9.24 | 7.25/7.24 | 6.94/6.93 |
| divider's copy into ND (pA) | 584.9/584.6 | 457.3/457.0 | 440.9/440.3 |
| VCN mirror's diode and copy (pA) | 64.76/64.72, 64.15/64.11 | 9.535/9.528, 9.308/9.304 | 207.7/207.1, 207.2/206.6 |

Every f0 lies within 1.7 % of ngspice, Q within 1.0 %, the three cells' current within 0.3 % and the drop within 12.5 %, where the model's drop is the smaller. The DC error of the cascoded cell is about 1e-5 of Ibf and misses its 20 % at tt and ff_hot. At tt the output group's drain sits 0.43 mV above X in ngspice and 0.59 mV in the model, which reads that difference between the table's VDS points. At ff_hot G sits 21 uV below Y in the model and 10 uV from Y in ngspice, and each microvolt at G moves the output by about 0.002 %. With reltol ten times tighter, the largest move of a compared figure was 0.32 % (the DC error at ff_hot).

The filter's LP and BP THD lie within 7.9 % of the transient. In runs of the same deck made while commit 99a384f was prepared, with the follower drive, four times finer time steps with reltol ten times tighter moved every THD figure by under 0.1 %.

The extracted cell at VCP 0.035 V, with the drawn cell's wiring in the model (predicted/ngspice, Hz):

| output units on G | tt | ss_hot |
| --- | --- | --- |
| 2 (the cell's own group) | 12.27/12.20 | 10.22/10.12 |
| 9 (LPF-1) | 10.69/10.63 | 9.03/8.96 |
| 13 (LPF-2) | 9.96/9.90 | 8.46/8.40 |

The engine lies 0.6 % to 1.0 % above the extracted cell, against 5.3 % to 5.4 % before the wiring on G entered the model (fifth review, finding 24). The largest error, 1.0 % at ss_hot with 2 units, and the 0.8 % lost at 1.71 V make up the 2 % tuning margin of the sizing.

At every point of the supply branch test, both ends of the range and the middle VCP at each corner, Ibf lay within 0.21 % of ngspice, the VCP sink and the divider's copy within 0.2 %, and the VCN mirror's two pA branches within 0.3 % (at ff_hot). VCN is 0.25 V, so these branches carry four to nine times the current that they carried at 0.3 V.
