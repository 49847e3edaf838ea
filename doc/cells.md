# Low-pass cell and pseudo-resistor

The filter's integrators are built from two cells. `khn_prres` is the gigaohm resistor RG with the drives of its gates, and `khn_lpf` is the FVF low-pass cell that uses it. Both are sized for now from ngspice runs at the corners of the specification, and the sizing engine will replace these sizes later.

## khn_prres

RG is an `nfet_01v8` from A to the middle node M in series with a `pfet_01v8` from M to B. The pfet sits in an n-well of its own that is tied to A. A closed p+ guard ring on VSS encloses the pair and that well.

Both gates are driven relative to A. The pfet's gate GP is set by a replica of the pair's pfet: 16 fingers of the same 2/2 device, with source and well at A and gate and drain at GP, which carry a tuning current I_t. At a small voltage across it the pair's pfet then conducts like one replica finger, so its resistance is about 16 UT / I_t, with no threshold voltage in it. I_t is divided down from the current of an nMOS sink whose source is VCP and whose gate sits at the ground-referred bias VBN: a pMOS mirror and then an nMOS mirror, each of 16 diode units and one copy, divide the sink's current by about 250. A higher VCP gives less sink current, a smaller I_t, a larger RG and a lower corner, and because VBN is ground-referred the corner barely moves with VDD. The nfet's gate GN is driven as before by a pMOS follower from A, in an n-well tied to its own source, whose current a second sink sets from VCN through a pMOS mirror.

| port | meaning |
| --- | --- |
| A | Y side of RG, and the reference of both gate drives |
| B | G side of RG |
| VCP | tuning voltage, on the source of the VCP sink |
| VCN | nfet shift voltage, on the source of the VCN sink |
| VBN | ground-referred gate bias of both sinks (an nMOS diode 4/2 at 1 uA in the benches) |
| VDD, VSS | supply |

| device | role | W/L (um) |
| --- | --- | --- |
| XMN | pair nfet, A to M | 1/2 |
| XMP | pair pfet, M to B, well on A | 2/2 |
| XMR0 to XMR15 | replica, one device of 16 fingers, source and well on A, gate and drain on GP | 2/2 each |
| XMSP | VCP sink, gate VBN, source VCP, drain PD | 1/16 |
| XMPD0 to XMPD15, XMPC | pMOS divider: diode units on PD and the copy into ND | 1/2 each |
| XMND0 to XMND15, XMNC | nMOS divider: diode units on ND and the copy that draws I_t from GP | 1/2 each |
| XMSC | VCN sink, gate VBN, source VCN | 1/6 |
| XMDP, XMSN | pMOS mirror that feeds GN | 1/6 each |
| XMFP | pMOS follower, A to GN, well on GN | 2/2 |

The schematic gives each finger its own instance with the drain and source areas of the drawn row, where a strip shared by two fingers counts half to each. The replica's eight drain strips at GP all lie inside the row and the nine source strips on A take both ends, so the p+ that GP touches in the A well is as small as a 16-finger device allows. Its leakage at 85 C flows into GP and takes part of I_t away from the replica's channels, which raises RG.

### Layout

The cell is 48.57 um by 10.815 um (525 um2 by the layout script). Its rows run from the VSS rail at the bottom to the VDD rail at the top:

| row | devices |
| --- | --- |
| N | the nMOS divider: a dummy, eight diode fingers and the copy XMNC in one diffusion, a break, eight more diode fingers, a dummy |
| S | the sinks XMSP and XMSC between dummies, then XMDP and XMSN in a VDD well of their own, between dummies |
| G | inside the guard ring: XMN, then in the A-tied well XMP, a dummy, the replica XMR as one 16-finger device, a dummy |
| P | the pMOS divider in the VDD well, drawn as row N, with well taps at both ends and in the break |

XMFP and its GN tap sit at the left end, in the GN well. The A tap runs as a strip along the replica's row and carries A, because every p+ diffusion must lie within 15 um of an n tap of its well. The extraction gives the replica 4.64 um2 of p+ on GP against 5.22 um2 on A. `khn_lpf` places the cell to the right of its row C.

