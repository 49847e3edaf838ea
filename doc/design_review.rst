Design review table
===================

This table follows each finding of the architecture's design review, of the second plan review and
of the third review into the project. A finding is closed only where the named bench or test exists and
runs in CI. Figures are quoted with the run that made them; "not built yet" means that no bench,
test or part covers the finding so far.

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
     - Both gates of the pair are driven by followers from Y in ``khn_prres``.
     - The ``lpf`` bench prints ``thd_mid_pct`` and ``thd_set_pct`` at three corners (stretch rows
       ``lpf_thd_mid_vcp`` and ``lpf_thd_set_vcp``), and ``test_thd_matches_fourier`` holds the
       bench's own Fourier sum against ngspice's ``fourier``. The tracking drive does not bring the
       cell under 2 % at a 20 % modulation: see "Open points" below. The engine's large-signal model
       (``khn.model``, guide Engine model and predictions) integrates each cell's G with the pair's
       own I-V curve from the tables. ``test_cell_distortion_matches_a_transient`` holds its cell THD
       against an ngspice transient at tt (6.39 % predicted, 6.34 % in ngspice, VCP 0.18 V, 20 %
       modulation), and ``khn predict`` gives an LP THD at 5 Hz of 0.89 %, 0.97 % and 0.84 % at tt,
       ss_cold and ff_hot (CI run of commit c5ba716). The filter's ``thd`` bench is not built yet.
   * - 2
     - The drain-voltage difference between mirror groups, not the RG drop, sets the BP offset.
     - An uncascoded 2/2 copy at 0.9 V against M1 at 0.3 V carries about 5 % more current.
     - High, binding row
     - The output group of ``khn_lpf`` is cascoded with its gate at VBF, so its drain sits at X
       like M1's.
     - The ``lpf`` bench prints ``dc_err_pct`` (stretch row ``lpf_dc_error``), under 0.005 % at all
       three corners in the CI run of commit a12b13b. The engine's offset model takes each cell's DC
       error from the drain voltages of its output group and cascode and from the drop at G, and
       ``test_predictions_hold_within_20_percent`` holds it against one cell at OUT = 0.9 V. The
       error is about 1e-5 of Ibf there, and the prediction meets its 20 % at ss_cold only (listed
       misses at tt and ff_hot, CI run of commit c5ba716). The filter's ``offset`` bench is not built
       yet.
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
       Y, on a test deck of three ``khn_lpf`` cells at three VCP values at each corner: every f0
       lies within 0.1 % to 3.7 % of ngspice (CI run of commit c5ba716).
   * - 4
     - The RG drop of the well-at-Y pair is solver noise.
     - The drop changed sign with gmin and reltol.
     - High, proof undecidable
     - gmin, reltol, abstol and vntol are set explicitly in the sign-off's ``[spice] options``
       (``gmin=1e-21 reltol=1e-5 abstol=1e-15 vntol=1e-8``).
     - The offset proof uses the drop of the well-at-VDD pair at ff_hot: predicted 7.1, 15.0 and
       28.1 mV against 7.7, 16.6 and 31.0 mV in ngspice at VCP 0.09, 0.12 and 0.15 V. The
       reltol test reruns every compared bench with reltol ten times tighter, and the largest move
       was 0.69 % (Q at tt and VCP 0.18 V). Both from the CI run of commit c5ba716.
   * - 5
     - One fixed Vcn cannot keep the nfet of the pair in weak inversion at every corner.
     - With Vcn = 1.0 V, psi at Vcp = 0 spread from 0.07 Hz to 1.9 kHz over the corners.
     - High, tuning row
     - The nfet gate is driven by a pMOS follower from Y, with its shift set through VCN.
     - The ``lpf`` bench prints the -3 dB frequency at both ends of the VCP range at three corners
       (stretch rows ``lpf_f3db_low_vcp`` and ``lpf_f3db_high_vcp``). The follower tables hold both
       shifts against VCP or VCN, V(A) and the VBN current at five corners, and
       ``test_follower_point`` holds each side within 5 mV of a fresh run (both within 0.1 mV, CI run
       of commit 449f166).
       At VCN = 0.3 V and V(A) = 0.8 V the nfet's shift is 0.468 V at ff_hot and 0.666 V at
       ss_cold. The ``tune`` bench is not built yet.
   * - 6
     - The current budget undercounted the feedback groups.
     - About 178 uA at Ib = 2 uA.
     - High, supply row
     - Budget recounted branch by branch.
     - The engine counts the supply current branch by branch (86.0 uA at ss_cold, the worst
       corner, for the plan's gains at Ib = 1 uA). The current prediction test holds the three
       cells' own current on the test deck within 0.3 % (7.14 uA against 7.14 uA at tt), both in
       the CI run of commit c5ba716. ``tests/test_supply_branches.py`` holds each branch of one
       cell's supply (Ibf, the pfet drive, the VCN mirror and its copy) against ngspice at two VCP
       values a corner, with the drive within 0.6 % and Ibf within 0.3 % (CI run of commit 99a384f).
       The ``supply`` bench is not built yet.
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
       commit. The two stretch rows are not built yet.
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
       (CI run of commit c5ba716). The sizing must draw that diode wider.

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
       bias VBN, and VCN drives a second such sink that feeds the nfet's follower through a pMOS
       mirror.
     - The ``lpf`` bench prints ``f3db_vdd_shift_pct`` (stretch row ``lpf_f3db_supply``): 1.2 %,
       1.0 % and 1.0 % at tt, ss_cold and ff_hot on the rc-extracted cell, in the CI run of commit
       ae5d570. The filter's row ``f0_supply_shift`` and its ``ac`` bench are not built yet.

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
     - The ``lpf`` bench seeds G through ``.nodeset`` at the Y of a first operating point and prints
       ``g_settle_mv`` over its eight operating points (binding row ``lpf_g_settle``). In the CI run
       of commit ae5d570 it was 808 mV at tt (VCP 0.35 V), 2532 mV at ss_cold (VCP 0.19 V) and
       0.042 mV at ff_hot, so the row misses at tt and ss_cold and stands in the pending list.
       ``test_settling_matches_a_long_transient``, ``test_leak_at_g_against_hand_calculation`` and
       ``test_g_started_far_is_reported_unsettled`` check the figure. The cause on the extracted
       netlist (the wire resistors of the G net) and the options tried are given in the cells guide,
       Low-pass cell and pseudo-resistor, section Settled operating points. The replica gate shift
       that would narrow the VCP range is not built yet.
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
     - The engine's large-signal model of the two cells at 5 Hz gives 0.84 % to 0.97 % LP THD and
       10.8 % to 11.4 % BP THD at 20 Hz over the corners (CI run of commit c5ba716). At tt it gives
       0.89 % LP THD and 11.1 % BP THD against 0.94 % and 10.6 % in a transient of the graph deck of
       three ``khn_lpf`` cells with ideal mirrors (CI run of commit 99a384f). The ``thd``
       bench is not built yet. The cell's own THD at a 20 %
       modulation is printed by the ``lpf`` bench: 6.0 %, 6.7 % and 5.4 % at the 20 Hz setting in
       the CI run of commit ae5d570.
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

Open points
-----------

The pair's I-V curve is not symmetric, because both gates are referred to Y and not to the middle
of the pair. This sets the THD of ``khn_lpf`` near its corner: 6.0 %, 6.4 % and 5.4 % at tt,
ss_cold and ff_hot for a 20 % modulation at the 20 Hz setting, in the CI run of commit a12b13b.
While the cell was sized, one-off tt runs of the ``lpf`` bench on edited copies of the netlist
(not kept in the project) gave about 0.4 % with RG replaced by an ideal 9.6 GOhm resistor, and
between 3.3 % and 4.2 % with M1 and the output units at 2/4, 4/2 or 8/1 (with a 2/2 or a 0.5/8
pair pfet), and 5.6 % with the 0.5/8 pair pfet alone. The wider units lowered Y and broke the
tuning range at ss_cold, so 1/8 units were kept. Raising VCN,
which gives the nfet a larger share of RG, made the THD worse. The filter runs its cells at a much
smaller modulation at 5 Hz, so the binding LP THD row is decided by the filter's own ``thd``
bench, which is not built yet.

The pair tables show a ceiling on RG that the plan does not name. With the well on A, the pfet's
p+ junction at G sits at almost zero bias and acts as a conductance of its saturation current over
n kT/q, in parallel with the pair. For the drawn pair (pfet 2/2, nfet 1/2) the ceiling is 2.4e13
ohm at tt, 8.0e17 ohm at ss_cold and 6.0e10 ohm at ff_hot, in the tables of commit 449f166. At
ff_hot it lies only about twice above the 28.8 GOhm that the ``lpf`` bench measured at VCP 0.35 V
(CI run of commit ae5d570), so the engine must keep the RG that the lowest corner needs at ff_hot
under it, or choose a smaller pfet drain.
