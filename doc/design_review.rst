Design review table
===================

This table follows each finding of the architecture's design review, of the second plan review, of
the third review, of the fourth review (the replica drive) and of the fifth review (the crossings and
the added corners) into the project. A finding is closed
only where the named bench or test exists and runs in CI. Figures are quoted with the run that
made them; "not built yet" means that no bench, test or part covers the finding so far.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The gigaohm pair follows the signal on Y, so the LP output distorts.
     - A pfet gate at a fixed Vcp gave an LP THD of about 0.27 times the modulation depth at 5 Hz.
     - High, binding row
     - Both gates of the pair are driven relative to Y in ``khn_prres``: the nfet's by a pMOS
       follower and, since the fourth review, the pfet's by a replica of the pair's pfet with its
       source and well at Y.
     - The ``lpf`` bench prints ``thd_mid_pct`` and ``thd_set_pct`` at three corners (stretch rows
       ``lpf_thd_mid_vcp`` and ``lpf_thd_set_vcp``), and ``test_thd_matches_fourier`` holds the
       bench's own Fourier sum against ngspice's ``fourier`` (8.952 % in both at tt). The drive does
       not bring the cell under 2 % at a 20 % modulation: see "Open points" below. The engine's
       large-signal model (``khn.model``, guide Engine model and predictions) integrates each cell's
       G with the pair's own I-V curve from the tables, at the gate shifts that the drive table gives
       at each Y. ``test_cell_distortion_matches_a_transient`` holds its cell THD against an ngspice
       transient at tt and the model's 20 Hz setting (7.33 % predicted, 7.22 % in ngspice, VCP
       0.0586 V, 20 % modulation), and ``khn predict`` gives an LP THD at 5 Hz of 1.05 %, 1.16 % and
       0.99 % at tt, ss_cold and ff_hot. All three are from the CI run of commit 87ab8e2. The
       filter's ``thd`` bench is not built yet.
   * - 2
     - The drain-voltage difference between mirror groups, not the RG drop, sets the BP offset.
     - An uncascoded 2/2 copy at 0.9 V against M1 at 0.3 V carries about 5 % more current.
     - High, binding row
     - The output group of ``khn_lpf`` is cascoded with its gate at VBF, so its drain sits at X
       like M1's.
     - The ``lpf`` bench prints ``dc_err_pct`` (stretch row ``lpf_dc_error``) at the middle of the
       VCP range: 0.008 %, 0.042 % and 0.026 % at tt, ss_cold and ff_hot on the rc-extracted cell,
       in the CI run of commit 87ab8e2. The engine's offset model takes each cell's DC error from
       the drain voltages of its output group and cascode and from the drop at G, and
       ``test_predictions_hold_within_20_percent`` holds it against one cell at OUT = 0.9 V. The
       error is about 1e-5 of Ibf there, and the prediction meets its 20 % at ss_cold only (listed
       misses at tt and ff_hot, CI runs of commits c5ba716 and 87ab8e2). The filter's ``offset`` bench is not
       built yet.
   * - 3
     - An RG table without a Y axis misses f0 by a factor of 3.
     - Y moved by 45 mV per doubling of the cell bias.
     - High, proof fails
     - RG is taken at the cell's own Y.
     - ``test_corner_frequency_matches_rg_and_c`` computes RG of ``khn_prres`` alone at the Y of the
       ``lpf`` bench. The pair tables now hold RG against V(A), both gate shifts and the voltage
       across (``khn characterise``), and ``test_pair_point`` holds one off-grid point within 20 %
       of a fresh ngspice run (4.09e10 ohm in both at tt). ``test_subthreshold_slope`` holds the
       pfet's slope in the pair table (78.9 mV per decade) against n kT/q ln 10 from the device
       table's own gm/ID (81.9 mV per decade). Both figures are from the CI run of commit 449f166.
       ``test_predictions_hold_within_20_percent`` holds the model's f0, with RG at the cell's own
       Y, on a test deck of three ``khn_lpf`` cells at three VCP values in the datasheet range at
       each corner: every f0 lies within 1.5 % of ngspice (CI run of commit 87ab8e2).
   * - 4
     - The RG drop of the well-at-Y pair is solver noise.
     - The drop changed sign with gmin and reltol.
     - High, proof undecidable
     - gmin, reltol, abstol and vntol are set explicitly in the sign-off's ``[spice] options``
       (``gmin=1e-21 reltol=1e-5 abstol=1e-15 vntol=1e-8``), now followed by
       ``itl1=1000 gminsteps=100 srcsteps=100 rshunt=1e18`` so that the drive's pA nodes converge
       on the extracted cell.
     - The offset proof uses the drop of the well-at-VDD pair at tt and V(A) = 0.85 V: predicted
       7.3, 15.1 and 27.3 mV against 8.4, 16.8 and 30.9 mV in ngspice at VCP 0.035, 0.0675 and
       0.1 V. At ff_hot that drop passes the pair table's 40 mV everywhere in the datasheet range, so
       it is held at tt. The reltol test reruns every compared bench with reltol ten times tighter,
       and the largest move was 0.20 % (the DC error at tt). Both from the CI run of commit 87ab8e2.
   * - 5
     - One fixed Vcn cannot keep the nfet of the pair in weak inversion at every corner.
     - With Vcn = 1.0 V, psi at Vcp = 0 spread from 0.07 Hz to 1.9 kHz over the corners.
     - High, tuning row
     - The nfet gate is driven by a pMOS follower from Y, with its shift set through VCN.
     - The ``lpf`` bench prints the -3 dB frequency at both ends of the VCP range at three corners
       (stretch rows ``lpf_f3db_low_vcp`` and ``lpf_f3db_high_vcp``): 12.2, 10.9 and 14.8 Hz at
       0.035 V and 2.20, 1.35 and 4.42 Hz at 0.1 V at tt, ss_cold and ff_hot on the rc-extracted
       cell. The drive tables hold both shifts against VCP or VCN, V(A) and the VBN current at five
       corners, and ``test_drive_point`` holds both shifts within 0.2 mV and I_t within 0.5 % of a
       fresh run of the drawn cell at ff_hot and ss_cold. In a run of that test made after commit
       87ab8e2 with the nfet's shift added to it, the shifts agreed within 0.03 mV and I_t within
       0.11 %. The bench's figures are from the CI run of commit 87ab8e2, and the supply branch test
       holds the currents of the VCN mirror within 2 % of ngspice (finding 6). At VCN = 0.3 V and V(A) = 0.8 V the
       nfet's shift is 0.468 V at ff_hot and 0.666 V at ss_cold, in the follower tables of commit
       449f166 and in the drive tables of commit 87ab8e2 alike. The ``tune`` bench is not built yet.
   * - 6
     - The current budget undercounted the feedback groups.
     - About 178 uA at Ib = 2 uA.
     - High, supply row
     - Budget recounted branch by branch.
     - The engine counts the supply current branch by branch (85.9 uA at ss_cold, the worst
       corner, for the plan's gains at Ib = 1 uA). The current prediction test holds the three
       cells' own current on the test deck within 0.3 % (7.17 uA against 7.16 uA at tt).
       ``tests/test_supply_branches.py`` holds each of the five branches of one cell's supply (Ibf,
       the VCP sink, the divider's pMOS copy, the VCN mirror's diode and its copy) against ngspice
       at three VCP values a corner within 2 %. Every branch lay within 0.9 %, and Ibf within
       0.21 %. All from the CI run of commit 87ab8e2. The ``supply`` bench is not built yet.
   * - 7
     - CI time was budgeted on 8 cores.
     - About 100 minutes on 2 cores against 60.
     - High, CI
     - 45 minutes for the whole CI run on 2 cores, one ngspice session a bench.
     - The flow times in the flow document, measured under ``taskset -c 0,1``.
   * - 8
     - The offset sigma folded the distribution, and the Q yield was never sampled.
     - A 2/2 nMOS unit pair gave a sigma of 3.8 %.
     - Medium, stretch rows
     - Signed ``bp_dc_pct``, the ``q_spread`` row, 8 um2 mirror units, the pair sized for a sigma of
       ln RG of 0.1 or less.
     - The mirror units of ``khn_lpf`` are 1/8 (8 um2). The mismatch table holds the sigma of ten
       unit pairs at three currents and of ln RG of six pair geometries, from 30 fixed-seed samples
       at tt. ``test_mismatch_point`` holds the nfet 2/2 sigma at 1 uA (4.18 % in the table) within
       0.6 to 1.6 times a fresh run with another seed (5.39 %, CI run of commit 449f166). The drawn
       pair (pfet 2/2, nfet 1/2) gives a sigma of ln RG of 0.076 to 0.093 in the tables of that
       commit. With its drives, the drawn ``khn_prres`` gives 0.165, 0.168 and 0.172 at VCP 0.04,
       0.06 and 0.08 V (tt, 30 samples, seed 108, mismatch table committed with commit 87ab8e2),
       above the plan's 0.1, because the sink, the two 16:1 copies and the replica add their
       mismatch to the pair's. That item stands in the pending list. The two stretch rows are not
       built yet.
   * - 9
     - The gigaohm nodes start slowly.
     - 0.53 s to 90 % at tt from G = 0.
     - Medium
     - A ``powerup`` bench and a stated settling time.
     - Not built yet. The operating points of the ``lpf`` bench are seeded and checked (finding 13),
       but no bench starts from power-up.
   * - 10
     - The pMOS headroom was not stated.
     - A 2/2 pMOS diode at 2 uA leaves its node at 0.48 V at ss_cold.
     - Medium
     - Wider pMOS diodes and a headroom constraint in the engine.
     - ``khn predict`` reports VDS less VDSAT of each signal device of the cell, and the VBP
       diode's gate node against 0.6 V, at ss_cold and 1.71 V. Every device keeps at least
       0.22 V, but the 8/2 VBP diode of the benches leaves its node at 0.47 V, 0.13 V short
       (CI run of commit c5ba716). ``khn size`` now draws the VBP diode and the LP inverter's diode
       with as many 8/1 units as keep their gate nodes at 0.6 V or above at ss_cold and 1.71 V
       (0.600 V and 0.601 V in its sizing of commit d2314b0, against 0.47 V and 0.32 V of the hand
       sizing), and ``khn predict`` reports the LP inverter's diode too. The cells are not drawn to
       that sizing yet.