### Why unit rows

The divider has to divide by about 250 with the same ratio at every corner, because each change of the ratio between corners widens the VCP range by UT times its logarithm, and the largest RG sits at the top of the range at ss_cold, where RG grows by a factor of e for about 30 mV of VCP. Three ways were weighed in a study run while this revision was prepared, on schematic decks of the drive and the pair at Y = 0.84 V with C of 1.96 pF (tt), 2.207 pF (ss_cold) and 1.732 pF (ff_hot) and without the output gate's capacitance (not part of the project):

| divider | division over the corners | VCP range for 15 Hz to 30 Hz | largest RG |
| --- | --- | --- | --- |
| two 16:1 rows of 1/2 units, sink 1/16 (drawn) | 226 to 273 | 0.039 V to 0.096 V (58 mV) | 4.3e10 ohm |
| diodes 4/1 with copies 1/8 (ratio set by W/L), sink 1/16 | 100 (ff_hot) to 210 (ss_cold) | 0.046 V to 0.133 V (87 mV) | 9.1e10 ohm |
| diodes 4/1 with copies 1/4, sink 1/16 | 33 to 44 | 0.093 V to 0.160 V (67 mV) | 5.2e10 ohm |

A ratio set by W/L puts short and long devices against each other, whose thresholds and slopes move differently with process and temperature, so the division halves from ss_cold to ff_hot and the largest RG doubles. The unit rows keep it within 10 % of its mean. They cost little area here, because each row shares its diffusion between fingers: the pMOS divider row is about 42 um by 2.7 um, against the 558 um2 a pair that the fourth review estimated for separate units at the generator's pitches (Design review of the architecture, Fourth review, finding 21), and the whole cell with both drives takes 525 um2.

A sink and a first mirror shared by the three cells of the filter would save one sink and one pMOS diode row in two of the cells, about 2 x 160 um2 against a filter budget of 15000 um2. It would also put each copy far from its diode, and `khn_prres` would lose its VCP pin, so that its own bench could no longer tune it. It is left to the sizing engine, which will size the filter as a whole.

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

M1 and the output group share one row in common centroid (M1, out, out, M1) with a dummy at each end. The two MIM units lie over the device rows, with their bottom plates on VSS. `khn_prres` stands to the right of row C, because at 48.6 um it no longer fits below the end of row A. The layout is 79.3 um by 22.4 um (1776 um2 by the layout script).

## Bench and results

The `lpf` bench (`benches/lpf.sp`) biases the cell from ideal currents through kit diodes: 1 uA into an nMOS diode for VBN, 2 uA out of a pMOS diode for VBP, and 1 uA into a two-diode stack for VBF. VCN is 0.25 V (see "Drop from Y to G at 85 C" below for why it is not 0.3 V). The output is held at 0.9 V. G carries the gates that LPF-2 of the filter puts on it: beside the cell's own output group of 2 units, the testbench adds 11 units of the output device (`sky130_fd_pr__nfet_01v8`, 1/8), each repeated on its own line, with a 4/1 cascode each at VBF into a 0.9 V source of their own, so that I(OUT) still carries only the cell's own group. The cell itself never holds these units. With them, the cell's rows of 10.61 Hz and 5.30 Hz at the ends of the VCP range stand for the filter's 30 Hz and 15 Hz with the heavier of its two gate loads, and `test_bench_loads_g_as_lpf2` holds the count to the sizing. The bench visits only the datasheet VCP range of `design/khn.toml`, 0.035 V to 0.1 V: both ends, its middle (0.0675 V) and the VCP that puts the cell's corner at 20 Hz / sqrt(8) = 7.07 Hz, which is the cell's corner at the filter's 20 Hz setting. Every analysis runs on the KLU solver (see "Simulator options" below). A secant search finds that VCP from the low end and a first guess at 90 mV a decade, with every step kept inside the range and at most six AC runs. The search stops when its last two points coincide, so that it never divides by zero, and where it has not reached 7.07 Hz within 1 % the bench prints a plain line saying so and none of the figures of the setting, so that their rows fail.

