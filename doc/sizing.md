# Sizing for least area

A sizing of the filter sets C, the unit sizes and counts of every mirror group, the bias currents, the pair and its drive, and the datasheet VCP range. `khn predict` judges a sizing against every row of the specification at every corner (guide Engine model and predictions). The sizing in `design/khn.toml` is still the hand sizing of the plan, and the sizing engine `khn size` does not exist yet.

## Gate load on each G

Each integrator's C is the MIM units, the gates of every output group on its G and the wiring of the drawn cell. The output groups are units of the output device (1/8 in the hand sizing), and their count on each G follows from the gains:

| node | groups | units in the hand sizing |
| --- | --- | --- |
| G1 of LPF-1 | a1, HBP, HBPO and HHP (HHP twice, for its -2 y1 term) | 9 |
| G2 of LPF-2 | a0, HLP, HBPO and HHP | 13 |
| G3 of LPF-3 | a1 | 4 |

A larger gain therefore also lowers psi of its own integrator, and psi1 and psi2 differ. In the hand sizing the 13 units add about 0.60 pF to G2 against 1.96 pF of MIM at tt, so psi2 is about 7 % below psi1 at the 20 Hz setting and Q falls from 0.707 to 0.694 (`khn predict`, CI run of commit a1f3495). When you change a count, C or the output device's W and L, the tuning range moves with it.

The wiring on G is the drawn cell's (112.7 fF in `data/wiring/khn_lpf.toml`, almost all of it from G to VSS over the two MIM units), and it holds only for the drawn capacitor. A sizing with another C needs its cell drawn and extracted again (`make wiring`) before its tuning range can be trusted.

## Margin on the tuning rows

A sizing must meet `f0_reaches_30hz` and `f0_reaches_15hz` with a margin, because the engine's cell corner and the supply both move the ends of the tuning range. `[margins] tuning_pct` in `design/khn.toml` sets it, as a share of each limit: f0 at the low end of the VCP range must reach 30 Hz times (1 + margin) at the worst corner, and f0 at the high end must stay under 15 Hz times (1 - margin). `khn predict` prints both rows against these targets, and `khn size` must keep them.

The margin is 2 %, made of two parts:

- The engine's error at the low end of the VCP range. `test_cell_corner_with_the_filter_loads_holds_within_3_percent` runs the extracted `khn_lpf` at VCP 0.035 V with 2, 9 and 13 output units on G (tt and ss_hot) and holds the engine's -3 dB frequency of each within 3 %. The engine lies 0.6 % to 1.0 % above the extracted cell, the most at ss_hot with 2 units (CI run of commit a1f3495). Two runs of the same deck whose load lines were placed in another order moved the extracted corners by up to 0.15 %, because the gigaohm node settles only to within the solver's tolerances.
- The loss of the cell's corner frequency with VDD at 1.71 V, 0.8 % at ss_hot (fifth review of the plan).

Their sum is 1.8 %, which is rounded up to 2 %. `test_tuning_margin_covers_the_engine_error_and_the_supply` fails if the measured error and the 0.8 % grow past the margin in `design/khn.toml`.

## What the hand sizing misses

With the gate loads and the wiring on G, the hand sizing misses `f0_reaches_30hz`. At VCP 0.035 V the predicted f0 is 29.2 Hz at tt, 26.5 Hz at ss_cold, 24.7 Hz at ss_hot and 25.0 Hz at fs_hot, and 30 Hz needs VCP down to 0.0248 V at ss_hot (`khn predict`, CI run of commit a1f3495). `f0_reaches_15hz` is met with room (10.5 Hz at ff_hot against 14.7 Hz with the margin). A sizing closes the gap with a smaller C, a smaller unit gate area of the output groups, or a datasheet range that starts lower, and `khn size` must choose among them. `test_datasheet_range_covers_15_to_30_hz_at_every_corner` stays in the tests as a listed miss until then.