Findings of the second plan review
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - With lossy integrators neither the HP output (u) nor the BP output (y1) has a zero at DC, so
       baseline drift passes through both.
     - With a1 = 2, HBP a0 = 5 and f0 = 20 Hz, HP is only 17.9 dB below its high-frequency gain at
       1 Hz and BP only 6.4 dB below its gain at 20 Hz (CI run of commit aa399af).
     - High
     - BP is formed as y1 - y2/HBP and HP as u - 2 y1 + y2/HBP by extra output groups, with the
       rows ``bp_reject_1hz`` and ``hp_reject_1hz``.
     - ``test_bp_and_hp_outputs_reject_dc_only_with_the_extra_groups`` runs the signal-flow graph
       with ideal blocks and gives 52.0 dB and 23.0 dB with these outputs (CI run of commit
       aa399af). The ``ac`` bench, the output stages and both rows on the filter are not built yet.
   * - 12
     - A VDD-referred VCP inversion ties f0 to the supply.
     - VCP on a pMOS gate referred to VDD moved f0 from 20 Hz to about 3 Hz at 1.71 V.
     - High
     - In ``khn_prres`` VCP drives the source of an nMOS sink whose gate sits at the ground-referred
       bias VBN, and whose current the divider brings down to the replica's I_t. VCN drives a second
       such sink that feeds the nfet's follower through a pMOS mirror.
     - The ``lpf`` bench prints ``f3db_vdd_shift_pct`` (stretch row ``lpf_f3db_supply``): 0.92 %,
       1.21 % and 0.70 % at tt, ss_cold and ff_hot at the 7.07 Hz setting on the rc-extracted cell,
       in the CI run of commit 87ab8e2. The filter's row ``f0_supply_shift`` and its ``ac`` bench
       are not built yet.

