# Characterisation tables

The sizing engine does not simulate the filter while it searches. It reads tables of the devices, of the pseudo-resistor and of the MIM capacitor, which `khn characterise` makes from the kit's models with many small ngspice runs. The tables are generated files: they are committed under `data/tables/`, each begins with a header member that names its generator, its arguments, the model library and the ngspice version, and the sign-off's `rebuilt` check holds them equal, byte for byte, to a fresh run in `build/tables/`.

To rebuild the tables after a change to the characterisation, run

```
make tables                      # fresh tables in build/tables
.venv/bin/khn characterise       # rewrite data/tables, then commit them
```

`khn characterise` reads its corners from the locked limits file (`--limits`, by default `signoff/khn.limits.toml`), each with its resistor and capacitor corner (`res` and `cap`, nominal where the file leaves them out), and adds tt at -40 C and 85 C. `--jobs` sets the number of ngspice runs at once (by default the cores that the process may use), `--only` runs one kind of table (`device`, `pair`, `drive`, `junction`, `mismatch` or `capacitor`), and `--kit` names a kit under `PDK_ROOT` other than `PDK`.

## Corners

| corner | process | temperature | VDD | res | cap |
| --- | --- | --- | --- | --- | --- |
| tt | tt | 27 C | 1.8 V | nominal | nominal |
| ss_cold | ss | -40 C | 1.8 V | high | high |
| ff_hot | ff | 85 C | 1.8 V | low | low |
| ss_hot | ss | 85 C | 1.8 V | high | high |
| fs_hot | fs | 85 C | 1.8 V | high | high |
| tt_cold | tt | -40 C | 1.8 V | nominal | nominal |
| tt_hot | tt | 85 C | 1.8 V | nominal | nominal |

Mismatch is sampled at tt and 27 C only, with the kit's `tt_mm` library.

## Contents

