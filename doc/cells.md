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

The `lpf` bench (`benches/lpf.sp`) biases the cell from ideal currents through kit diodes: 1 uA into an nMOS diode for VBN, 2 uA out of a pMOS diode for VBP, and 1 uA into a two-diode stack for VBF. VCN is 0.3 V. The output is held at 0.9 V. VCP is swept over 0.03 V to 0.35 V, the range that reaches both ends of the filter's tuning rows at every corner. The bench also finds, by a secant search, the VCP that puts the cell's corner at 20 Hz / sqrt(8) = 7.07 Hz, which is the cell's corner at the filter's 20 Hz setting.

The figures below are from the sign-off in the CI run of commit a12b13b (22 December 2026), on the extracted netlists.

| figure | tt | ss_cold | ff_hot | project row |
| --- | --- | --- | --- | --- |
| -3 dB frequency at VCP = 0.03 V (Hz) | 763 | 29.1 | 2414 | at least 10.61, met |
| -3 dB frequency at VCP = 0.19 V (Hz) | 4.54 | 0.0186 | 103 | between 0.01 and 1000, met |
| -3 dB frequency at VCP = 0.35 V (Hz) | 0.030 | 0.0014 | 2.85 | at most 5.30, met |
| VCP for a 7.07 Hz corner (V) | 0.176 | 0.058 | 0.299 | |
| THD at 5 Hz, 20 % modulation, VCP = 0.19 V (%) | 8.1 | 25.7 | 0.34 | at most 2, missed |
| THD at 5 Hz, 20 % modulation, 7.07 Hz setting (%) | 6.0 | 6.4 | 5.4 | at most 2, missed |
| DC output error against M1's current (%) | 0.0012 | 0.0005 | 0.0042 | at most 1, met |
| change of the corner for VDD at 1.71 V or 1.89 V, 7.07 Hz setting (%) | 1.3 | 1.0 | 1.0 | at most 10, met |

All rows of the cell are stretch rows, which the sign-off prints and which gate nothing. Note that the -3 dB frequency at a fixed VCP spreads over three decades between ss_cold and ff_hot, because the pfet's weak-inversion current depends strongly on temperature and the follower tracks only part of it. The VCP range is therefore wide, and the 20 Hz setting moves from 0.06 V to 0.30 V over the corners. The bias block of the next release is meant to make RG track process and temperature.

The THD misses are set by the pair itself. Both gates are referred to A and not to the middle of the pair, so the current for a given voltage across RG is larger when B is above A than when it is below, and near the corner the voltage across RG is a large part of the swing at Y. At the middle VCP the corner at ss_cold lies far below 5 Hz, so the output there is mostly attenuated signal and its THD is large. Inside the filter the cells run at a much smaller modulation at 5 Hz, so the filter's own THD rows are decided by its `thd` bench, which is not built yet.

## Checks of the bench

`tests/test_lpf.py` runs the bench at tt on the schematic netlist and holds two of its figures against second calculations:

- The -3 dB frequency at the middle VCP against 1/(2 pi RG C), with RG from a DC run of `khn_prres` alone at the bench's own Y, VCP and VCN (`tests/cases/prres_dc.sp`, plus and minus 1 mV across RG) and C from an AC run of the two MIM units (`tests/cases/mim_pair_c.sp`). The test requires a ratio between 0.75 and 1.33. In a run of the test at commit a12b13b, RG was 16.1 GOhm, C was 1.96 pF and the ratio was 0.949.
- The bench's own Fourier sum over the last two periods against ngspice's `fourier` over the last period, within 15 %. In the same run both gave 7.90 % at the middle VCP.