Findings of the third review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - G cannot be settled where RG reaches TOhm, so benches read unsettled nodes.
     - At ss_cold and VCP 0.19 V with abstol 1e-15, the transient fallback left G 827 mV below Y.
     - High, binding rows and CI
     - Every bench seeds G at Y and prints ``g_settle_mv``, held at 0.1 mV by a project row. gmin is
       kept far below 1/RG. An unsettled bench fails, and its row stays open with the reason.
     - The ``lpf`` bench seeds G and the probe's drive nodes through ``.nodeset`` at a first
       operating point and prints ``g_settle_mv`` over its eight operating points (binding row
       ``lpf_g_settle``). With the follower drive it was 808 mV at tt (VCP 0.35 V) and 2532 mV at
       ss_cold (VCP 0.19 V) in the CI run of commit ae5d570. The replica drive (findings 18 to 21)
       keeps the bench in the datasheet range, where RG reaches at most 48 GOhm (ss_cold, VCP
       0.1 V). In the CI run of commit 87ab8e2 ``g_settle_mv`` was 0.060, 0.025 and 0.025 mV at
       tt, ss_cold and ff_hot, no operating point needed the transient fallback, and the row is
       met. ``test_settling_matches_a_long_transient``, ``test_leak_at_g_against_hand_calculation``
       and ``test_g_started_far_is_reported_unsettled`` check the figure. The options that let the
       drive's nodes converge on the extracted cell, and the runs that chose them, are given in the
       cells guide, Low-pass cell and pseudo-resistor, section Settled operating points.
   * - 14
     - The new BP output is blind to adder 1 at DC, so the LPF-3 fault as first planned escapes.
     - Doubling LPF-3's group into adder 1 moves BP and HP by 0 and LP by 25 % of Ib.
     - High, proof
     - The LPF-3 fault doubles the group that feeds the HBP/a1 mirror, a new row ``lp_offset`` watches
       adder 1, and LPF-3 is matched to LPF-2 in the offset model.
     - Not built yet (the ``lpf3`` fault, the ``offset`` bench and the offset model). The row
       ``lp_offset`` is in the copied limits.
   * - 15
     - The loop does not divide the integrators' distortion by five.
     - The harmonics of 5 Hz sit at 10 Hz and 15 Hz, where the loop factor is 2.75 and 1.67, so LP
       THD is near 1.3 % at ss_cold.
     - High, binding row through the engine
     - The engine models each cell's second and third harmonic and their transfer at 2f and 3f, holds
       it against the ``thd`` bench at one corner, and picks the modulation depth from it.
     - The engine's large-signal model of the two cells at 5 Hz gives 0.99 % to 1.16 % LP THD and
       13.6 % to 15.4 % BP THD at 20 Hz over the corners. At tt it gives 1.045 % LP THD and
       14.67 % BP THD against 1.119 % and 14.22 % in a transient of the graph deck of three
       ``khn_lpf`` cells with ideal mirrors. The cell's own THD at a 20 % modulation is printed by
       the ``lpf`` bench: 7.2 %, 7.7 % and 6.4 % at the 20 Hz setting on the rc-extracted cell. All
       from the CI run of commit 87ab8e2. The ``thd`` bench is not built yet.
   * - 16
     - The current count missed the LP inverter's cancelling copy, and the pin table's Ib broke the
       supply row.
     - 3 a0 Ibf, not 2, for the a0 path gives 71 uA at Ib = 1 uA, and the pin table's 2 uA gives
       122 uA to 142 uA against 100 uA.
     - Medium, binding row
     - Budget of 71 uA at Ib = 1 uA, nominal IBIAS 1 uA, and branches counted from the emitted
       groups.
     - The engine counts 3 a0 Ibf for the a0 path, and its current prediction is held on the
       three cells of the test deck (finding 6). The ``supply`` bench is not built yet.
   * - 17
     - BP now cancels two full biases, so its mismatch sigma reaches the stretch limit.
     - With a unit-pair sigma of 2.0 %, the BP offset sigma is 3.9 % against 3 %.
     - Medium, stretch row
     - The BP output groups and their inverter enter the engine's mismatch model, which sets their
       unit area.
     - Not built yet (the mismatch tables, the engine's mismatch model and the ``bp_offset_sigma``
       row with 30 samples).

