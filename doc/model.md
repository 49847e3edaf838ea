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
2. X, Y and Ibf are solved together: the pMOS source gives Ibf at VDS = VDD - Y, the follower Mf carries it with its gate at VBF, and M1 carries it with its gate at Y.
3. The gate shifts sp and sn come from the follower tables at the cell's own Y, VCP, VCN and VBN current.
4. RG is taken from the pair table at the cell's Y and nfet shift. Between the table's sp points, ln RG falls at the weak-inversion slope 1/(n UT), and the model integrates that slope from an anchor, the shift at the low end of the VCP range. The tuning law is therefore RG at one point and the slope, and the model reports n at the operating point.
5. C is the MIM units from the capacitor tables (with the corner's capacitor corner) plus the gate capacitance of the output group. psi = 1 / (RG C). The poles at Y (gm of M1 over the capacitance at Y) and at X are kept in the cell's transfer.
6. G sits at Y less the drop that the junction current at G drives through the pair, solved on the pair's own I-V curve. The output group and its cascode are solved with the cascode's gate at VBF and its drain at the output voltage, which gives the cell's DC error against M1's current.
7. The cell's supply current is Ibf plus the currents of the pfet's gate follower and of the VCN mirror.

f0 and Q of the filter are found as the benches define them: f0 where the LP phase has turned by 90 degrees from DC, and Q = |LP(f0)| / |LP(0)|, on the graph's response with the cells' transfers.

### Distortion

The large-signal model integrates the G node of each cell in time. Y follows M1's current through M1's curve from the tables, the pair's current into C follows its I-V curve from the pair table (which is not odd, because both gates are referred to Y), and the output expands G back into a current through the output group's curve. The mirrors of the graph are ideal. The integration runs for eight periods and the THD is taken from harmonics 2 to 10 of the last two, as the `lpf` bench takes it. The same model gives the THD of one cell at a given modulation, which the proof test holds against a transient.

### Offsets, current, area and headroom

| figure | how the model makes it |
| --- | --- |
| `offset.bp_offset_pct`, `offset.lp_offset_pct` | the graph's DC solution with each cell's offset e = DC error times Ibf, at both ends of the VCP range and at the 20 Hz setting, as a share of Ib |
| `supply.idd_ua` | branch by branch: the bias tree, the input bias and its copy, three cells, 3 a1 Ibf, 2 HBP Ibf, 3 a0 Ibf, and each output group with its bias copy |
| `khn_filter.area_um2` | three `khn_lpf` outlines (LPF-3 without C) from the layout generators' pitches (`khn.area`), with each cell's row holding all its output groups, a pMOS mirror row, and 2000 um2 for the bias tree and wiring, which are not drawn yet |
| headroom | VDS less VDSAT of M1, Mf, the Ibf source, the output group and its cascode, and the VBP diode's gate node against 0.6 V, at ss_cold and 1.71 V |

The model has no noise, supply-path or mismatch term yet, so `lp_noise`, `lp_psrr`, `bp_offset_sigma` and `q_spread` are reported as not predicted.

## Sizing file

`khn predict` reads the sizing from `design/khn.toml` until the sizing engine writes one. It holds the cells as `khn_lpf` and `khn_prres` draw them, and the plan's gains as unit counts.

| table | keys |
| --- | --- |
| `[bias]` | `ib`, `ibf`, `input` (A), `vcn`, `vcp_range`, `vout` (V), and the diodes `vbn`, `vbp` and `vbf` with their currents |
| `[cell]` | W, L and units of `m1`, `output`, `follower`, `cascode`, `source` and `capacitor` |
| `[pair]` | `pfet` and `nfet` W/L, the well `tie`, and the drive's `sink_p`, `sink_n` and `mirror_n` |
| `[gains]` | for each of h, a1, a0, hbp, hlp, hbpo and hhp: `units`, optionally `over` (M1's units by default) and `mirror` ([diode, copy] of a pMOS mirror), and `sign` for a1, hbp and a0 |

A gain of zero, a count that is not a whole number, a corner missing from the tables and a VCP outside the follower tables are refused with the name of the entry or the axis.

## Running it

```
make predict                    # or: .venv/bin/khn predict --sizing design/khn.toml
```

The command writes `build/predict/predictions.json` (every figure at every corner, the supply branches, the area parts and the headroom) and `build/predict/predictions.md`, and prints the row table. `--no-thd` leaves out the large-signal model, which takes most of the 35 s that a run needs.

## Proof against ngspice

`tests/test_proof.py` runs the decks of `tests/proof_benches.py` on the netlists that xschem writes from the committed schematics, at the corners of the specification with their resistor and capacitor corners and with the sign-off's simulator options. The whole filter is not built yet, so f0, Q and the supply current are held on a test deck of the signal-flow graph built from three `khn_lpf` cells (LPF-3 as the bias reference) with ideal mirrors, which the test says in its output.

| compared figure | where |
| --- | --- |
| f0 and Q | the graph deck at three VCP values a corner (0.16, 0.18, 0.20 V at tt, 0.045, 0.06, 0.075 V at ss_cold, 0.27, 0.30, 0.33 V at ff_hot), where every G settles |
| supply current | the graph deck's three cells at the middle VCP |
| DC output error of `khn_lpf` without compensation | one cell, IN at zero, OUT at 0.9 V, against M1's drain current |
| RG drop of the well-at-VDD pair | a copy of `khn_prres` with the pfet's well on VDD, B floating, at ff_hot and V(A) = 0.85 V, VCP 0.09, 0.12 and 0.15 V |
| THD, second harmonic | one cell at tt, VCP 0.18 V, 20 % modulation at 5 Hz |
| LP THD at 5 Hz and BP THD at 20 Hz, with their second harmonics | a transient of the graph deck (`tests/cases/proof_sfg_thd.sp`) at tt and the model's 20 Hz setting, IN = (Ib/2) sin(2 pi f t), eight periods, harmonics 2 to 10 of the last two |

Each prediction must lie within 20 % of ngspice. A figure that misses and is named in the test's list of known misses is printed with its reason and does not fail the test. A second test reruns the same decks with reltol ten times tighter and requires each compared figure to move by under 1 %.

The planted fault `rg_slope_flip` patches a copy of the tool so that the slope in step 4 has the wrong sign, and the sign-off requires the proof test to fail with an f0 miss. The fault `filter_thd_bp_sum` forms BP as y1 + y2/HBP in the large-signal model, and the filter THD test must report a BP THD miss.

### Supply branches

`tests/test_supply_branches.py` holds each term of one cell's supply current against an operating point of `khn_lpf` in ngspice: Ibf into Y, the pfet drive's current into GP, the VCN mirror's diode current into PB and its copy into GN. The test finds each branch in the netlist by the node that VDD feeds, not by device names, so it follows the drive when the drive is redrawn. It sums the channel currents of every device with its drain or source on VDD, grouped by the node at its other terminal, and fails if VDD feeds a node that no model branch names, or if more than 0.1 nA of the cell's VDD current runs in no branch. Ibf and the drive must lie within 2 % and the two pA branches of the VCN mirror within 6 %. At two VCP values a corner (0.045 and 0.055 V at ss_cold, 0.06 and 0.07 V at tt and ff_hot) the drive lies within 0.6 % of ngspice, and a drive sink whose VDS is taken as GP + VCP instead of GP - VCP reads 3.5 % to 4.7 % high there. The planted fault `drive_branch` is that change. The test also runs VCP 0.03, 0.1 and 0.2 V at every corner, where the drive's current runs 2 % to 4 % low at 0.03 V and 2 % to 7 % high at 0.2 V. Those misses are listed with their reason and do not fail the test, because their cause is not isolated and the drive is redrawn by the next issue.

### Area against the drawn cells

`tests/test_area.py` holds every outline that `khn.area` predicts against the bounding box of the drawn GDS: the `khn_prres` block, `khn_lpf` with and without C, its mirror rows and the block of MIM units with their bottom plates (met3, via3, met4 and capm only). Both the model and the Magic scripts put every edge on the 0.005 um grid, so a real error is a whole grid step, and each width, height and edge must agree within half a step (0.0025 um). The planted fault `area_reach` doubles the gate-to-diffusion reach of the model, and the outline of `khn_lpf` without C must miss by 0.78 um in height. A probe of further pitch changes found four that no drawn cell exercises, so no test holds them: the met3 space between two capacitor pairs (the drawn cell has one pair), the clearance above `khn_prres` (the well sets that height), the pfet gate head (the well margin covers it) and a capacitor gap changed by one grid step (which moves each edge by half a step and is rounded away).

## Figures

The figures below come from the CI run of commit c5ba716 (23 December 2026, a clean clone under `taskset -c 0,1`), for the sizing in `design/khn.toml`, which is the plan's (a1 = 2, HBP = 1, a0 = 5, Ib = 1 uA, output ratios 0.5) with the cells as drawn.

Predictions of `khn predict`:

| figure | tt | ss_cold | ff_hot | row |
| --- | --- | --- | --- | --- |
| f0 at VCP 0.03 V (Hz) | 1830 | 84.2 | 6274 | at least 30, met |
| f0 at VCP 0.35 V (Hz) | 0.091 | 0.0001 | 8.76 | at most 15, met |
| VCP for f0 = 20 Hz (V) | 0.178 | 0.059 | 0.302 | |
| Q at the 20 Hz setting | 0.707 | 0.707 | 0.707 | 0.601 to 0.813, met |
| RG at the 20 Hz setting (GOhm) | 11.0 | 9.8 | 12.4 | |
| n of the pair at the 20 Hz setting | 1.30 | 1.38 | 1.62 | |
| LP THD at 5 Hz (%) | 0.89 | 0.97 | 0.84 | at most 2, met |
| BP THD at 20 Hz (%) | 11.1 | 11.4 | 10.8 | at most 2 (stretch), missed |
| supply current (uA) | 84.5 | 86.0 | 83.5 | at most 100, met |
| BP rejection at 1 Hz (dB) | 23.0 | 23.0 | 23.0 | at least 20, met |
| HP rejection at 1 Hz (dB) | 52.0 | 52.0 | 52.0 | at least 40, met |
| f0 change with VDD at 1.71 V or 1.89 V (%) | 0.14 | 0.20 | 0.08 | at most 10, met |

The predicted area is 9560 um2 (LPF-1 2715 um2, LPF-2 3519 um2, LPF-3 1230 um2, the pMOS mirror row 96 um2 and 2000 um2 for the parts not drawn yet). The nominal offsets are near zero, because LPF-3 cancels the equal offsets of the cells exactly and the model has no mismatch term. The supply-shift figure only holds the Ibf source's drain voltage, because the follower and pair tables are made at 1.8 V.

At ss_cold and 1.71 V every signal device of the cell keeps at least 0.22 V above its VDSAT, but the 8/2 VBP diode that the benches use leaves its gate node at 0.47 V, 0.13 V under the 0.6 V that the plan asks for.

Proof test, predictions against ngspice on the test deck and the cell decks:

| figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| f0 (Hz), low, middle and high VCP | 36.3/36.2, 18.9/18.7, 9.83/9.73 | 39.6/38.6, 18.9/18.4, 9.30/8.97 | 41.0/40.9, 20.9/20.7, 11.8/11.7 |
| Q, middle VCP | 0.707/0.705 | 0.707/0.704 | 0.707/0.705 |
| three cells' supply current (uA) | 7.14/7.14 | 7.43/7.41 | 7.05/7.04 |
| DC error of one cell at OUT = 0.9 V (%) | 0.0016/0.0012, listed miss | 0.00056/0.00048 | -0.0093/-0.0025, listed miss |
| drop of the well-at-VDD pair at VCP 0.09, 0.12, 0.15 V (mV) | | | -7.1/-7.7, -15.0/-16.6, -28.1/-31.0 |
| cell THD, VCP 0.18 V, 20 % modulation (%) | 6.39/6.34 | | |
| LP THD at 5 Hz, graph deck, VCP 0.1782 V (%) | 0.892/0.941 (H2 0.888/0.939) | | |
| BP THD at 20 Hz, graph deck, VCP 0.1782 V (%) | 11.07/10.61 (H2 10.93/10.51) | | |
| drive current into GP at the two held VCP values (nA) | 84.8/85.2, 64.0/63.8 | 92.8/93.3, 66.0/65.8 | 112.0/112.7, 88.5/88.2 |
| Ibf of one cell (uA) | 2.379/2.377 | 2.420/2.415 | 2.348/2.347 |
| VCN mirror's diode and copy (pA) | 12.4/12.0, 12.3/12.0 | 1.13/1.08, 1.11/1.06 | 52.2/50.7, 52.2/50.7 |

The rows from the graph deck's THD transient to the VCN mirror come from the CI run of commit 99a384f (23 December 2026, a clean clone under `taskset -c 0,1`, tables of commit c1b0839). In that run the filter's LP and BP THD lay within 5.3 % of the transient and their second harmonics within 5.5 %, and the third harmonics, which are logged and not compared, at 1.16 and 1.18 times ngspice's. In runs of the same deck made while that commit was prepared, four times finer time steps with reltol ten times tighter moved every THD figure by under 0.1 %. The drive current at the listed points missed by -3.2 % (tt) and -3.9 % (ff_hot) at VCP 0.03 V, and by +6.7 % (ss_cold), +3.2 % (tt) and +2.3 % (ff_hot) at 0.2 V.

Every f0 lies within 3.7 % of ngspice, Q within 1.1 %, the current within 0.3 % and the drop within 10 %. The DC error of the cascoded cell is about 1e-5 of Ibf and misses its 20 % at tt and ff_hot. At tt the output group's drain sits 0.43 mV above X in ngspice and 0.59 mV in the model, which reads that difference between the table's VDS points. At ff_hot G sits 21 uV below Y in the model and 10 uV from Y in ngspice, and each microvolt at G moves the output by about 0.002 %. With reltol ten times tighter, the largest move of a compared figure was 0.69 % (Q at tt and VCP 0.18 V, where the ngspice Q steps between 0.699 and 0.705 from one VCP to the next).