A second `khn_prres` with its own supplies is held at the cell's Y with nothing across it at DC. Its RG at each VCP that the bench visits is read from the AC current of its B side at 1 mHz, in the same AC runs that give the cell's corner, and the current that its drive draws from Y (I_t and the leakage of the A well) is read at each operating point. The probe is switched off (every source of its own at 0 V) before the transients, because with it alive some transients crawled for over half an hour at ss_cold and fs_hot on the extracted cell, while the same transients with it off took 9 to 17 s in runs made while this change was prepared. The sink current is read at the cell's VCP pin, which carries nothing else. For the supply shift the bench moves VDD to exactly 1.71 V and 1.89 V, the ends of the operating range, whatever the corner's own VDD.

The figures below are from the sign-off in the CI run of commit 8bf4f72, on the netlists that Magic extracts with wire resistance and capacitance (`parasitics = "rc"` on both cells), with G loaded as LPF-2's is.

| figure | tt | ss_cold | ff_hot | ss_hot | fs_hot | project row |
| --- | --- | --- | --- | --- | --- | --- |
| -3 dB frequency at VCP = 0.035 V (Hz) | 9.88 | 9.00 | 11.8 | 8.40 | 8.53 | at least 10.61, missed at all but ff_hot |
| -3 dB frequency at VCP = 0.0675 V (Hz) | 4.31 | 3.32 | 6.29 | 4.51 | 4.58 | between 0.01 and 1000, met |
| -3 dB frequency at VCP = 0.1 V (Hz) | 1.79 | 1.12 | 3.51 | 2.57 | 2.60 | at most 5.30, met |
| VCP for a 7.07 Hz corner (V) | 0.0484 | 0.0432 | 0.0615 | 0.0439 | 0.0447 | |
| RG at VCP = 0.035 V, the 7.07 Hz setting and 0.1 V (GOhm) | 6.02, 8.43, 33.4 | 6.05, 7.70, 48.6 | 5.51, 9.24, 18.6 | 6.51, 7.73, 21.3 | 6.41, 7.72, 21.0 | |
| largest RG, `rg_max_gohm` (GOhm) | 33.4 | 48.6 | 18.6 | 21.3 | 21.0 | |
| sink current at the 7.07 Hz setting (nA) | 12.5 | 12.3 | 10.7 | 13.3 | 13.2 | |
| current drawn from Y by the probe's drive at the 7.07 Hz setting (pA) | 50.3 | 45.5 | 47.1 | 57.4 | 57.7 | |
| THD at 5 Hz, 20 % modulation, VCP = 0.0675 V (%) | 10.7 | 13.1 | 7.2 | 9.7 | 9.5 | at most 2, missed |
| THD at 5 Hz, 20 % modulation, 7.07 Hz setting (%) | 7.2 | 7.7 | 6.4 | 6.8 | 6.7 | at most 2, missed |
| DC output error against M1's current, VCP = 0.0675 V (%) | 0.023 | 0.015 | 0.034 | 0.040 | 0.044 | at most 1, met |
| change of the corner for VDD at 1.71 V or 1.89 V, 7.07 Hz setting (%) | 0.87 | 1.06 | 0.65 | 0.66 | 0.64 | at most 10, met |
| largest distance of G from Y, `g_settle_mv` (mV) | 0.016 | 0.081 | 0.015 | 0.023 | 0.037 | at most 0.1, met |

Every row of the cell but `lpf_g_settle` is a stretch row, which the sign-off prints and which gates nothing. `lpf_g_settle` is binding, so a bench that cannot show its operating points settled fails. With LPF-2's gate load the low end misses its 10.61 Hz at every corner but ff_hot, and most at ss_hot, because the 13 units on G carry about 0.6 pF beside the 1.96 pF of MIM and RG rises with temperature at the low end of the VCP range (6.51 GOhm at ss_hot against 6.05 GOhm at ss_cold). The miss stands under the pending row of the filter's `f0_reaches_30hz`, and the sizing must close it (guide Sizing for least area). In the CI run of commit 15dc89c, with the cell's own 2 units on G, the low end read 12.2 Hz at tt and 10.1 Hz at ss_hot. The 7.07 Hz setting moves from 0.043 V to 0.062 V over the corners, and the largest RG that the bench reaches is 49 GOhm at ss_cold at the top of the range. The decks took 15 s (tt), 13 s (ss_cold), 13 s (ff_hot), 14 s (ss_hot) and 27 s (fs_hot), two at a time on 2 cores.