Findings of the fourth review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The stated VCP range leaves out the capacitor's corners, so it misses both tuning rows.
     - With the MIM pair at 2.207 pF at ss_cold and 1.732 pF at ff_hot, the range's low end of
       0.068 V gives 27.3 Hz at ss_cold and its high end of 0.107 V gives 17.0 Hz at ff_hot. Ends of
       0.065 V and 0.112 V would hold, but RG then reaches 3.25e10 ohm, above the 29 GOhm that had
       been shown to settle on the extracted cell.
     - High, binding rows ``f0_reaches_30hz`` and ``f0_reaches_15hz``
     - The range is derived at each corner with that corner's capacitor and the output group's gate
       capacitance, and the drive's first CI run must show G settled at ss_cold at the top of the
       range.
     - ``khn predict`` finds the VCP of 30 Hz and of 15 Hz at each corner with that corner's
       capacitor tables and the output group's gate capacitance, and sets the span they need against
       the datasheet range of the sizing file: 0.0374 V to 0.0933 V are needed, and the range of
       0.035 V to 0.1 V covers them. ``test_datasheet_range_covers_15_to_30_hz_at_every_corner`` in
       ``tests/test_model.py`` fails if it does not. The ``lpf`` bench visits both ends of the range
       on the extracted cell: the -3 dB frequency is 10.9 Hz at the low end at ss_cold, against at
       least 10.61 Hz, and 4.42 Hz at the high end at ff_hot, against at most 5.30 Hz. At ss_cold
       and the top of the range, where RG is largest (48 GOhm), G settles within 0.023 mV. All from
       the CI run of commit 87ab8e2. The ``tune`` bench is not built yet.
   * - 19
     - At 85 C the replica's own drains leak into GP.
     - At ff_hot and VCP 0.095 V the nMOS copy sinks 48.2 pA, but the replica's channels carry
       only 37.6 pA. The 16 p+ drains of the replica, 0.35 V reverse biased in the well at Y, supply
       10.7 pA (22 % of I_t, and 36 % at 0.115 V), which raises RG by 24 % to 40 %. A tuning law
       without them puts f0 22 % to 37 % high.
     - Medium, proof test
     - Drive tables made with the drawn drain areas, the replica drawn as one multi-finger device
       with shared drains, and the leak held by the engine under 25 % of I_t at ff_hot at the top of
       the range.
     - The drive tables are made with the drain areas of the drawn rows. The replica is drawn as one
       16-finger device whose eight drain strips at GP each serve two fingers, and the extraction
       gives GP 4.64 um2 of p+ (cells guide, Low-pass cell and pseudo-resistor, section Layout).
       ``test_drive_point`` holds the table's shifts and I_t against a fresh ngspice run of the
       drawn cell at ff_hot and ss_cold. ``test_drive_leak`` holds the table's leak at GP against a
       run with the replica's drain junctions removed, at ff_hot and the top of the VCP range: in a
       run of the test made after commit 87ab8e2, the table gave 1.283 pA against an I_t of
       19.6 pA, and removing the junctions changed the replica's current by 1.274 pA and the
       copy's by -0.009 pA.
       ``khn predict`` judges the project row ``gp_leak`` (``drive.leak_gp_pct``, at most 25 %), which
       gives 6.6 % of I_t at ff_hot at the top of the range. The proof test holds f0 at ff_hot
       within 1.5 % of ngspice at VCP 0.06, 0.075 and 0.095 V. All from the CI run of commit
       87ab8e2.
   * - 20
     - The replica drive raises the distortion.
     - With the cells' corners matched at 7.07 Hz and 0.4 uA at 5 Hz, the cell's THD at tt is
       6.07 % with the replica against 5.07 % with the followers, and the LP THD of a two-cell graph
       with ideal mirrors 0.97 % to 1.12 % against 0.81 % to 0.91 %. With the followers RG fell as
       Y rose, which partly cancelled M1's compression.
     - Medium, margin on ``lp_thd_5hz`` (from 2.2 to 1.8 times)
     - The large-signal model takes the gate shift from the drive table at each Y, and the THD
       figures are redone with the new drive before the modulation depth is chosen.
     - The large-signal model takes both gate shifts from the drive table at each Y of its grid.
       ``test_cell_distortion_matches_a_transient`` holds the cell's THD at tt and the model's
       20 Hz setting (VCP 0.0586 V, 20 % modulation): 7.33 % predicted against 7.22 % in ngspice.
       The filter THD test holds the LP THD at 5 Hz (1.045 % against 1.119 %) and the BP THD at
       20 Hz (14.67 % against 14.22 %) against a transient of the graph deck. ``khn predict`` gives
       an LP THD at 5 Hz of 0.99 % to 1.16 % over the corners, against 2 %, and a BP THD of 13.6 %
       to 15.4 %. The ``lpf`` bench gives a cell THD of 7.2 %, 7.7 % and 6.4 % at tt, ss_cold and
       ff_hot at the 7.07 Hz setting. All from the CI run of commit 87ab8e2. The ``thd`` bench is
       not built yet.
   * - 21
     - The area budget took the drive's added gates as packed without gaps.
     - At the layout generator's pitches the replica, two mirror rows of 17 units and the sink take
       558 um2 of row outline for each pair, so three pairs need 2300 to 3400 um2 rather than
       1200 um2, and the predicted filter area grows from 9560 um2 to about 10700 to 11800 um2.
     - Medium, margin on ``area``
     - A budget of 2300 to 3400 um2, the drive counted by ``khn.area``, and ratios set by W/L or a
       sink and first mirror shared between the cells left to the engine as options.
     - ``khn_prres`` is drawn with both drives at 48.57 um by 10.815 um (525 um2), with each
       divider row sharing its diffusion between its fingers, and ``test_prres_block_against_gds``
       holds the area model's outline of it to the GDS. The cells guide (Low-pass cell and
       pseudo-resistor, section Why unit rows) weighs the unit rows against ratios set by W/L and
       against a shared sink, and keeps the unit rows. ``khn predict`` gives a filter area of
       9709 um2, against 15000 um2. All from the CI run of commit 87ab8e2.

