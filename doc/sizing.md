# Sizing for least area

A sizing of the filter sets C and its kind, the unit sizes and counts of every mirror group, Ib and Ibf, the pseudo-resistor pair with its drive, VCN and the datasheet VCP range. `khn size` chooses it: it reads the locked limits for the corners and rows and `design/khn.toml` for the design choices and the search space, and writes the chosen sizing to `design/khn.sizing.json`. That file is generated, says so in its first lines, and holds the sizing in the same tables as `design/khn.toml`, with the engine's predictions at every corner and the margin of every row. `khn predict` reads it where it exists (guide Engine model and predictions).

```
.venv/bin/khn size                 # search, check with the full model, and write design/khn.sizing.json
make size                          # the same into build/size, which the sign-off holds equal to the committed file
```

`--jobs` sets the number of worker processes (by default the cores that the process may use), and `--design`, `--limits`, `--tables` and `--out` name other files. The search takes its tuples two at a time whatever the number of workers, so the file does not depend on it.

The cells are still drawn to the hand sizing in `design/khn.toml` (the pair 2/2 with 1/2, divider units 1/2, C of two 22 um x 22 um MIM units, and the gains of the plan), and the proof tests and the `lpf` bench use that sizing. The engine's sizing is drawn once the schematics are written from it.

## The chosen design

The figures in this section are those of `design/khn.sizing.json` as `khn size` wrote it at commit 3691f6a. They are the same as at commit d2314b0, whose CI run (`taskset -c 0,1`, fresh clone, empty HOME) rebuilt that file byte for byte in the sign-off. Commit 3691f6a changed only the wording of one reason in the file.

| part | chosen | hand sizing |
| --- | --- | --- |
| mirror unit (M1 and every output group) | 1/8 | 1/8 |
| gains as units over M1's 2 units: H, a1, HBP, a0 | 2, 1, 1, 5 (1, 0.5, 0.5, 2.5) | 2, 4, 2, 10 (1, 2, 1, 5) |
| HLP, HBPO and HHP | 1 unit each (0.5) | 1 unit each (0.5) |
| units on G1, G2 and G3 | 5, 8 and 1 | 9, 13 and 4 |
| C | two MIM units of 20.01 um x 19.72 um over the cell's rows | two MIM units of 22 um x 22 um |
| Ibf | 1.83 uA | 2 uA (2.38 uA from the source) |
| Ibf source and pMOS mirror unit | 8/1, 4 units in each source and in the VBP diode | 4/2, 2 units, and an 8/2 diode |
| LP inverter | 10 diode and 10 copy units of 8/1 | 2 and 2 units of 4/2 |
| pair | pfet 2/4 with nfet 1/2, 16 replica units of 2/4 | pfet 2/2 with nfet 1/2, 16 replica units of 2/2 |
| divider units (both 16:1 stages) | 2/4 | 1/2 |
| VCN | 0.25 V | 0.25 V |
| datasheet VCP range | 0.010 V to 0.067 V | 0.035 V to 0.1 V |
| predicted area | 9576 um2 | 9740 um2 |

The hand sizing's area is the figure of the same area model for `design/khn.toml` at commit 3691f6a.

The VCP that gives 30 Hz, 20 Hz and 15 Hz at each corner:

| corner | 30 Hz | 20 Hz | 15 Hz |
| --- | --- | --- | --- |
| tt | 0.0232 V | 0.0400 V | 0.0513 V |
| ss_cold | 0.0209 V | 0.0354 V | 0.0450 V |
| ff_hot | 0.0303 V | 0.0512 V | 0.0659 V |
| ss_hot | 0.0112 V | 0.0324 V | 0.0473 V |
| fs_hot | 0.0115 V | 0.0330 V | 0.0479 V |