The bench reads the replica's channel current and the leak at GP nowhere, because they are internal to the cell and the extracted netlist names the replica's fingers by position only. The drive tables hold both (guide Characterisation tables), and the model's predictions give them at each corner (guide Engine model and predictions). Ibf, as the bench prints it, is the VDD current less the sink current and twice the VCN sink's, so it still holds the divider's current of about one sixteenth of the sink's, at most 0.05 % of Ibf.

The THD misses are set by the pair itself. Both gates are referred to A and not to the middle of the pair, so the current for a given voltage across RG is larger when B is above A than when it is below, and near the corner the voltage across RG is a large part of the swing at Y. The replica drive holds RG constant against Y, where the follower drive let it fall with Y and partly cancelled M1's compression, so the THD at the 7.07 Hz setting rose from 6.0 %, 6.7 % and 5.4 % at tt, ss_cold and ff_hot (CI run of commit ae5d570) to 7.2 %, 7.7 % and 6.4 %. Inside the filter the cells run at a much smaller modulation at 5 Hz, so the filter's own THD rows are decided by its `thd` bench, which is not built yet.

## Settled operating points

G is held at DC only by RG and by the junctions that touch it, so the pair's current pulls it to Y with at most a few UT/RG (about 1e-12 A at ss_cold and 48 GOhm). ngspice accepts an operating point once the node voltages stop moving and each device current agrees with its linear prediction within reltol and abstol, so it can stop with G anywhere that the pair passes less current than this test resolves.

The bench seeds G at Y. A first operating point at the low VCP gives Y and the voltages of the probe's drive nodes (GP, PD, ND, GN and PB), and `alterparam` and `reset` put them into `.nodeset` lines for G and for the probe's nodes. Each figure's operating point is then solved with `op` at the same bias before its AC or transient analysis, which solves the same point in the same way, and the bench prints the distance of G from Y at each (CI run of commit 8bf4f72):

| figure | point | tt (mV) | ss_cold (mV) | ff_hot (mV) | ss_hot (mV) | fs_hot (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| `g_settle_lo_mv` | VCP = 0.035 V | 0.010 | 0.011 | 0.00078 | 0.0032 | 0.029 |
| `g_settle_mid_mv` | VCP = 0.0675 V | 0.0057 | 0.011 | 0.0069 | 0.023 | 0.029 |
| `g_settle_hi_mv` | VCP = 0.1 V | 0.016 | 0.081 | 0.0072 | 0.015 | 0.026 |
| `g_settle_set_mv` | 7.07 Hz setting | 0.0049 | 0.015 | 0.0078 | 0.0024 | 0.034 |
| `g_settle_vdd_low_mv`, `g_settle_vdd_high_mv` | 7.07 Hz setting, VDD = 1.71 V and 1.89 V | 0.0078, 0.011 | 0.0064, 0.010 | 0.015, 0.0096 | 0.00031, 0.011 | 0.022, 0.032 |
| `g_settle_thd_mid_mv`, `g_settle_thd_set_mv` | before each transient | 0.0057, 0.0027 | 0.0093, 0.0016 | 0.0069, 0.0073 | 0.023, 0.0024 | 0.0062, 0.037 |

### No transient fallback

When Newton's method, gmin stepping and source stepping all fail, ngspice by default falls back to a short transient and takes its end as the operating point. That end is not a DC solution where gigaohm nodes and the drive's pA nodes take far longer than the 10 us of the transient to settle. In a run of the crossings on commit aa66e0e, outside CI, the probe read RG as 0.0002 GOhm at ss, -40 C and 1.71 V after its second operating point fell back, and the bench printed a largest RG of 9.26 GOhm where about 49 GOhm was right. The same happened at fs_hot in a sign-off run made while this change was prepared.

The bench therefore turns the fallback off (`optran 1 100 100 0 10u 0` at the start of its control block and after its `reset`). An operating point that does not converge is then an error, and the bench prints no figure on it: `signoff` voids a run with an error in it, so every row of the bench fails at that corner, and the bench itself leaves out `rg_max_gohm` and `g_settle_mv`, which would otherwise print the largest of the points that did run. The bench was also made to converge where it failed before. The probe now sits at its DC point with nothing across it, and its ±1 mV operating points, which were the ones that fell back, are gone, because RG comes from the AC runs. No operating point of the CI runs of commits a1f3495 and 8bf4f72, or of the crossings below, failed.

### Drop from Y to G at 85 C

At fs_hot with VCN at 0.3 V, G sat 0.106 to 0.156 mV from Y at every point on the extracted cell, with a DC error of 0.109 % (fifth review, finding 25). This is a real current and not an unsettled node. The n+ junction of the pair's nfet at the middle node M leaks about 0.53 pA to VSS at 85 C, and that current can only come from Y through the nfet. At VCN 0.3 V the fs corner's slow follower gives the nfet only 0.43 V of gate shift, so its resistance is 313 MOhm, M sits 0.165 mV below Y, and G follows M through the pfet, pulled back towards Y by the pfet's junction at G, which takes 2.4 fA from the Y-tied well. The gates on G take no current (gate tunnelling is off in the kit's models). On the schematic netlist the drop is 0.147 mV with the sign-off's options, 0.147 mV with reltol ten times tighter and 0.145 mV and 0.147 mV from G started 5 mV below and above Y. On the extracted cell the same point from those two starts gave 0.12 to 0.15 mV at the three VCP values, and runs with reltol at 1e-6, abstol at 1e-16 and vntol at 1e-9 did not converge without the transient fallback. These runs of the extracted cell were made while this change was prepared and are not part of the project.