Findings of the fifth review
----------------------------

Finding 26 (the time of the benches) is left to later work and is not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The three corners miss the lowest corner frequency.
     - At VCP 0.035 V the extracted ``khn_lpf`` gave 10.08 Hz at ss, 85 C and high passives (10.00 Hz
       at 1.71 V), against the 10.61 Hz that 30 Hz needs, while ss_cold kept 10.89 Hz, because RG rises
       with temperature at the low end of the VCP range.
     - High, binding row ``f0_reaches_30hz``
     - Corner ``ss_hot`` is locked, and the sizing must meet the tuning rows there.
     - ``signoff`` runs the ``lpf`` bench at all five corners of the specification, and ``khn
       characterise`` writes the tables of ss_hot and fs_hot. ``lpf_f3db_low_vcp`` reads 10.14 Hz at
       ss_hot and 10.27 Hz at fs_hot against 10.61 Hz, and stays a listed miss under the pending row
       of ``f0_reaches_30hz``. ``khn predict`` gave 30.35 Hz at ss_hot for the filter, the least of the
       five corners, with the cell bench's gate load. The
       crossings of the cell are run outside CI (guide Low-pass cell and pseudo-resistor, section
       Crossings). All from the CI run of commit 15dc89c, and the crossings from the run named there.
       With the filter's gate loads (finding 23) the miss is larger, and the sizing must close it.
       The filter's ``tune`` bench is not built yet.
   * - 25
     - A skewed corner is lower still and leaves G off Y.
     - fs, 85 C, high passives: 9.96 Hz at the low end of the VCP range, and G 0.106 to 0.156 mV
       from Y at every point against 0.1 mV, with a DC error of 0.109 %.
     - High, binding rows ``f0_reaches_30hz`` and ``lpf_g_settle``
     - Corner ``fs_hot`` is locked, and the cause of the drop is found before the sizing relies on
       it, and mended or listed.
     - The drop is a real current, not an unsettled node. The n+ junction of the pair's nfet at the
       middle node leaks about 0.53 pA to VSS at 85 C, and that current flows through the nfet from
       Y. At VCN 0.3 V the nfet's resistance at fs_hot is 313 MOhm (runs of the schematic netlist
       made while this change was prepared), so the middle node sits
       0.165 mV below Y and G 0.147 mV below Y. The drop is the same with reltol ten times tighter
       and from G started 5 mV below or above Y, and the gates on G take no current.
       ``test_drop_at_fs_hot_is_the_leak_at_the_middle_node`` holds all of this on the schematic
       netlist. VCN is now 0.25 V, which lowers the nfet's resistance to 73 MOhm and the drop to
       0.034 mV. The ``lpf`` bench gives a ``g_settle_mv`` of 0.052 mV at fs_hot and 0.020 mV at
       ss_hot, and the low end reads 10.27 Hz at fs_hot, still under 10.61 Hz (finding 22). From
       the CI run of commit 15dc89c.

   * - 23
     - The filter's G nodes carry far more gate than the cell bench's.
     - G1 carries 9 output units (a1, HBP, HBPO, HHP) and G2 13 (a0, HLP, HBPO, HHP) against 2 in
       the cell. The extracted cell at VCP 0.035 V with those loads gave 8.92 and 8.36 Hz at ss_hot
       and 10.61 and 9.87 Hz at tt, so a filter f0 of about 24.4 Hz and 28.9 Hz against 30 Hz.
     - High, binding row ``f0_reaches_30hz`` at every corner
     - The engine counts every group's gates on its own G (``khn.model.gate_units``) and models psi1
       and psi2 apart in f0, Q, the tuning range, the offsets and the THD. The ``lpf`` bench loads G
       as LPF-2 is loaded, with 11 repeated kit units and their cascodes in the testbench beside the
       cell's own 2, so that its proxy rows mean what they say. The sizing must move C, the unit
       gate area or the VCP range.
     - ``test_cell_corner_with_the_filter_loads_holds_within_3_percent`` runs the extracted cell
       with 2, 9 and 13 units at tt and ss_hot (9.90 Hz with 13 units at tt, 8.40 Hz at ss_hot),
       ``test_bench_loads_g_as_lpf2`` holds the bench's load to the sizing's counts, and the graph
       deck of the proof test carries the same loads on its three G nodes. ``khn predict`` now gives
       f0 at the low end of 29.2 Hz at tt and 24.7 Hz at ss_hot, and prints ``f0_reaches_30hz`` as a
       miss of the hand sizing (guide Sizing for least area). All from the CI run of commit a1f3495.
       ``khn size`` chooses C, the gains and a VCP range from 0.010 V with which the engine reaches
       30.70 Hz at ss_hot, inside the 2 % margin (its sizing of commit d2314b0). The cells are not
       drawn to that sizing, and the filter's ``tune`` bench is not built yet.
   * - 24
     - The engine's low-end corner sits above the extracted cell by more than the margin that the
       plan kept.
     - Engine cell corner at VCP 0.035 V of 10.615 Hz at ss_hot and 12.819 Hz at tt against 10.080
       and 12.158 Hz extracted (+5.3 % and +5.4 %).
     - High, binding row ``f0_reaches_30hz``
     - The wiring capacitance on G comes from the extracted cell. ``khn wiring`` reads the netlist
       that ``signoff extract`` writes (byte-equal to the one that ``signoff run`` simulates) and
       writes 112.7 fF on G of ``khn_lpf``, 104.3 fF of it to VSS over the MIM units, into
       ``data/wiring/khn_lpf.toml``. The engine adds it to C, and the sizing keeps a margin of 2 %
       on each tuning row, the engine's error plus the 0.8 % lost at 1.71 V.
     - The proof test of finding 23 puts the engine 0.6 % to 1.0 % above the extracted cell.
       ``test_tuning_margin_covers_the_engine_error_and_the_supply`` holds the margin in
       ``design/khn.toml`` to that error plus 0.8 %, and ``test_committed_equals_fresh_extraction``
       fails when the drawn cell changes and the committed wiring figure does not (the sign-off's
       ``rebuilt`` check holds the same). All from the CI run of commit a1f3495.