Each row of the specification at its worst corner, as the engine predicts it for this sizing. The margin is the distance inside the limit as a share of the limit (of the band's width for Q):

| row | worst corner | predicted | limit | margin |
| --- | --- | --- | --- | --- |
| `supply_current` | ff_hot | 46.38 uA | at most 100 uA | 53.6 % |
| `f0_reaches_30hz` | ss_hot | 30.70 Hz | at least 30 Hz | 2.3 % |
| `f0_reaches_15hz` | ff_hot | 14.69 Hz | at most 15 Hz | 2.1 % |
| `q_at_20hz` | ff_hot | 0.6575 (0.631 to 0.685 at 3 sigma of psi mismatch) | 0.601 to 0.813 | 26.7 % |
| `lp_thd_5hz` | tt | 1.645 % | at most 2 % | 17.7 % |
| `bp_offset` | fs_hot | 0.028 % | at most 3 % | 99.1 % |
| `area` | | 9576 um2 | at most 15000 um2 | 36.2 % |
| `lp_offset` | fs_hot | 0.015 % | at most 3 % | 99.5 % |
| `bp_reject_1hz` | ff_hot | 22.38 dB | at least 20 dB | 11.9 % |
| `hp_reject_1hz` | ff_hot | 49.46 dB | at least 40 dB | 23.6 % |
| `f0_supply_shift` | ss_cold | 0.019 % | at most 10 % | 99.8 % |

The offsets are the systematic ones of the model, without mismatch, and the supply shift leaves out the drive's path from VDD (guide Engine model and predictions). Of the stretch rows, `bp_thd_20hz` is predicted at 17.3 % at tt, and at ss_hot and fs_hot the large-signal model cannot follow BP at 20 Hz, because RG would carry more than the 40 mV that the pair table holds. The other stretch rows have no term in the model yet.

The drive holds its limits: the sigma of ln RG is 0.097 at tt (0.061 from the pair, 0.075 from the drive), the largest RG over the range is 1.59e10 ohm against the 4.83e10 ohm at which the extracted cell was shown settled, and the replicas' leak at GP is 3.8 % of I_t at ss_hot at the top of the range. At ss_cold and 1.71 V the VBP diode's gate node sits at 0.600 V and the LP inverter diode's at 0.601 V, against the 0.6 V that the nMOS groups feeding them need, so the shortfall of the hand sizing (0.47 V and 0.32 V) is gone.

## How the search works

1. The settled RG is the engine's RG of the hand sizing at the point where the `lpf` bench showed G of the extracted cell settled (ss_cold at VCP 0.1 V, 0.081 mV in the CI run of commit 8bf4f72): 4.83e10 ohm. No sizing may reach a larger RG over its range. It lies under the 5.6e10 to 6.1e10 ohm to which the junction at G caps RG at ff_hot, so the junction never binds first.
2. The pair and divider are chosen once, as the least `khn_prres` area whose sigma of ln RG stays at or under 0.1 at the 20 Hz setting at tt. For each pair geometry of the tables and each divider unit width (1, 2 and 4 um), the divider unit is lengthened in 0.5 um steps until the limit holds.
3. The count tuples are every a1, HBP and a0 in the search space whose ideal Q, widened by 3 sigma of psi mismatch, stays inside 0.601 to 0.813. The sensitivities of ln Q to ln psi1 and ln psi2 come from the graph's closed form in sympy; at a1 = 2 they are -0.25 and +0.25, and at a1 = 0.5 they are -0.10 and +0.10, so a small a1 makes Q less sensitive to mismatch. 48 tuples pass.
4. Each tuple is searched with each mirror unit (1/8 and 2/4), in order of the least area that it could reach, and a tuple is left out once two candidates of smaller area are ready for the full check. For one tuple:
   - LP THD is taken from the large-signal model at tt and ss_cold at the plan's Ibf and scaled as 1/Ibf. The least Ibf that keeps it under 1.8 % (the row less a 10 % margin) and the most that keeps the supply under 90 uA bound Ibf.
   - The pMOS unit is the one of least area among 4/2, 8/1, 16/1 and 16/0.5 whose diodes, at the unit count that carries their current, keep their gate node at 0.6 V or above at ss_cold and 1.71 V.
   - Within the least-area step of the pMOS count, Ibf balances the THD and supply margins (scipy's bounded scalar minimiser).
   - For each capacitor option, the tuning law ln RG against VCP is solved at every corner (it does not depend on C), and f0 follows C, the gate load and the wiring on each G. The least C is where the largest RG over the range meets the settled RG, less 2 %; the most C is where the VCP of 30 Hz (with the tuning margin) meets the 0.01 V floor of the range, plus 0.5 mV. Both are found with scipy's Brent solver. The search keeps the least area and then the largest C that costs no more.
5. The candidates of least area are checked two at a time with the full model at every corner: the datasheet range is solved from it, snapped outward to 1 mV, and every binding row must keep its margin (2 % on the tuning rows, 3 sigma on Q, 10 % on the others), with the drive's limits and the headroom. A candidate that misses only the LP THD is searched again from the full model's THD. The first candidate that passes is written.

A specification that no candidate can meet ends with the row that came nearest, the best value that any candidate reached for it and its limit, and writes no file. `test_a_limit_just_past_the_least_area_ends_infeasible_and_names_it` checks this with the area row set 1 % under what one tuple can reach.

## Capacitor kind

The search weighs three ways to make C, and the figures below are those of the chosen tuple in the same run:

| option | least area | C per cell | datasheet VCP range | why |
| --- | --- | --- | --- | --- |
| MIM over the rows of the cell | 9576 um2 | two units of 20.01 um x 19.72 um | 0.010 V to 0.067 V | the units lie over the mirror rows, inside the footprint that the rows need anyway, so they add no area until they are wider than the cell |
| MOS capacitor (nfet, gate on G) | 10067 um2 | two 6.34/8 units | 0.046 V to 0.099 V | 8 fF/um2 or so, but it needs its own row beside the cell, and its C follows G |
| MIM beside the rows | 10550 um2 | two units of 13.79 um x 13.79 um | 0.040 V to 0.099 V | the same MIM, whose footprint now adds to the cell |

The MIM over the rows wins because its area is free, so the engine takes as much C as the VCP floor allows. The two options that cost area stop at the least C that the settled RG allows, with the range shifted up. The MOS capacitor is also the least stable of the three: its gate capacitance is read at G from the device tables at each corner, and it is not linear in the voltage on G.

Note that the wiring on G scales with the MIM area in the model (the drawn cell's 104.3 fF to VSS lies over its two units), so the figure for a C other than the drawn one is an estimate until the sized cell is drawn and extracted (`make wiring`).

## Gate load on each G

Each integrator's C is the capacitor, the gates of every output group on its G and the wiring. The output groups are units of the output device, and their count on each G follows from the gains:

| node | groups |
| --- | --- |
| G1 of LPF-1 | a1, HBP, HBPO and HHP (HHP twice, for its -2 y1 term) |
| G2 of LPF-2 | a0, HLP, HBPO and HHP |
| G3 of LPF-3 | a1 |

A larger gain therefore also lowers psi of its own integrator, and psi1 and psi2 differ. In the hand sizing the 13 units add about 0.60 pF to G2 against 1.96 pF of MIM at tt, so psi2 is about 7 % below psi1 at the 20 Hz setting and Q falls from 0.707 to 0.694 (`khn predict`, CI run of commit a1f3495). In the chosen sizing G2 carries 8 units and psi2 is 6.6 % below psi1 at tt.

## Margin on the tuning rows

A sizing must meet `f0_reaches_30hz` and `f0_reaches_15hz` with a margin, because the engine's cell corner and the supply both move the ends of the tuning range. `[margins] tuning_pct` in `design/khn.toml` sets it, as a share of each limit: f0 at the low end of the VCP range must reach 30 Hz times (1 + margin) at the worst corner, and f0 at the high end must stay under 15 Hz times (1 - margin).

The margin is 2 %, made of two parts:

- The engine's error at the low end of the VCP range. `test_cell_corner_with_the_filter_loads_holds_within_3_percent` runs the extracted `khn_lpf` at VCP 0.035 V with 2, 9 and 13 output units on G (tt and ss_hot) and holds the engine's -3 dB frequency of each within 3 %. The engine lies 0.6 % to 1.0 % above the extracted cell, the most at ss_hot with 2 units (CI run of commit a1f3495).
- The loss of the cell's corner frequency with VDD at 1.71 V, 0.8 % at ss_hot (fifth review of the plan).

Their sum is 1.8 %, which is rounded up to 2 %. `test_tuning_margin_covers_the_engine_error_and_the_supply` fails if the measured error and the 0.8 % grow past the margin in `design/khn.toml`.

## Checks against ngspice

`tests/test_size_deck.py` builds a graph deck of three cells sized as the engine's sizing says (its unit sizes, source and VBP diode units, MIM units, pair, replica and divider, with every G loaded by its groups and by the model's wiring), with ideal mirrors for the gains, and runs it at tt at the sizing's VCP of 20 Hz. The engine's figures must hold within 20 %. In the CI run of commit d2314b0 the deck gave Q 0.650 against 0.658, f0 19.88 Hz against 20.00 Hz, and a supply current of 46.16 uA (from the deck's Ibf and cell currents through the engine's branches) against 46.17 uA.

Two parts of the engine rest on figures that no table holds directly, and each is checked against a second computation:

- A replica of a pfet other than the drawn 2/2 sets the shift sp from the device tables: the drive table's sp plus the difference of the two replicas' VSG at the replica's current. For the drawn replica itself, the device tables give the drive table's sp within 0.1 mV at tt, ss_cold, ff_hot and ss_hot (`test_replica_shift_from_the_device_tables_matches_the_drive_table`).
- The sigma of ln RG is the pair's own sigma from the mismatch table and the drive's, which is the sampled sigma of the drawn `khn_prres` (0.168 at VCP 0.06 V) less the drawn pair's own in quadrature, scaled by Pelgrom weights of the divider unit and the replica against the drawn ones. The weights take the n and p devices to have one Pelgrom coefficient. `test_rg_sigma_scales_the_divider_by_hand` holds the scaling to a hand calculation, and the drawn drive returns the sampled sigma.

## What the engine leaves out

- The drive's tuning law is the drawn drive's, with its 1/16 sink and two 16:1 stages. Divider units of another size keep the ratios, and the law is taken to stay the same; the drain-voltage effects of the longer copies are not in the tables.
- The mismatch of the mirror groups and the offset sigma are not weighed yet, so the unit of 8 um2 of gate is a design choice and not a result.
- The noise and supply-rejection rows have no term in the model.
- The search's THD is scaled from two corners and the full check runs the full model at all five. In the run above, the second candidate of the first pair missed the LP THD (2.09 % against 1.8 % at its worst corner) and the first passed, so no tuple was searched again.