| file | contents | axes |
| --- | --- | --- |
| `nfet_01v8.<corner>.npz`, `pfet_01v8.<corner>.npz` | ID, gm, gds, gmb, Cgg, Cgs and Cgd per um of width, VTH and VDSAT | W (1, 2, 4, 8, 16 um), L (0.15 to 8 um, 9 values), VGS (0 to 1.8 V in 25 mV steps), VDS (0.05, 0.15, 0.4, 0.9, 1.8 V), VSB (0, 0.4, 0.8 V) |
| `pair.<corner>.npz` | current into the node at B of the pair (the pfet's channel current and the junction current from its well) | six geometries (pfet 1/2, 2/2, 2/4 with nfet 1/2, 1/4), well tie (on A, on VDD), pfet gate shift sp (0.1 to 0.8 V in 25 mV steps), nfet gate shift sn (0.4 to 0.9 V), V(A) (0.5 to 1.1 V), V(A) - V(B) (-40 to 40 mV, 9 values) |
| `drive.<corner>.npz` | the gate drives of `khn_prres`: shift of each gate from A (sp = V(A) - V(GP) against VCP, sn = V(GN) - V(A) against VCN), VBN, and the currents of each side (see below) | current into the VBN diode (0.5, 1, 2 uA), VCP (0 to 0.2 V in 5 mV steps) or VCN (0 to 0.35 V in 10 mV steps), V(A) (0.4 to 1.2 V in 50 mV steps) |
| `junction.<corner>.npz` | reverse current per um2, per um of perimeter and per um of gate edge | reverse bias, for n+ in p-substrate, p+ in an n-well at the same potential (-0.1 to 0.1 V), p+ in an n-well at VDD and n-well in p-substrate (-0.1 to 1.9 V) |
| `capacitor.<corner>.npz` | C of `cap_mim_m3_1` measured at 1 kHz, and c_area (F/um2) and c_perimeter (F/um) of the least-squares fit C = c_area W L + c_perimeter 2 (W + L), with its largest residual as a share of C | five sizes W x L (10 x 10, 20 x 20, 30 x 30, 5 x 30 and 30 x 5 um) |
| `mismatch.tt.npz` | sigma of the current ratio of unit mirror pairs, sigma of ln RG of each pair geometry, and mean and sigma of ln RG of `khn_prres` with its drives | ten mirror units at 0.5, 1 and 2 uA; six pair geometries at sp of 0.3, 0.45 and 0.6 V; `khn_prres` at VCP of 0.04, 0.06 and 0.08 V |

The device tables have a W axis because the kit's `nfet_01v8` and `pfet_01v8` models are binned in W (bin edges at 1.0, 1.26, 1.68, 2.0, 3.0, 5.0 and 7.0 um), so a wide device is not a scaled copy of a 1 um one. In a run of the proof test's cell bench (`tests/cases/proof_cell_dc.sp`) at tt, made while commit c5ba716 was prepared, the FVF source (two pfet 4/2 units mirrored from the 8/2 VBP diode at 2 uA) carried 2.38 uA, where tables at W = 1 um scaled by width predict 2.0 uA. The tables with the W axis give 2.38 uA at tt with the source at VDS = 0.9 V.

Device voltages of the pfet are magnitudes. Cgs and Cgd are stored as -dQg/dVs and -dQg/dVd, so they are positive in normal operation. The devices of the pair are drawn with the diffusion that the schematics give a device of its own (0.29 um beyond the gate, so AD = 0.29 W and PD = 2 (W + 0.29)).

## Drive tables

The drive table holds the gate drives of `khn_prres` as its schematic draws them, without the pair (XMN and XMP). `characterise.DRIVE_DEVICES` lists the devices with the schematic's nodes, W and L, and a test holds that list to `build/netlist/khn_prres.spice`. A row of fingers that share their diffusion (the replica XMR0 to XMR15 and the diodes XMPD and XMND) gives each shared strip half its area and perimeter. VBN comes from a 4/2 nfet diode fed by the VBN current, as in the benches.

On side p, the sink XMSP (1/16, gate at VBN, source at VCP) draws its current from the 16-unit pMOS diode, whose copy XMPC feeds the 16-unit nMOS diode, whose copy XMNC sinks I_t from GP. I_t flows from A through the replica, 16 fingers of the pair's 2/2 pfet, so sp is the replica's VSG at I_t. Side n is the VCN mirror (XMSC into the diode XMDP, copied by XMSN) and the pMOS follower XMFP from A to GN.

| field | axes | contents |
| --- | --- | --- |
| `shift_p` | ibn, vcp, va | sp = V(A) - V(GP) (V) |
| `shift_n` | ibn, vcn, va | sn = V(GN) - V(A) (V) |
| `vbn` | ibn | V(VBN) (V) |
| `i_sink` | ibn, vcp, va | XMSP's drain current, which the pMOS diode draws from VDD |
| `i_divider` | ibn, vcp, va | the pMOS copy XMPC's current from VDD into ND |
| `i_t` | ibn, vcp, va | the current that XMNC draws out of GP, its drain junction included |
| `i_replica` | ibn, vcp, va | the sum of the replica fingers' channel currents |
| `leak_gp` | ibn, vcp, va | the replica drains' p+ junction current into GP, so that i_t = i_replica + leak_gp |
| `i_y` | ibn, vcp, va | the current that the drive draws from A |
| `i_sink_n` | ibn, vcn, va | XMSC's drain current, which the VCN mirror diode draws from VDD |
| `i_follower_n` | ibn, vcn, va | XMSN's current into GN |

Every current is in amperes and positive, and the lookup interpolates its logarithm. The drive draws from A only what the replica passes to GP, since XMFP's gate takes no current, so `i_y` equals `i_t` to within the solver's tolerance (3e-4 of it at most). The currents are read from the devices' own probes (channel current and drain junction), because the branch current of a source at A resolves only some 1e-16 A with sixteen fingers on that node.

Where V(A) is low, the copy XMNC leaves saturation and GP sits near VSS, so sp approaches V(A) and stops following VCP. At VCP = 0.06 V, GP is below 0.1 V up to V(A) = 0.6 V at tt and up to 0.75 V at ss_cold.

## Lookup

`khn.tables` answers the usual questions in one call and interpolates on the grid (in ln W and ln L, and in the logarithm of the currents and conductances). A point outside the grid is refused with a `TableError` that names the axis and its range.

```python
from khn import tables

nfet = tables.DeviceTable.load("nfet", "tt")
nfet.look("gm/id", l=1, vgs=0.6)                  # 1/V
nfet.look("id/w", l=1, gm_id=15, vds=0.9)         # A/um on the branch above the gm/ID peak
nfet.look("gm/gds", l=8, vgs=0.55, vds=0.3, vsb=0.0)
tables.DeviceTable.load("pfet", "tt").look("id", l=2, vgs=1.13, w=4)    # A/um of a 4/2 pfet

pair = tables.PairTable.load("ss_cold")
point = pair.at(pfet=(2, 2), nfet=(1, 2), tie="a", sp=0.52, sn=0.66, va=0.8)
point.rg, point.leak, point.drop                  # ohm, A into B at V(A) = V(B), V(A) - V(G)

drive = tables.DriveTable.load("tt")
drive.shift("p", 0.06, va=0.84, ibn=1e-6)        # V(A) - V(GP) at VCP = 0.06 V
drive.shift("n", 0.3, va=0.84)                   # V(GN) - V(A) at VCN = 0.3 V
drive.current("leak_gp", 0.06, va=0.84)          # A; side p currents against VCP, side n against VCN
tables.JunctionTable.load("ff_hot").diffusion("psd_nwell_vdd", 1.0, width=2)
tables.MismatchTable.load().pair((2, 2), (1, 2), sp=0.45)
tables.MismatchTable.load().drive(vcp=0.06)      # sigma of ln RG of khn_prres
tables.CapacitorTable.load("ss_cold").capacitance(22, 22, units=2)    # F
```

`w` is the width of one device (1 um when it is left out), and a width between two characterised ones is interpolated in ln W. A device of W = 4 um and 2 units carries 8 um times the figure per um at `w=4`.

The pair's RG at V(A) = V(B) is the small-signal value from the points at -1 mV and +1 mV. At another voltage across, it is that voltage over the change of current from zero. `leak` is the current that the pair drives into B when the voltage across it is zero, so `drop` is where the node at B settles when nothing else loads it.

The capacitance is taken from the fit, so W and L can take any value between the smallest and the largest side that was characterised (5 to 30 um, inside the 2 to 30 um that the kit's Magic device generator allows). `units` counts the capacitors of that size in parallel.

## How the runs are made

A full characterisation is 127 ngspice runs for the seven corners above: one a device kind and corner (every W and L at once, 45 devices), one a pair geometry, well tie and corner, one a corner for the drives, for the junctions and for the capacitors, and eight for mismatch. Each run has its own folder under `build/characterise/`, one thread and, for mismatch, a fixed seed (101 for the mirrors, 102 to 107 for the pair geometries, 108 for `khn_prres`). A process pool spreads the runs over the cores and prints each one as it ends.

In the CI run of commit 99a384f on 2 cores, the full characterisation took 330 s, and each device run took 5.1 to 8.0 s. Each device table is about 1.5 MB.

The capacitor runs include the process's model files one by one with the corner's resistor and capacitor files, as the sign-off's decks do, and their headers name those files. Every other run reads the library's section of its process, whose resistor and capacitor files are nominal.

The pair passes about 1e-19 A at its largest RG, so its runs use `gmin=1e-24` and `abstol=1e-20`. The pfet's own channel and junction currents are read, because the branch current of a source at B resolves only about 4e-19 A. The channel current, which ngspice reports as a magnitude, takes the sign of V(M) - V(B). The junction runs hold every node with a source, so they use `gmin` and `abstol` of 1e-30 to reach the leakage at -40 C.

The drive runs use `gmin=1e-24` and `abstol=1e-21`, far below I_t (0.16 pA at ss_cold and 3.5 pA at ff_hot at VCP = 0.2 V and V(A) = 0.84 V) and below the replica's drain leakage of 6e-20 A at -40 C. The `khn_prres` mismatch run uses `abstol=1e-18`: with `abstol=1e-19`, a deck of six or more copies fell back to a transient operating point at VCP = 0.08 V, whose RG was about 7e7 ohm in every copy, with almost no spread.

A sweep that ngspice can only start through its transient operating point is not trusted, because in test runs such a point had not settled. A pair sweep that needs one, or whose transient operating point fails, is run again alone from scratch, first with the same options, then with `abstol=1e-19` (a strong nfet's current cannot be resolved more finely than its conductance times one unit of the last place of V(M)), then reversed, then with `gmin=1e-22`. If all of them need it too, the sweep is left out of the table as NaN, and a lookup next to it is refused. Any other run that needs a transient operating point fails the characterisation, and no table is written.

## Same bits on every host

The tables must rebuild byte-equal on any x86-64 host, so no number in them passes through code that the CPU selects. Three kinds of such code were found:

- numpy's least squares runs on OpenBLAS kernels chosen by the CPU. The capacitor fit used `np.linalg.lstsq`, and on an AMD EPYC host the rebuilt capacitor tables differed from the committed ones in the last digits of c_area, c_perimeter and the residual.
- numpy's `log` has SIMD variants for wider vector units, which the mismatch table's ln RG went through.
- glibc's `log` and `exp` have FMA variants that round differently from the baseline code, and ngspice calls them throughout its device models. In a full characterisation with FMA and AVX2 masked from glibc, one pair sweep at tt_hot (pfet 2/2 with nfet 1/2, well on A, sweep 95) failed to start and stopped the run. Once that was handled, the tables made with the baseline code differed from those made with the FMA code in 14 of the 31 files: the pair tables in currents near the solver's floor (such as 1e-25 A at zero volts across the pair), the follower tables by up to 4e-7 and the mismatch table by up to 3e-6.

The generator therefore works as follows:

| values | how they are computed |
| --- | --- |
| every ngspice run | with `GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA,-FMA4` added to its environment, so that libm takes its baseline code on every host |
| the capacitor fit and its residual | normal equations in exact fractions, rounded once; `math.hypot` for the magnitude of the current |
| ln RG, and the mean and sigma over the mismatch samples | ln in 40-digit decimal arithmetic; mean and sample sigma from Python's `statistics`, which sums exactly and rounds once |
| everything else | sums, differences, products, quotients and float32 rounding of ngspice's printed values, which IEEE arithmetic fixes |

`tests/test_characterise.py` checks this in three ways. A deck prints exp of three arguments that the FMA and baseline code round apart, and ngspice must give the same bits with the characterisation's setting as on an emulated host without FMA (and, on a host that has FMA, other bits without the setting). The capacitor characterisation runs under `OPENBLAS_CORETYPE=Prescott`, under `OPENBLAS_CORETYPE=Haswell`, and as an x86-64-v2 host (`GLIBC_TUNABLES=glibc.cpu.hwcaps=-FMA,-AVX2` with `NPY_DISABLE_CPU_FEATURES=X86_V3`), and every table must equal the committed one. With the generator before this change, that test failed on the AMD EPYC host without any setting. With the generator of commit c1b0839, full characterisations on that host (`khn characterise`, all 92 runs) under each of the three settings gave 31 of 31 tables byte-equal to the committed ones, and the CI run of commit 99a384f rebuilt all 31 byte-equal without a setting. No host with AVX-512 was available, so numpy's AVX-512 code was not run, and the generator no longer calls it for any table value.

## Figures

The figures below are read from the tables committed with commit 449f166, which its CI run held equal to a fresh run.

The pair as drawn in `khn_prres` (pfet 2/2, nfet 1/2) at V(A) = 0.8 V and IBN 1 uA, at the sp that the follower drive of the first cells gave at VCP = 0.19 V (the replica drive's own shifts at VCP = 0.06 V are given with the drive's figures below) and the sn that the VCN drive gives at VCN = 0.3 V:

| corner | sp | sn | RG, well on A | RG ceiling, well on A | RG, well on VDD | drop, well on VDD |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.485 V | 0.560 V | 2.1e10 ohm | 2.4e13 ohm | 3.8e13 ohm | -55 mV |
| ss_cold | 0.519 V | 0.666 V | 6.4e12 ohm | 8.0e17 ohm | 8.1e16 ohm | -2.7 mV |
| ff_hot | 0.456 V | 0.468 V | 8.5e8 ohm | 6.0e10 ohm | 4.9e11 ohm | -346 mV |

The ceiling is RG at the smallest shift (sp = 0.1 V, sn = 0.6 V), where the pfet's channel no longer counts. It is set by the p+ junction at B, which sits in the well tied to A at almost zero bias and so acts as a conductance of about its saturation current over n kT/q. At ff_hot this ceiling is 60 GOhm for a 2/2 pfet, which bounds the lowest corner that a cell can reach there. With the well on VDD, the same junction is reverse biased and drives current into B, which moves the node by tens to hundreds of millivolts (the drop is negative because B settles above A).

Mismatch sigma at tt, 30 samples:

| unit | 0.5 uA | 1 uA | 2 uA |
| --- | --- | --- | --- |
| nfet 1/8 | 1.84 % | 1.22 % | 1.12 % |
| nfet 2/2 | 5.68 % | 4.18 % | 3.83 % |
| nfet 4/4 | 2.10 % | 1.74 % | 1.71 % |
| pfet 2/2 | 5.63 % | 4.70 % | 3.20 % |
| pfet 4/8 | 1.57 % | 0.87 % | 0.90 % |

The sigma of ln RG, with the well on A, lies between 0.048 and 0.139 over the six pair geometries and three shifts; the drawn pair (2/2 with 1/2) gives 0.084, 0.093 and 0.076 at sp of 0.6, 0.45 and 0.3 V, under the 0.1 that the plan asks for.

With its drives, `khn_prres` (30 copies sharing one VBN diode at 1 uA, VCN 0.3 V, V(A) 0.84 V, seed 108) gives a sigma of ln RG of 0.165, 0.168 and 0.172 at VCP of 0.04, 0.06 and 0.08 V. That is about twice the pair's own, because the sink, the two 16:1 copies and the replica add their mismatch to the pair's. The mean ln RG of the samples (22.629, 23.139 and 23.670) lies within 0.012 of one copy at tt without mismatch (RG of 6.80, 11.3 and 19.2 GOhm), inside the standard error of about 0.03 that 30 samples leave. These figures come from the tables of commit 87ab8e2. The mismatch samples of the drive are taken at VCN 0.3 V, the value of that time, while `design/khn.toml` now holds 0.25 V, at which the nfet's share of RG is smaller still.

The drive at VCP = 0.06 V, V(A) = 0.84 V and a VBN current of 1 uA, from the same tables:

| corner | sp | i_sink | i_t | i_replica | leak_gp |
| --- | --- | --- | --- | --- | --- |
| tt | 0.505 V | 9.24 nA | 37.3 pA | 37.3 pA | 2.6 fA |
| ss_cold | 0.679 V | 7.25 nA | 26.7 pA | 26.7 pA | 6.2e-20 A |
| ff_hot | 0.354 V | 11.0 nA | 47.8 pA | 46.6 pA | 1.28 pA |

At ff_hot the leak at GP is 2.7 % of I_t at this point. It hardly changes with VCP, so at VCP = 0.2 V, where I_t falls to 3.5 pA, it is 37 % of I_t (48 % at tt_hot), and the replica's VSG follows only the rest.

Two MIM units of 22 um x 22 um give 1.962 pF at tt, tt_cold and tt_hot, 2.207 pF at ss_cold and 1.732 pF at ff_hot, and the fit leaves at most 0.022 % at any characterised size (tables of commit 1f11bbe, which the CI run of commit c5ba716 held equal to a fresh run).

One pair sweep at tt_cold (pfet 2/4, nfet 1/2, well on A, sn 0.5 V, V(A) 0.9 V, -1 mV across) could not be solved by any retry, and is NaN in the table.