VCN sets the nfet's shift through its follower, so a lower VCN lowers the nfet's resistance and with it the drop, while the nfet stays the smaller part of RG. Runs of the schematic netlist made while this change was prepared gave:

| VCN (V) | nfet resistance at fs_hot (MOhm) | Y - G at fs_hot, VCP 0.035 V (mV) | VDD - GN at ss_cold, 1.8 V (V) | VCN sink current at fs_hot (nA) |
| --- | --- | --- | --- | --- |
| 0.3 | 313 | 0.147 | 0.256 | 0.042 |
| 0.25 (chosen) | 73 | 0.034 | 0.195 | 0.17 |
| 0.2 | 17 | 0.008 | 0.127 | 0.67 |
| 0.15 | 3.9 | 0.002 | 0.048 | 2.5 |

The follower's mirror XMSN must keep its drain below VDD by a few UT, and at ss_cold and 1.71 V the room shrinks by a further 90 mV, so 0.2 V would leave it about 37 mV and 0.25 V leaves about 105 mV. VCN is therefore 0.25 V, in `design/khn.toml`, the bench and the test decks, and a test holds every deck at the design's VCN. The nfet's share of RG at the low end falls from about 5 % to 1 % at fs_hot, which raised the cell's corner there from 9.96 Hz to 10.27 Hz.

### Simulator options

The sign-off's `[spice] options` are `gmin=1e-21 reltol=1e-5 abstol=1e-15 vntol=1e-8 itl1=1000 gminsteps=100 srcsteps=100 rshunt=1e18`. gmin sits across every junction, including the pfet's drain junction from G to Y and the nfet's junction from the middle node to VSS, so it must stay far below 1/RG. `rshunt` puts 1e-18 S from every node to ground, which moves G by about 50 nV at 48 GOhm.

The drive's nodes carry pA to nA, and on the extracted cell, where each node is a network of wire pieces joined by resistors down to 0.14 Ohm, Newton's method did not always converge from the bench's starting point. ngspice then fell back to a transient operating point, whose short ramp left the drive's nodes wherever they were, and the whole drive was wrong (RG of 0.2 MOhm, a negative sink current). Which operating point fell back changed with any small change of the deck, as the runs below show. They are runs of the sign-off's `lpf` decks of the extracted cell, made while this revision was prepared with ngspice in the sign-off's compatibility mode (`hsa`). From the second row on, the probe's pair starts 1 mV across:

| run | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| 1: `gmin=1e-21 reltol=1e-5 abstol=1e-15 vntol=1e-8`, the probe's pair at 0 V across at its first point | two points fell back, and the AC at the high VCP found no corner | several points fell back, G 876 mV from Y at two | settled, no fallback |
| 2: run 1's options with `itl1=1000 gminsteps=100 srcsteps=100` | settled, no fallback | the 7.07 Hz point fell back, G 876 mV from Y | settled, no fallback |
| 3: run 2 with `abstol=6e-16` | settled, no fallback | one point fell back | settled, no fallback |
| 4: run 2 with `vntol=1e-9`, or with `itl1=3000 gminsteps=200 srcsteps=200` | settled, no fallback | one point fell back | settled, no fallback |
| 5: run 2 with the probe's drive seeded | settled, no fallback | one probe point fell back, G settled | settled, no fallback |
| 6: run 5 with `rshunt=1e16` | settled, no fallback | one point fell back | settled, no fallback |
| 7: run 5 with `rshunt=1e18` (chosen) | 0.060 mV, no fallback | 0.025 mV, no fallback | 0.025 mV, no fallback |

The KLU solver (`klu`) fell back at six points at tt in runs without the compatibility mode and took several times as long at ss_cold, so it was not pursued then. With LPF-2's gate load on G it is the bench's solver. In the CI run of commit 1b5b0eb, the default solver left G 0.123 mV from Y at tt and the top of the VCP range (RG 33 GOhm, so about 3.7 fA of KCL error at G), although the nfet's middle node sat within 1e-5 mV of Y and nothing at G carries that current, while the CI run of commit a1f3495, whose extracted netlist named two pieces of OUT the other way round, gave 0.051 mV at the same point. Runs of the two sign-off decks of each corner with KLU, made while this change was prepared, left G within 0.081 mV of Y at every point, where the default solver's worst was 0.123 mV, and took 12 to 32 s a deck against 26 to 50 s. With KLU, reltol at 1e-6 or abstol at 1e-16 after the reset, the fs_hot deck found no operating point, and a pivot tolerance of 0.9 held the transients past 15 minutes, so the bench keeps the sign-off's options. The bench sets `option klu` at the start of its control block and again after its `reset`. G did settle at ss_cold at the top of the range with abstol at 1e-15, so the smaller abstol near 1e-3 UT/RG (6e-16 A at 48 GOhm) was not needed. The seeds of the cell's own drive nodes could not be set, because the schematic and the extracted netlists name them differently (`xdut.xrg.gp` and `xdut.xrg_gp`), and in the compatibility mode a `.nodeset` of a node that the netlist lacks stops the run.

With the follower drive of the first cells, the benches had to reach RG of 2.4 TOhm and more, where no set of options settled G on the extracted cell (CI run of commit ae5d570). The replica drive keeps every point of the bench at or below 49 GOhm.

The options above were chosen by the runs in the table, made with the earlier probe and with the transient fallback still on. With the fallback off, an operating point that these options cannot converge now fails the run instead of leaving a wrong figure.

## Crossings

The crossings beyond the corners are run with `make crossings`, which calls `signoff run signoff/crossings.toml --only spec`. `signoff/crossings.toml` includes `signoff/khn_lpf.toml`, the same cells, simulator options, bench and rows that `signoff/khn.toml` includes, with its own corners, so the two configurations cannot drift apart. The crossings are not part of CI and are not signed off (the configuration includes no locked limits). The table below is from one run of it on commit 8bf4f72, with G loaded as LPF-2's is and every analysis on KLU, made while this change was prepared, whose spec check took 82 s on 4 cores. ss_hot and fs_hot repeat the corners of the specification, and tt is there because the sign-off needs it.