Open points
-----------

The pair's I-V curve is not symmetric, because both gates are referred to Y and not to the middle
of the pair. This sets the THD of ``khn_lpf`` near its corner: 7.2 %, 7.7 % and 6.4 % at tt,
ss_cold and ff_hot for a 20 % modulation at the 20 Hz setting, in the CI run of commit 87ab8e2.
With the follower drive it was 6.0 %, 6.7 % and 5.4 % (CI run of commit ae5d570), because RG fell
as Y rose and partly cancelled M1's compression. The replica drive holds RG constant against Y
(finding 20). While the cell was sized with the follower drive, one-off tt runs of the ``lpf``
bench on edited copies of the netlist (not kept in the project) gave about 0.4 % with RG replaced
by an ideal 9.6 GOhm resistor, and between 3.3 % and 4.2 % with M1 and the output units at 2/4,
4/2 or 8/1 (with a 2/2 or a 0.5/8 pair pfet), and 5.6 % with the 0.5/8 pair pfet alone. The wider
units lowered Y and broke the tuning range at ss_cold, so 1/8 units were kept. Raising VCN, which
gives the nfet a larger share of RG, made the THD worse. The filter runs its cells at a much
smaller modulation at 5 Hz, so the binding LP THD row is decided by the filter's own ``thd``
bench, which is not built yet.

The pair tables show a ceiling on RG that the plan does not name. With the well on A, the pfet's
p+ junction at G sits at almost zero bias and acts as a conductance of its saturation current over
n kT/q, in parallel with the pair. For the drawn pair (pfet 2/2, nfet 1/2) the ceiling is 2.4e13
ohm at tt, 8.0e17 ohm at ss_cold and 6.0e10 ohm at ff_hot, in the tables of commit 449f166. With
the follower drive the ``lpf`` bench reached 28.8 GOhm at ff_hot and VCP 0.35 V (CI run of commit
ae5d570), about half that ceiling. With the replica drive it reaches 18.5 GOhm at ff_hot at the
top of the datasheet range, VCP 0.1 V (CI run of commit 87ab8e2), about a third of the ceiling.
``khn size`` keeps the largest RG over its VCP range under the 4.83e10 ohm at which the ``lpf``
bench showed the extracted cell settled, which lies under that ceiling, and its sizing of commit
d2314b0 reaches 1.59e10 ohm. A related junction current, that of the replica's own drains into GP, is
bounded by the ``gp_leak`` row of ``khn predict`` (finding 19).
