# Low-pass cell and pseudo-resistor

The filter's integrators are built from two cells. `khn_prres` is the gigaohm resistor RG with the followers that drive its gates, and `khn_lpf` is the FVF low-pass cell that uses it. Both are sized for now from ngspice runs at the three corners of the specification, and the sizing engine will replace these sizes later.

## khn_prres

RG is an `nfet_01v8` from A to the middle node m in series with a `pfet_01v8` from m to B. The pfet sits in an n-well of its own that is tied to A. Both gates follow A: an nMOS source follower from A drives the pfet gate GP, and a pMOS follower from A (in an n-well tied to its own source GN) drives the nfet gate GN. A closed p+ guard ring on VSS encloses the pair and the pfet's well.

The tuning voltages act on the sources of two nMOS sinks whose gates sit at the ground-referred bias VBN. A higher VCP lowers the current of the pfet's gate follower, so its gate shift and the pfet's source-gate voltage fall, RG rises and the corner frequency falls. Because VBN is ground-referred, the corner barely moves with VDD. VCN works in the same way through a second sink and a pMOS mirror, and sets the nfet's shift above A.

| port | meaning |
| --- | --- |
| A | Y side of RG, and the reference of both gate drives |
| B | G side of RG |
| VCP | tuning voltage, on the source of the pfet drive's sink |
| VCN | nfet shift voltage, on the source of the second sink |
| VBN | ground-referred gate bias of both sinks (an nMOS diode at 1 uA in the bench) |
| VDD, VSS | supply |

| device | role | W/L (um) |
| --- | --- | --- |
| XMN | pair nfet, A to m | 1/2 |
| XMP | pair pfet, m to B, well on A | 2/2 |
| XMFN | nMOS follower, A to GP | 1/8 |
| XMSP | sink of GP, gate VBN, source VCP | 2/2 |
| XMFP | pMOS follower, A to GN, well on GN | 2/2 |
| XMSN, XMDP | pMOS mirror that feeds GN | 1/6 each |
| XMSC | sink of the mirror, gate VBN, source VCN | 1/6 |