| case | process, temperature, VDD, passives | -3 dB at 0.035 V (Hz, at least 10.61) | -3 dB at 0.1 V (Hz, at most 5.30) | `g_settle_mv` (mV, at most 0.1) | supply shift (%) | DC error (%) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | tt, 27 C, 1.8 V, nominal | 9.89, missed | 1.79 | 0.023 | 1.08 | 0.024 |
| ss_cold_1v71 | ss, -40 C, 1.71 V, high | 8.93, missed | 1.10 | 0.065 | 2.18 | 0.037 |
| ss_cold_low | ss, -40 C, 1.8 V, low | 10.75 | 1.34 | 0.058 | 1.22 | 0.027 |
| ff_cold_low | ff, -40 C, 1.8 V, low | 13.07 | 1.64 | 0.011 | 1.14 | 0.031 |
| ff_hot_1v71 | ff, 85 C, 1.71 V, low | 11.78 | 3.50 | 0.026 | 1.06 | 0.032 |
| ff_hot_1v89 | ff, 85 C, 1.89 V, low | 11.89 | 3.54 | 0.014 | 1.23 | 0.026 |
| ff_hot_high | ff, 85 C, 1.8 V, high | 9.91, missed | 2.95 | 0.021 | 0.78 | 0.018 |
| ff_hot_high_1v71 | ff, 85 C, 1.71 V, high | 9.85, missed | 2.93 | 0.026 | 1.07 | 0.032 |
| ff_hot_high_1v89 | ff, 85 C, 1.89 V, high | 9.95, missed | 2.96 | 0.017 | 1.32 | 0.026 |
| ss_hot | ss, 85 C, 1.8 V, high | 8.40, missed | 2.57 | 0.021 | 0.58 | 0.024 |
| ss_hot_1v71 | ss, 85 C, 1.71 V, high | 8.34, missed | 2.55 | 0.019 | 1.10 | 0.026 |
| ss_hot_1v89 | ss, 85 C, 1.89 V, high | 8.45, missed | 2.58 | 0.028 | 1.12 | 0.027 |
| fs_hot | fs, 85 C, 1.8 V, high | 8.53, missed | 2.60 | 0.055 | 0.70 | 0.052 |
| fs_hot_1v71 | fs, 85 C, 1.71 V, high | 8.47, missed | 2.58 | 0.036 | 1.26 | 0.048 |
| fs_hot_1v89 | fs, 85 C, 1.89 V, high | 8.58, missed | 2.62 | 0.036 | 1.29 | 0.035 |
| fs_cold | fs, -40 C, 1.8 V, high | 9.19, missed | 1.13 | 0.010 | 1.05 | 0.016 |
| sf_cold | sf, -40 C, 1.8 V, high | 10.51, missed | 1.36 | 0.030 | 1.09 | 0.037 |
| sf_hot | sf, 85 C, 1.8 V, high | 9.70, missed | 2.92 | 0.021 | 0.76 | 0.017 |
| sf_hot_1v71 | sf, 85 C, 1.71 V, high | 9.64, missed | 2.90 | 0.048 | 1.42 | 0.025 |
| sf_hot_1v89 | sf, 85 C, 1.89 V, high | 9.77, missed | 2.95 | 0.010 | 1.38 | 0.032 |

With LPF-2's gate load on G, the low end misses its 10.61 Hz in 16 of the 20 cases, down to 8.34 Hz at ss, 85 C and 1.71 V. It is met only in the four cases with low passives, and the miss is listed in `signoff/pending` under `brief:crossings`. Every case settles G within 0.065 mV (ss, -40 C, 1.71 V). In the run of commit 15dc89c, with the cell's own 2 units on G and the default solver, fs at -40 C left G 0.106 mV from Y at the top of the VCP range (2.2 fA through 48 GOhm), and in this run the same case settled within 0.010 mV. The supply shift of the corner at ss_cold and 1.71 V is 2.18 %, because its reference is the setting at 1.71 V, against the 10 % row.

## Contacts over field oxide