The layout is 21.3 um by 9.7 um (206 um2 by the sign-off's `khn_prres.area_um2` in the CI run of commit a12b13b), with a dummy at each end of both device rows.

## khn_lpf

The input current enters X. M1 (two units, drain at X, gate at Y) carries Ibf plus the input, and the follower Mf (gate at VBF) closes the FVF loop. RG runs from Y to G, C runs from G to VSS, and the output group (two units, gates at G) is cascoded by two units with their gates at VBF, so that its drain sits at X like M1's. The output is therefore the input low-pass filtered with a corner of 1/(2 pi RG C) and a DC gain of one, on top of the bias Ibf.

| port | meaning |
| --- | --- |
| X | current input (low-impedance node) |
| OUT | output current, cascoded |
| VBF | gate bias of Mf and of the output cascodes |
| VBP | gate bias of the pMOS source of Ibf |
| VCP, VCN, VBN | passed to RG |
| VDD, VSS | supply |

| device | role | W/L (um), count |
| --- | --- | --- |
| XM1A, XM1B | M1 | 1/8, two units |
| XOA, XOB | output group | 1/8, two units |
| XMFA, XMFB | follower Mf | 4/1, two units |
| XCA, XCB | output cascode | 4/1, two units |
| XMBA, XMBB | pMOS source of Ibf | 4/2, two units |
| XRG | RG | `khn_prres` |
| XC1, XC2 | C, top plate on G | `cap_mim_m3_1`, 22 um by 22 um each, 1.96 pF together at tt (`tests/cases/mim_pair_c.sp`) |

M1 and the output group share one row in common centroid (M1, out, out, M1) with a dummy at each end. The two MIM units lie over the device rows, with their bottom plates on VSS. The layout is 58.3 um by 22.4 um (1307 um2 by the sign-off's `khn_lpf.area_um2` in the CI run of commit a12b13b).

## Bench and results

The `lpf` bench (`benches/lpf.sp`) biases the cell from ideal currents through kit diodes: 1 uA into an nMOS diode for VBN, 2 uA out of a pMOS diode for VBP, and 1 uA into a two-diode stack for VBF. VCN is 0.3 V. The output is held at 0.9 V. VCP is swept over 0.03 V to 0.35 V, the range that reaches both ends of the filter's tuning rows at every corner. The bench also finds, by a secant search, the VCP that puts the cell's corner at 20 Hz / sqrt(8) = 7.07 Hz, which is the cell's corner at the filter's 20 Hz setting. The search starts from the low end of the range and a first guess at 75 mV a decade, so that it never needs a point that may be unsettled. A second `khn_prres` with its own supplies is held at the cell's Y with 1 mV across it either way, and gives RG at each VCP that the bench visits.

The figures below are from the sign-off in the CI run of commit ae5d570 (22 December 2026), on the netlists that Magic extracts with wire resistance and capacitance (`parasitics = "rc"` on both cells). A figure marked "unsettled" rests on an operating point whose G is far from Y, so it is not a property of the cell.

| figure | tt | ss_cold | ff_hot | project row |
| --- | --- | --- | --- | --- |
| -3 dB frequency at VCP = 0.03 V (Hz) | 763 | 29.1 | 2415 | at least 10.61, met |
| -3 dB frequency at VCP = 0.19 V (Hz) | 4.55 | none, unsettled | 103 | between 0.01 and 1000, not measured at ss_cold |
| -3 dB frequency at VCP = 0.35 V (Hz) | none, unsettled | none, unsettled | 2.85 | at most 5.30, not measured at tt and ss_cold |
| VCP for a 7.07 Hz corner (V) | 0.176 | 0.058 | 0.299 | |
| THD at 5 Hz, 20 % modulation, VCP = 0.19 V (%) | 8.1 | 15.7, unsettled | 0.34 | at most 2, missed |
| THD at 5 Hz, 20 % modulation, 7.07 Hz setting (%) | 6.0 | 6.7 | 5.4 | at most 2, missed |
| DC output error against M1's current, VCP = 0.19 V (%) | 0.019 | 93, unsettled | 0.011 | at most 1, missed at ss_cold |
| change of the corner for VDD at 1.71 V or 1.89 V, 7.07 Hz setting (%) | 1.2 | 1.0 | 1.0 | at most 10, met |
| largest distance of G from Y, `g_settle_mv` (mV) | 808 | 2532 | 0.042 | at most 0.1, missed at tt and ss_cold |

Every row of the cell but `lpf_g_settle` is a stretch row, which the sign-off prints and which gates nothing. `lpf_g_settle` is binding, so a bench that cannot show its operating points settled fails, and its misses stand in the pending list. The -3 dB frequency at a fixed VCP spreads over three decades between ss_cold and ff_hot, because the pfet's weak-inversion current depends strongly on temperature and the follower tracks only part of it. The VCP range is therefore wide, and the 20 Hz setting moves from 0.06 V to 0.30 V over the corners.

The THD misses are set by the pair itself. Both gates are referred to A and not to the middle of the pair, so the current for a given voltage across RG is larger when B is above A than when it is below, and near the corner the voltage across RG is a large part of the swing at Y. Inside the filter the cells run at a much smaller modulation at 5 Hz, so the filter's own THD rows are decided by its `thd` bench, which is not built yet.

## Settled operating points

G is held at DC only by RG and by the junctions that touch it, so the pair's current pulls it to Y with at most a few UT/RG (about 3e-18 A at ss_cold and VCP 0.35 V). ngspice accepts an operating point once the node voltages stop moving and each device current agrees with its linear prediction within reltol and abstol. It can therefore stop with G anywhere that the pair passes less current than this test resolves, and its transient fallback leaves G wherever the short ramp left it.

The bench seeds G at Y. A first operating point at the low VCP, where RG is smallest, gives Y, and `alterparam` and `reset` put that value into `.nodeset v(xdut.g)`. Each figure's operating point is then solved with `op` at the same bias before its AC or transient analysis, which solves the same point in the same way, and the bench prints the distance of G from Y (CI run of commit ae5d570):

| figure | point | tt (mV) | ss_cold (mV) | ff_hot (mV) |
| --- | --- | --- | --- | --- |
| `g_settle_lo_mv` | VCP = 0.03 V | 0.0003 | 0.0016 | 0.012 |
| `g_settle_mid_mv`, `g_settle_thd_mid_mv` | VCP = 0.19 V | 0.038 | 2532 | 0.013 |
| `g_settle_hi_mv` | VCP = 0.35 V | 808 | 890 | 0.042 |
| `g_settle_set_mv` | 7.07 Hz setting | 0.0042 | 0.0017 | 0.022 |
| `g_settle_thd_set_mv` | 7.07 Hz setting, before the transient | 0.0042 | 0.0098 | 0.022 |
| `g_settle_vdd_low_mv` | 7.07 Hz setting, VDD = 1.71 V | 0.0083 | 0.028 | 0.019 |
| `g_settle_vdd_high_mv` | 7.07 Hz setting, VDD = 1.89 V | 0.013 | 0.0049 | 0.020 |

`g_settle_mv` is the largest of these, and the project row `lpf_g_settle` holds it at 0.1 mV. At ff_hot, G sits 12 uV to 42 uV from Y. The 12 uV at the middle VCP is a real drop, most likely the junction leakage at 85 C flowing through the pair, because a 2 s transient from the same point on the schematic netlist keeps it (see the checks of the bench below). The points at tt and VCP 0.35 V and at ss_cold and VCP 0.19 V and 0.35 V are not settled, and their rows miss. The bench lists `f3db_mid_hz` and `f3db_hi_hz` in `may_fail`, because an unsettled point may leave no -3 dB crossing in the swept band.

### Simulator options

The sign-off's `[spice] options` are `gmin=1e-21 reltol=1e-5 abstol=1e-15 vntol=1e-8`. gmin sits across every junction, including the pfet's drain junction from G to Y and the nfet's junction from the middle node to VSS, so it must stay far below 1/RG. The table gives the worst `g_settle` figures of `signoff sim` runs of the `lpf` bench of commit a8bf1aa that changed only these options, made while that commit was prepared.

| gmin | abstol | tt, VCP 0.35 V | ss_cold, VCP 0.19 V and 0.35 V | ff_hot, worst | 7.07 Hz setting, tt and ss_cold | result |
| --- | --- | --- | --- | --- | --- | --- |
| 1e-15 | 1e-15 | 821 mV | 827 mV, 755 mV | 0.024 mV | 0.075 mV, 0.083 mV | every figure prints, but the unsettled -3 dB frequencies are set by gmin (0.0014 Hz) and read as passes, and gmin's own current puts the 20 Hz setting near the limit |
| 1e-18 | 1e-18 | 808 mV | run voided | 0.012 mV | 0.014 mV, voided | at ss_cold one AC run of the secant search found no crossing, which ends the run |
| 1e-21 | 1e-21 | 840 mV | run voided | 0.048 mV | 0.0076 mV, voided | as above, in 94 s against 31 s |
| 1e-18 | 1e-15 | 808 mV | 2243 mV, 891 mV | 0.017 mV | 0.0049 mV, 0.0085 mV | as the chosen set |
| 1e-21 | 1e-15 | 808 mV | 2532 mV, 890 mV | 0.042 mV | 0.0042 mV, 0.0095 mV | chosen |

So a smaller abstol makes the operating point fail outright rather than settle, and no set of options settles the three high-RG points. Other changes were tried on copies of the bench and the extracted netlist at ss_cold while this revision was prepared, and none is kept in the project:

- A `.nodeset` of G alone gave the same unsettled results to six digits as no seed.
- A DC sweep of VCP from 0.03 V, in which each point starts from the last, lost G above 0.13 V with gmin and abstol at 1e-15, and above 0.11 V with both at 1e-21.
- Other values of `pivtol` and `pivrel`, and the KLU solver, left G unsettled at VCP 0.19 V and 0.35 V.

### Why the extracted netlist does not settle

On the schematic netlist the same bench settles tt at VCP 0.35 V (0.0013 mV, RG 2.4 TOhm) and ss_cold at 0.19 V (0.0001 mV, RG 3.6 TOhm), and fails only at ss_cold and 0.35 V. With `parasitics = "rc"`, G is a network of wire pieces joined by resistors down to 0.14 Ohm (the strap between the two MIM top plates), some 1e16 times stronger than RG. The LU factorisation cancels those conductances against each other and leaves an error of about 1e-15 S on G, which swamps 1/RG. A four-resistor deck shows it: 1 V through 1e15 Ohm into a node tied by 0.14 Ohm to a second node with 1e16 Ohm to ground gave 0.627 V instead of 0.909 V, and still 0.924 V with 1 MOhm in place of the 0.14 Ohm (a 13 Ohm piece stays in). On edited copies of the extracted netlist at ss_cold, with gmin and abstol at 1e-21, G stayed within 0.1 mV of Y up to VCP 0.25 V with all G pieces merged into one node, up to 0.23 V with every G resistor multiplied by 1000, and only up to 0.15 V with the 0.14 Ohm strap raised to 7 Ohm. So the extracted cell settles up to an RG between 29 GOhm and 2.4 TOhm at these options.

### RG that each point reaches

RG from the probe pair, in GOhm, in the CI run of commit ae5d570. The probe has a floating middle node of its own and does not settle where G does not, so those entries come from the schematic netlist, or from the exponential law where that does not settle either.

| point | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| VCP = 0.03 V | 0.096 | 2.26 | 0.034 |
| 7.07 Hz setting | 10.3 | 9.28 | 11.6 |
| VCP = 0.19 V | 16.1 | 3600, schematic netlist | 0.79 |
| VCP = 0.35 V | 2400, schematic netlist | about 6e6, extrapolated at 50 mV a decade from 0.03 V and 0.19 V | 28.8 |

The largest RG is therefore near 6e15 Ohm, at ss_cold and VCP 0.35 V, where the pair passes at most about 3e-18 A. The gate shift set by a replica of the pair's pfet, which the plan names, would narrow the VCP range and keep every point of a bench below the RG that the extracted netlist can settle.

## Contacts over field oxide

A random fault draw showed that a `licon1` left over field oxide (a dummy pfet's poly deleted in `khn_prres`) passes both the kit's KLayout deck and Magic's DRC. `layout/licon_check.py` stands in for them. It flattens each GDS and reports every `licon1` shape (66/44) that is not wholly over poly, diff or tap, with its cell and its box in um. `make` runs it on every layout before the sign-off. The planted fault `orphan_licon` deletes one pfet dummy's poly in the built `khn_prres.gds` and requires the check to report it. The pending row of the draw keeps its `tool:` reason while the kit's decks miss such a contact.

## Checks of the bench

`tests/test_lpf.py` runs the bench on the schematic netlist and holds its figures against second calculations:

- The -3 dB frequency at the middle VCP at tt against 1/(2 pi RG C), with RG from a DC run of `khn_prres` alone at the bench's own Y, VCP and VCN (`tests/cases/prres_dc.sp`, plus and minus 1 mV across RG) and C from an AC run of the two MIM units (`tests/cases/mim_pair_c.sp`). The test requires a ratio between 0.75 and 1.33.
- The bench's own Fourier sum over the last two periods against ngspice's `fourier` over the last period, within 15 %.
- `g_settle_mv` against the largest of the eight points that the bench prints, at tt.
- The settling and the DC error at ff_hot against a second simulation. The same operating point at the middle VCP runs into a 2 s transient with IN at zero (`tests/cases/lpf_g_release.sp`, over a thousand times RG C), and the distance of G from Y and the DC error at its end must agree with the bench's within 20 %.
- A leak of 0.2 pA drawn out of G at tt (`tests/cases/lpf_g_leak.sp`). The distance of G from Y at the middle VCP must equal the leak times the probe's RG within 20 %, and the bench must report the cell unsettled.
- G started at 0 V at ss_cold, with the middle and high VCP at 0.40 V and 0.45 V, past the reach of the solver (`tests/cases/lpf_g_far.sp`). The bench must report those points unsettled, and the low VCP settled.

In the CI run of commit ae5d570, RG was 16.1 GOhm, C was 1.96 pF and the ratio of the -3 dB frequency to 1/(2 pi RG C) was 0.949. Both Fourier sums gave 7.90 %. At ff_hot, G sat 0.01229 mV from Y both in the bench and after the 2 s transient, and the DC error was 0.00448 % in both. With the leak, G sat 3.40 mV from Y against 3.22 mV for the leak times RG, and `g_settle_mv` was 1912 mV. With G started far, the low VCP settled to 1e-6 mV and the middle VCP was left 874 mV from Y.