A random fault draw showed that a `licon1` left over field oxide (a dummy pfet's poly deleted in `khn_prres`) passes both the kit's KLayout deck and Magic's DRC. `layout/licon_check.py` stands in for them. It flattens each GDS and reports every `licon1` shape (66/44) that is not wholly over poly, diff or tap, with its cell and its box in um. `make` runs it on every layout before the sign-off. The planted fault `orphan_licon` deletes one pfet dummy's poly in the built `khn_prres.gds` and requires the check to report it. The pending row of the draw keeps its `tool:` reason while the kit's decks miss such a contact.

## Checks of the bench

`tests/test_lpf.py` runs the bench on the schematic netlist and holds its figures against second calculations:

- The -3 dB frequency at the middle VCP at tt against 1/(2 pi RG C), with RG from a DC run of `khn_prres` alone at the bench's own Y, VCP and VCN (`tests/cases/prres_dc.sp`, plus and minus 1 mV across RG) and C from an AC run of the capacitance on G (`tests/cases/g_load_c.sp`): the two MIM units and the 13 output units with their cascodes, with G held at the bench's Y. The test requires a ratio between 0.95 and 1.05.
- The bench's gate load on G: its repeated units and the cell's own group must add up to LPF-2's units in the sizing, each with the sizing's output W and L and a cascode of the sizing's W and L.
- The bench's own Fourier sum over the last two periods against ngspice's `fourier` over the last period, within 15 %.
- `g_settle_mv` against the largest of the eight points that the bench prints, at tt.
- The settling and the DC error at ff_hot against a second simulation. The same operating point at the middle VCP runs into a 2 s transient with IN at zero (`tests/cases/lpf_g_release.sp`, over a hundred times RG C), and the distance of G from Y and the DC error at its end must agree with the bench's within 20 %.
- The probe's RG at the middle VCP at tt, read from its AC current, against the DC run of the pair alone, within 2 %.
- A leak of 0.2 pA drawn out of G at tt (`tests/cases/lpf_g_leak.sp`). The distance of G from Y at the middle VCP must equal the leak times the probe's RG within 20 %, and the bench must report the cell unsettled.
- G started at 0 V at ss_cold, with the middle and high VCP at 0.40 V and 0.45 V, past the reach of the solver (`tests/cases/lpf_g_far.sp`). The run must fail on an operating point that does not converge, and never fall back to a transient.
- Two sources that hold one node at two voltages (`tests/cases/lpf_no_operating_point.sp`). The run must fail, and no figure may be printed but the three VCP values that the bench echoes before its first analysis.
- Both ends of the VCP range at 0.035 V (`tests/cases/lpf_equal_points.sp`), so that the secant search starts from two equal points. The search must stop after its first AC run, the bench must say that no VCP gives the 7.07 Hz setting, and it must print none of the setting's figures.
- The bench at tt with the corner's VDD at 1.71 V. Its point at 1.71 V must repeat the setting within 0.1 %, which it would not if the bench scaled the corner's VDD by 0.95.
- The drop from Y to G at fs_hot and VCP 0.035 V (`tests/cases/lpf_leak_at_m.sp`), at VCN 0.3 V and at the design's VCN. The drop must be the same within 3 % with reltol ten times tighter and from G started 5 mV below and above Y, the nfet's channel must carry the junction leak at M within 3 %, the junction at G must take under 1 % of it and the gates on G none, and the drop must exceed 0.1 mV at 0.3 V and stay under it at the design's VCN.

In the CI run of commit 8bf4f72, RG was 13.75 GOhm from the DC run and 13.84 GOhm from the probe, C on G was 2.557 pF and the ratio of the -3 dB frequency to 1/(2 pi RG C) was 0.993 (0.948 in the CI run of commit 15dc89c, when C held the MIM units alone and the bench's G only the cell's own group). Both Fourier sums gave 10.47 %. At ff_hot, G sat 0.0026 mV from Y both in the bench and after the 2 s transient, and the DC error was 0.0255 % in both. With the leak, G sat 2.88 mV from Y against 2.77 mV for the leak times RG. With both ends of the range at 0.035 V the search stopped at 10.32 Hz. At VCN 0.3 V the drop at fs_hot was 0.1467 mV (0.1471 mV with reltol ten times tighter, 0.1453 mV and 0.1472 mV from the two starts), with 0.534 pA leaking at M and 0.526 pA in the nfet's channel, and at 0.25 V it was 0.0345 mV.
