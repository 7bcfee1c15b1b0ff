# cesura-cells

cesura-cells is a Python library of SKY130 layout primitives and the controlled-gain
switched-capacitor amplifier (PGA) of a floating-point A/D converter built from them.
Every cell is written by one generator as both its schematic netlist and its layout,
so the two views cannot drift apart, and every cell is judged by the project's
sign-off configuration after extraction.

## Cells

| Cell | What it is | Ports |
|---|---|---|
| `mim_unit_4u0`, `mim_unit_5u0`, `mim_unit_7u0` | one cap_mim_m3_1 of 4 µm, 5 µm and 7 µm side; the 7 µm unit is the PGA's | `top` (capm, met4), `bot` (met3) |
| `cap_array_pair` | 2:2 common-centroid pair of 5 µm units | `top`, `b_ca`, `b_cb`, `dummy` |
| `cap_array_binary` | 2:4:8:16:2 common-centroid array of 5 µm units | `top`, `b_c2a`, `b_c4`, `b_c8`, `b_c16`, `b_c2b`, `dummy` |
| `cap_array_pga` | the PGA's 160 units of 5 µm: CA, CB, CC, CD of 32, CF8, CF4, CF2 of 16, 8 and 4, CF1a and CF1b of 2, in 10 rows of 16 | `top`, `b_ca` … `b_cf1b`, `dummy` |
| `cap_array_pga_7u` | the amplifier's array: the same groups and placement with 7 µm units, 160.2 µm by 112.5 µm | `top`, `b_ca` … `b_cf1b`, `dummy` |
| `guard_ring_p_4u`, `_6u`, `_10u` | p+ substrate-tap ring (tap, li and met1) on `vss` around one nfet_01v8 of 1 µm by 0.15 µm, with a clear inside of 4 µm, 6 µm and 10 µm | `d`, `g`, `s`, `vss` |
| `guard_ring_n_4u`, `_6u`, `_10u` | the n-well variant: n+ tap ring on `vdd` around one pfet_01v8 | `d`, `g`, `s`, `vdd` |
| `diff_pair_n_2u`, `_4u`, `_12u` | interdigitated nfet_01v8 pair of 2/0.5 µm, 4/0.15 µm and 12/1 µm a side, in the unit order abba (abbaabba for the 12 µm pair), with a dummy finger at each end, in a p-tap guard ring on `vss`; the 12/1 µm pair is the amplifier's input pair | `d_a`, `d_b`, `g_a`, `g_b`, `s`, `vss` |
| `mirror_n_1to1`, `_1to2`, `_1to4` | nfet_01v8 current mirror of ratio 1:1, 1:2 and 1:4 from unit fingers of 2/1 µm, with the reference (r) diode-connected, in the unit orders roor, oro and ooroo, with a dummy finger at each end, in a p-tap guard ring on `vss` | `d_ref`, `d_out`, `vss` |
| `diff_pair_p_2u`, `_4u`, `_12u` | the pfet_01v8 variant of the nfet pairs, with the same sizes and unit orders, in an n-well with an n-tap guard ring on `vdd`, which is also the well and the body of every finger; for the OTA's pfet loads and second stage | `d_a`, `d_b`, `g_a`, `g_b`, `s`, `vdd` |
| `mirror_p_1to1`, `_1to2`, `_1to4` | the pfet_01v8 variant of the nfet mirrors, with the same ratios, fingers and unit orders, in an n-well with an n-tap guard ring on `vdd`; the sources are on `vdd` | `d_ref`, `d_out`, `vdd` |
| `cesura_ota` | the amplifier's two-stage Miller OTA, sized by gm/ID in code (cesura/sizing/ota.py) and drawn from the same sizes (cesura/pga/ota_layout.py) | `vdd`, `vss`, `inp`, `inn`, `out`, `ibias` (1 µA sunk), `o1` (first-stage output, for the boost capacitor) |
| `cesura_pga` | the controlled-gain amplifier: `cesura_ota`, `cap_array_pga_7u` (dummy ring on `vss`), the input and feedback switches with their local latch, NAND and inverter drivers, the nfets that hold a disabled input group on `vss`, the reset T-switch (one tgate_4u on the summing node's side, one tgate_16u on the output's side, a tgate_1u shunt to vref) and the 15 pF boost capacitor of nine square MiM plates; netlist only (cesura/pga/amplifier.py, sizes from cesura/pga/sizes.py, which `make switches` checks against its budget and studies) | `vdd`, `vss`, `vin`, `vref`, `vout`, `ibias`, `phi1`, `phi2`, `ein0`, `ein1`, `efb0` … `efb4` |
| `cesura_pga_lg` | the loop-gain variant of `cesura_pga` from the same generator: the OTA output (`ota`, with the boost capacitor's output plate) and the feedback side (`fb`: feedback switches and the reset's output end) are apart, and the summing node is a pin | `vdd`, `vss`, `vin`, `vref`, `ota`, `fb`, `sum`, `ibias`, `phi1`, `phi2`, `ein0`, `ein1`, `efb0` … `efb4` |
| `tgate_1u`, `tgate_4u`, `tgate_16u` | transmission gate of 1/2 µm, 4/8 µm and 16/32 µm (nfet/pfet width, L = 0.15 µm) with its own inverter; the 16/32 µm gate is the PGA's switch | `a`, `b`, `en`, `vdd`, `vss` |

In every array each group holds an even number of units, placed as pairs that are
point-symmetric about the array centre, so every group's centroid is the centre.
The smaller groups are packed from the centre outwards and the largest groups are
interleaved over the rest. A ring of dummy units surrounds the array, with both
plates of every dummy on `dummy`. All top plates join on `top` (met4), which leaves
the array on a spine at its left edge. Each group's bottom plates are tapped into
routing channels between row pairs on met2 and met1 and leave on met2 trunks at the
right edge, so no bottom-plate wire runs under the summing-node metal. The pins sit
on the bottom edge.

The pair and the mirror are each one row of two-finger units. A unit is two fingers
of one device around its drain strip, and the strips between units are the shared
source, so the order of units sets the common centroid. Each end of the row holds a
dummy finger whose gate, drain and source are on the source net (`s` in the pair,
`vss` in the mirror). A row plan can put the dummies' gates on another net instead
(`dummy_gate`) and run the drain buses over the fingers (`buses_over_fingers`). The
library's cells use neither, and the OTA uses both. Gate `g_a` and the mirror's gate join on a poly bar below the
row and `g_b` on one above it. The drains rise to met2 buses above the row and the
sources fall to a met1 bus below it. The mirror's gate rises on met2 to the `d_ref`
bus, and its source bus is tied to the ring on met2.

The pfet pairs and mirrors are drawn by the same generators with `kind = "p"`. The
row is drawn on psdm, the ring on n-tap, and one n-well covers both and encloses the
ring by 0.18 µm (diff/tap.10). The body of every finger and the ring are on `vdd`,
so the mirror's source net and its dummies are on `vdd` and its source bus is tied
to the ring as in the nfet mirror. The pair's source `s` stays apart from the well.

A guard ring is drawn as four contacted tap strips that close on tap, li and met1.
The transmission gate conducts when `en` is high. Its switch nfet and pfet are drawn
as fingers of 4 µm at most, in a row of nfet fingers below a row of pfet fingers,
and a local inverter of 0.42/0.84 µm beside the rows drives the pfet gate.

| Cell | nfet fingers | pfet fingers | Devices | Size |
|---|---|---|---|---|
| `tgate_1u` | 1 of 1 µm | 1 of 2 µm | 4 | 5.25 µm by 8.90 µm |
| `tgate_4u` | 1 of 4 µm | 2 of 4 µm | 5 | 5.69 µm by 13.90 µm |
| `tgate_16u` | 4 of 4 µm | 8 of 4 µm | 14 | 8.32 µm by 13.90 µm |

Every finger is a device in the netlist and in the extracted netlist, so the finger
width sets most of the amplifier's device count. Wider fingers are not used, because
the rows are stacked and the cell grows in height faster than it shrinks in width.
With 8 µm fingers `tgate_16u` would be 6.57 µm by 21.91 µm, a quarter larger, and the
amplifier's area budget would then leave less room for the boost capacitor. A finger of
4 µm also lies inside one width bin of the kit's models. The model parameters change
from one width bin to the next, so the finger width moves the on-resistance, most at
the slow-cold crossing (*Transmission-gate characterisation*).

## Building and testing

You need the tools of the machine on `PATH` (ngspice, Magic, netgen, KLayout and
`signoff`), the SKY130 kit in `$PDK_ROOT/sky130A`, and Python 3.11.

| Command | Does |
|---|---|
| `make` | creates the virtual environment, prints the amplifier's budgets, builds every netlist and layout, runs the geometric checks and both sign-off configurations, and writes the pages of doc/ from the sign-off run and the committed results, leaving `git status` clean |
| `make budget` | computes the amplifier's gain-error, noise, current and area budgets, chooses the capacitor unit and the boost capacitor, prints every table, writes doc/budget.rst and fails when a binding row's budget exceeds its limit |
| `make test` | the budgets, the same build, the geometric checks, the ring_gap check, the whole `signoff run signoff/primitives.toml` and `signoff run signoff/pga.toml`, the offset check on the amplifier's clocked runs and every test, some of which read their figures or the committed results; this is the CI command |
| `make check-geometry` | proves on the built GDS of every cell of the library what the section below lists |
| `make ring-gap` | cuts one segment out of a copy of `guard_ring_p_6u`, then requires the geometric check to find that ring open (any other failure of the check does not count) and DRC and LVS to pass on the copy |
| `make switches` | from the committed tgate result and its own runs of the hold nfets, prints the switches' on-resistance budget at the slow-cold crossing, runs the reset-charge and phi1-loop studies of the amplifier (three ngspice runs at a time in build/study/switches), runs the chosen design's loop at both crossings and the `clocked` and `loop` benches there with `signoff sim`, prints each study's run time and writes doc/amplifier.rst |
| `make tables` | regenerates the gm/ID tables into build/sizing/tables |
| `make characterise` | runs the `tgate` bench with `signoff sim` at the five corners and two crossings and writes doc/results/tgate.json, runs 40 mismatch samples of the `pair_offset` and `mirror_error` benches at tt and writes doc/results/mismatch.json, runs 40 mismatch samples of the `caparray` bench and writes doc/results/capmismatch.json, runs the OTA's benches on its schematic and on its extracted layout and writes doc/results/ota.json, then runs the amplifier's reset-offset bench at the five corners and over 40 samples and writes doc/results/reset_offset.json, and compares the clocked bench with finer settings, KLU and the budgets and writes doc/results/benchcheck.json |

The Makefile creates `build/venv` with pinned klayout, numpy, pytest, hdl21 7.0.0 and
sky130-hdl21 7.0.0. Netlists are written through Hdl21 and sky130-hdl21. If Hdl21
fails to install, the Makefile says so and the same generators write plain SPICE
(`python -m cesura.build --plain` forces that writer); the unit tests check that both
writers give the same devices.

### Committed results

The characterisation takes minutes on several cores and no row of the
specification reads it, so `make test` does not run it. `make characterise` writes
each result into doc/results as NAME.json, and you commit it together with the pages
that `make doc` writes from it. A result holds the command that refreshes it, the
sha256 of every file that decides its figures, and the figures. It holds no date and
no run time, so a rerun on the same files writes the same bytes. The run times are
only printed. The module `cesura.results` hashes, writes and checks the results.

| Result | Hashed inputs |
|---|---|
| `tgate` | benches/tgate.sp, the netlists and GDS of the three gates, signoff/primitives.limits.toml |
| `mismatch` | benches/pair_offset.sp and benches/mirror_error.sp, the netlists and GDS of the six pairs and six mirrors, signoff/primitives.limits.toml |
| `capmismatch` | benches/caparray.sp, the netlists and GDS of the three units and four arrays, signoff/primitives.limits.toml |
| `ota` | the decks of `ota_gain`, `ota_loop`, `ota_noise` and `ota_offset`, the schematics of `cesura_ota` and `tgate_16u`, signoff/pga.limits.toml |

Every cell that a deck instantiates is hashed, not only the one that is read,
because each instance draws its mismatch in turn and another cell moves the draws.
The GDS is written without timestamps, so an unchanged cell gives the same bytes in
every build. The kit, the tools and the Python code that reads the logs are not
hashed. tests/test_results_fresh.py fails when a committed input differs from the
current build, and names the result, the input and the command that refreshes it.
`make doc` refuses a stale result in the same way, and the page Capacitor array ratio
errors is written only from a sign-off report whose caparray inputs match the build.
The generated pages carry the command and the hashes of their inputs, and never a
date or a run time.

### Geometric checks

The geometric checker takes its list of cells and what to prove of each from the
library (`cesura.cells.geometry_plan`), reads the built GDS and uses the record of
each cell only to find its shapes. It proves:

- Every matched group holds exactly the units that the library gives it, and no
  group is missing or extra.
- Every group's centroid lies within one grid step (5 nm) of every other group's
  and of the centre of the bounding box of everything drawn on the group's layer.
  In an array that is the array centre, dummy ring included. In the pair and the
  mirror the groups are the gate fingers of each device (poly over diffusion), and the
  common point is the centre of the row of gates, dummy fingers included.
- Every guard ring is one closed loop on tap, li and met1, with every device of its
  cell inside. Shapes that touch only at a corner count as apart.

A cell can hold several matched structures and several rings, as the OTA does. Each
structure then names a window of its own, and its groups are held to the centre of the
gate shapes that lie wholly inside the window. Rings marked as shared must each be
closed and guard at least one device, no device may cross any of them, and every gate
of the cell must lie inside one of them. A MiM capacitor may lie outside the rings.
The library's plan, with the OTA's entry, comes from `cesura.layouts.geometry_plan`.

A built cell with no record fails, unless the library gives it nothing to prove
(the transmission gates), and so does a record of a cell that the library does not
have.

Built files go to `build/`: `build/netlist/CELL.spice` (the schematic for LVS),
`build/gds/CELL.gds` and `build/record/CELL.json`, which records, for the geometric
checks, a point on every unit of every matched group and a point on every guard
ring.

## Sign-off

`signoff` is a tool that the project needs. It is installed on the machine and is not
part of this repository. `signoff run signoff/primitives.toml` runs DRC, LVS,
extraction and the specification benches at every corner, and its last line is the
verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, the one list of unmet figures
and unbuilt parts, which CI prints.

A row whose part is not drawn yet states the worst figure that the schematic gives, for
example `(worst 58.6 deg at ss_1v62_85c)`. After the sign-off run, a test
(`python -m cesura.pga.pending_figures`) compares each such figure, its unit and its
corner or sample with the run's report, within half a step of the last printed digit,
so that a design change cannot leave a stale figure on the list.

The primitive library is signed off. All 28 cells, the six pfet cells included,
passed DRC, LVS, extraction, the cap_ratio and mirror_ratio rows at the five corners
and both faults, and `signoff run signoff/primitives.toml` (signoff 1.6c) ended in
`SIGNOFF PASS` in the `make test` of `.ci/run` on a clean clone of commit 07efda3.

The limits files `signoff/*.limits.toml` are copies of the locked specification and
are never edited.

| Bench | Prints | Row |
|---|---|---|
| `caparray` (benches/caparray.sp) | `ratio_error_pct` for every group of every array: the capacitance from the group's bottom plate to `top`, against its unit count times the array's total capacitance divided by the total unit count, in percent; also each unit cell's capacitance | `cap_ratio`, ±0.5 % at every corner |
| `mirror` (benches/mirror.sp) | `ratio_error_pct` for every current mirror: the output current with `d_out` held at the voltage of `d_ref`, against the specified ratio times the 1 µA reference current (pushed into an nfet mirror's `d_ref`, drawn out of a pfet mirror's), in percent; also each mirror's current ratio (`ratio_CELL`) and error (`error_pct_CELL`) | `mirror_ratio`, ±1 % at every corner |

The `ktc` bench prints the noise that the 16/32 µm gate leaves on 8.6 pF (the PGA's
array at 5 µm units) when it opens. It is a study, run with `signoff sim signoff/primitives.toml ktc`.

The `tgate` bench prints each gate's on-resistance at vref (0.9 V), its largest
on-resistance from 0 V to vdd and the current through it when it is off, from a at
vdd/2 to b 100 mV lower, without the junction leakage of b. It is characterisation,
not a row of the specification, so `signoff run` does not run it and
`make characterise` does. `make characterise` empties the bench's run folder before
each condition and reads only the run whose folder and circuit title name that
condition's corner, supply and temperature.

The `pair_offset` bench prints the input offset of each differential pair
(`vos_mv_CELL`) with 300 nA a side, and the `mirror_error` bench prints the
reference and output currents of each mirror (`ref_na_CELL`, `out_na_CELL`) with
1 µA through `d_ref`. The pfet pairs sit with `g_b` at 0.6 V and their drains at
0.3 V, because their long fingers need about 0.9 V of gate drive and a gate at
0.9 V would leave the tail almost no headroom. They are characterisation too. `make characterise` runs each
with `signoff sim signoff/primitives.toml BENCH --samples 40` on the extracted
netlists, reads every sample and takes the standard deviation, with the mirror
error taken against the ratio that the library specifies. The signed tests compare
each standard deviation with a Pelgrom estimate from the kit's threshold mismatch
of the cell's own device, nfet_01v8 or pfet_01v8. Both are tabulated in *Mismatch
of the pairs and mirrors*. The kit multiplies the nfet's threshold draw by a
geometry factor and adds the pfet's draw unscaled, and cesura/pelgrom.py reads each
form from the kit's models and refuses any other. A 1/0.15 µm pfet diode spreads by
about 0.83 of the kit's draw, against 0.98 for the nfet, so the 1/0.15 µm case of
the single-finger test is a listed miss (xfail) and `diff_pair_p_4u` sits at 0.82
of its estimate.

The same command runs 40 samples of the `caparray` bench
(`signoff sim signoff/primitives.toml caparray --samples 40`) and reads the group
capacitances of `cap_array_pga_7u` from every sample. It takes the standard
deviation of the ratios CA/CF1a, CB/CF1a and CF1a/CF1b in percent of their means.
Because the bench feeds the `cap_ratio` row, signoff also runs it once at each corner
in the same folder, and those runs are not read. A signed test compares each standard
deviation with the kit's MiM mismatch, where every unit has its own relative error
of sw_mm_cmim / (W + dw), so a ratio of groups of n and m units has that error times
√(1/n + 1/m).

The fault `ring_gap` is planted by `signoff run` in a copy of the project: a build
step cuts a segment out of a built ring (tests/faults/ring_gap.py), and
`make check-geometry` must then fail and print that the ring is open. The fault
`swapped_finger` applies tests/faults/swapped_finger.patch to a copy, which swaps one
finger of side a of every pair with its neighbour of side b, and `make check-geometry`
must then fail because the centroids of a and b differ.
The fault `ota_pair_finger` of signoff/pga.toml applies tests/faults/ota_pair_finger.patch,
which swaps one finger of side a of the OTA's input pair with its neighbour of side b and
leaves the primitive library's rows as drawn, and `make check-geometry` must then fail on
cesura_ota because the centroids of a and b differ.

## gm/ID tables

The amplifier is sized from gm/ID tables of nfet_01v8 and pfet_01v8, which are
committed in cesura/sizing/tables with their generator. Each table comes from
ngspice operating-point sweeps of the kit's combined models. Every sweep holds one
finger of 4 µm width at one length and drain voltage, with the bulk at the source,
and steps the gate from 0 V to 1.8 V in 10 mV steps. The pfet's source sits at the supply, so
its voltages are stored as magnitudes. `python -m cesura.sizing.gmid --out
cesura/sizing/tables` rewrites the committed tables and `make tables` writes the
same tables into build/sizing/tables. The generator runs three ngspice processes at
a time (`--jobs`), each with one thread and its own run folder under
build/sizing/gmid, and prints each sweep as it finishes.

| Axis | Values |
|---|---|
| device | nfet_01v8, pfet_01v8 |
| corner | tt (27 °C), ss_1v62_85c (ss, 85 °C, high res/cap), ff_1v98_n40c (ff, −40 °C, low res/cap), ss_1v62_n40c, the slow-cold crossing (ss, −40 °C, high res/cap) |
| L | 0.15, 0.5, 1, 2 and 4 µm |
| Vds | 0.1, 0.2, 0.4, 0.9 and 1.4 V |
| Vgs | from 10 nA/µm up to the first point below a gm/ID of 4 /V, every 10 mV while gm/ID is at least 10 /V and every 20 mV below |

There is one file per device and corner (`DEVICE_CORNER.csv`), and its first line
names the command that wrote it.

| Column | Unit | Contents |
|---|---|---|
| `l_um`, `vds_v`, `vgs_v` | µm, V, V | the point |
| `vth_v` | V | threshold voltage as the kit reports it |
| `gm_id` | 1/V | d ln(ID)/dVgs at the device's terminals |
| `id_a_per_um` | A/µm | drain current per µm of width |
| `gm_gds` | | intrinsic gain |
| `cgg_ff_per_um`, `cgs_ff_per_um`, `cgd_ff_per_um` | fF/µm | gate capacitances, overlap included |

The kit reports gm at the device's internal nodes, inside its source and drain
resistance, so the table takes gm/ID from the swept current instead. The kit's
cgg, cgs and cgd leave out the overlap capacitances, so they are added.

The sizing code reads the tables through `cesura.sizing.gmid`:

```python
from cesura.sizing import gmid

table = gmid.load("nfet_01v8", "tt")
point = table.at(1.0, 0.3, 17.3)            # L (µm), Vds (V), gm/ID (1/V)
width = table.size(1.0, 0.3, 17.3, 2e-6)    # µm for 2 µA
```

`at` returns `id_per_um` (A/µm), `gm_gds`, `cgg_per_um`, `cgs_per_um` and
`cgd_per_um` (F/µm), `vgs` and `vth` (V). It interpolates in gm/ID along each
stored drain voltage, taking the current on a log scale, and then linearly in Vds.
A missing or garbled table file raises `gmid.TableError`. `at` and `size` raise
`ValueError` for a length that is not stored, a Vds or gm/ID outside the table, and
a gm/ID that a stored drain voltage reaches at more than one Vgs. Lengths are not
interpolated, because the kit's models are binned in length, with bin edges at 0.5, 1, 2 and 4 µm.

The pfet's gm/ID does not fall monotonically with Vgs. In the committed tt table at
L of 0.15 µm and Vds of 0.4 V it rises from 14.1 /V at 10 nA/µm to 15.2 /V and
then falls, so a gm/ID in that band has two operating points. `table.ranges(L, Vds)`
lists the gm/ID intervals in which `at` answers. At tt these end at 14.1 /V for the
pfet of 0.15 µm and at 17.2 /V to 17.9 /V for the longer ones.

The kit's models are binned in width too, so the per-µm figures hold for fingers of
about 4 µm. The direct-run cases of the gm/ID tests show the error elsewhere. They
run each device at tt, L of 1 µm and Vds of 0.3 V, at the width that `size` returns
and the Vgs that `at` returns, and print these figures
(`build/venv/bin/python -m pytest tests/test_gmid.py -k direct -s`).

| Device, gm/ID | Width | Current against the table | gm/ID against the table |
|---|---|---|---|
| nfet_01v8, 17.3 /V | 1.2 µm | −9.0 % | −2.7 % |
| nfet_01v8, 17.3 /V | 2.4 µm | −2.4 % | −0.7 % |
| nfet_01v8, 17.3 /V | 4.7 µm | +0.6 % | +0.4 % |
| nfet_01v8, 17.3 /V | 11.7 µm | +7.5 % | +0.9 % |
| pfet_01v8, 12.3 /V | 1.7 µm | +36 % | −9.8 % |
| pfet_01v8, 12.3 /V | 4.0 µm | +0.3 % | +0.6 % |
| pfet_01v8, 12.3 /V | 6.7 µm | −14 % | +5.2 % |

A device sized from the tables is therefore drawn as fingers of about 4 µm, or its
current is checked in simulation.

### The OTA

`cesura_ota` is written by cesura/pga/ota.py from the sizes that cesura/sizing/ota.py
computes from the gm/ID tables (`python -m cesura.sizing.ota` prints them with their
reasons and the predicted DC gain and unity-gain frequency). Every nfet current source is
a unit of 0.5 µA and the second stage is a row of pfet fingers of the same current, so
each bias branch carries one unit or one finger and is sized for it. A replica finger
holds the bias of the nulling resistor at o1, and the mirrored gates sit behind a filter
of nfets in triode and a MiM capacitor, which the budget books in the floorplan.
signoff/pga.toml lists the OTA with its schematic and its layout, and holds its
characterisation benches, which no row of the specification reads yet: `ota_gain` (DC
gain with the output held from 0.30 V to 1.50 V, supply current, bias voltages and the
saturation margin Vds − Vdsat of every device that the sizing holds in saturation),
`ota_loop` (loop gain with the phi2 networks of gains 1 and 64 and with the phi1 load and
the budget's boost capacitor), `ota_noise` (input-referred density, the noise frozen on
the array in phi1 with an ideal reset and with the planned reset T-switch of two
tgate_16u, the switch's own share, and the phi2 noise at gain 64) and `ota_offset` (input
offset in unity feedback). It also lists `tgate_16u`, which the phase-one noise bench
uses. The device lists of `ota_gain` are held to the sizing code by a test.

`make characterise` runs the first three with `signoff sim --schematic` at the five
corners and at the two crossings, slow-cold (`--corner ss_1v62_85c --at temp=-40`) and
fast-hot (`--corner ff_1v98_n40c --at temp=85`), and the offset bench over 40 samples at
tt. It prints the saturation margins with the worst device of each condition, writes the
result and exits non-zero when a device keeps less than 50 mV unless cesura/pga/
characterise_ota.py lists it. `python -m cesura.pga.characterise_ota margins` judges the
committed result in the same way, and so does a unit test, because CI does not run the
characterisation.

It then runs the same conditions and samples again without `--schematic`, on the extracted
OTA. The extracted netlist renumbers the devices, so `ota_gain_extracted` takes the place
of `ota_gain` there and reads the supply current, o1 and the DC gain only. Every such run
must hold the extracted cesura_ota, and a test holds the committed extracted gain to 90 dB
at vref and to the budget's edge floor at vref ± 0.45 V. The saturation margins are judged
on the schematic only. `make doc` writes the page Two-stage Miller OTA. `signoff run
signoff/pga.toml` ends in `SIGNOFF OPEN` until the amplifier's own benches and layout
exist.

### The OTA's layout

cesura/pga/ota_layout.py draws `cesura_ota` from the sizes of cesura/sizing/ota.py, so
a change of size moves the layout with the schematic. `make cells` writes it with the
library and prints its drawn area beside the budget's estimate of the floorplan. The
schematic stays the LVS reference. Most devices are drawn as fingers of the library's
finger rows, with a dummy finger at each end of a row, and LVS merges the parallel
fingers. Devices in series are drawn on one diffusion.

The nfet blocks are stacked in one p-tap ring on `vss` and the pfet blocks in one n-tap
ring on `vdd` in an n-well above it. Rows stand in pairs about a shared tap strip, the
lower row turned over, so that both sources face the strip. A source on the supply is
joined to its strip on met1. No diffusion lies more than 6 µm from a tap (the input
pair's far edge is the furthest, at 6.0 µm). Where no gate is contacted above a row, its
drain buses run over the fingers, which halves the height of a mirror row.

Each net leaves its blocks on met2 (a drain bus, a line from a gate contact, a line from
a stack's end) or on a met1 source bus. A met3 trunk runs up and down over the blocks
and drops a via onto every such line that it crosses, and the trunks of one net join on
met4 bridges. The generator groups the lines of a net by the trunk that can reach them
all, gives the most constrained trunk its track first, and fails when a trunk or a
bridge finds no room. The ports are labelled on their trunks, `vss` on the p-tap ring.

The two MiM capacitors lie over the right part of the nfet mirror, clear of the input
pair, with no trunk under them. The Miller capacitor's bottom plate drops onto an output
bus below it and the filter capacitor's onto a tap strip. Their top plates reach their
trunks on met4, the Miller capacitor's above the filter capacitor.

A row whose source is a signal (the input pair, the cascodes, the nulling resistor and
its bias diode) has its dummies off, with the gate on the body's supply and the
diffusion on the source. signoff's LVS keeps such a dummy, because its gate is on
another net, so cesura/pga/ota.py adds them to the schematic (`ota.dummies`, 14 devices
in 7 rows), and through it to the amplifier's.

| Block | Devices | Drawn as |
|---|---|---|
| nfet mirror | `bias`, `tail`, `sink_vcn`, `sink`, `sink_vcp`, `sink_rep` | 37 units of two fingers in 9 rows, the upper four rows the lower four turned by 180 degrees about the centre of the middle row, so that all five drain groups share one centroid; `bias` gates on `ibias`, the others on `vbn` |
| input pair | `in_n`, `in_p` | one row in the unit order abbaabba, 8 fingers a side |
| cascodes | `casc_n`, `casc_p` | a row each of 4 fingers |
| nulling resistor | `rz`, `rz_diode` | a row each of 6 fingers |
| bias filter and NMOS cascode bias | `rf0` … `rf3`, `vcn_diode` | the filter in series on one diffusion, the diode alone |
| load mirror | `load_d`, `load_o` | one pfet row in the unit order abbaabba |
| pfet cascodes | `lcasc_d`, `lcasc_o` | a row each of 4 fingers |
| second stage | `drive0` … `drive23` | one pfet row of 24 fingers |
| replica | `rep_diode`, `src_vcn`, `src_rz` | one finger each, as wide as a second-stage finger |
| PMOS cascode bias | `vcp_diode0` … `vcp_diode6` | devices in series on one diffusion |
| capacitors | `cc`, `cf` | one cap_mim_m3_1 each, over the nfet mirror |

The replica's fingers have the second-stage finger's width exactly. Drawn as two half
fingers, they fall in another bin of the kit's models, the replica node leaves o1 and
the nulling resistor's bias moves with it. On the drawn fingers without wiring, that
alone took a third of the unity-gain frequency and 11° of phase margin at gain 1.

The geometric check proves the common centroid of the input pair, the load mirror and
the nfet mirror, and the closure of both rings.

The drawn area is 3,265 µm² (54.2 µm by 60.2 µm), against the budget's estimate of
3,215 µm², which takes 10 cells the size of diff_pair_n_12u. The OTA must stay within
90 µm of height, the strip of the block's floorplan that it sits in, and the generator
refuses a taller layout.

`make budget` places the drawn OTA in the block's floorplan in place of the estimate,
and draws the boost capacitor as square MiM plates of at most 30 µm, because it needs
no matching. It takes the quietest boost capacitor that keeps the block within 95 % of
the area row, and never one below the 14.5 pF that the phi1 loop needs: when even that
does not fit, it fails with `FAIL area`. With the drawn OTA it chooses 15 pF (nine
plates of 28.72 µm), and the block is 37,962 µm² against the 40,000 µm² row
(doc/budget.rst).

### The amplifier's ports

`cesura_pga` samples `vin` against `vref` in phi1 and amplifies it in phi2, so that
vout = vref − G·(vin − vref) with the gain G that the enables select (doc/amplifier.rst
lists them). `vout` is valid from the settling time after phi2 rises until phi1 rises.
An enabled input group's plates stay on `vin` from phi2's rise until phi1 rises, so the
output holds through the non-overlap after phi2 falls and can be sampled on phi2's falling
edge.

| Port | Direction | Description |
|---|---|---|
| `vdd` | supply | 1.8 V supply, 1.62 V to 1.98 V |
| `vss` | supply | ground; the disabled input groups' plates and the array's dummy ring sit on it |
| `vin` | input | the input, around `vref`, from a low-impedance source: the enabled input groups charge from it after phi2 rises, and the settling figures hold for the benches' ideal source |
| `vref` | input | 0.9 V reference; the input plates sit on it in phi1, and the output is reset to it |
| `vout` | output | the held output, valid from the settling time after phi2 rises until phi1 rises |
| `ibias` | input | 1 µA bias current into the block |
| `phi1` | input | reset phase, active high; the reset closes and the input plates go to `vref` when it rises |
| `phi2` | input | amplification phase, active high, never high together with `phi1`; the input plates go to `vin` when it rises |
| `ein0` | input | input enable of CB (gains 32 and 64); changes only while `phi1` is high |
| `ein1` | input | input enable of CC and CD (gain 64); changes only while `phi1` is high |
| `efb0` … `efb4` | input | feedback enables of CF8, CF4, CF2, CF1a and CF1b; change only while `phi1` is high |

### The amplifier's transient benches

One transient bench, `clocked`, gives the gain error, THD, settling and supply current of
`cesura_pga`, so that each corner or sample reads the models once.
`signoff run signoff/pga.toml` runs it at the five corners for the rows `gain_error`, `thd`,
`settling` and `supply_current` and over 40 mismatch samples at tt for their `_mc` rows.
Its deck is written by cesura/pga/clocks.py (`python -m cesura.pga.clocks --out benches`),
which also holds the port clock, the schedules and the enables of each gain, taken from the
budget's input and feedback networks, and a test requires the committed deck to equal the
generator's output. The deck feeds `ibias` from an ideal 1 µA source on vdd, loads `vout`
with 2 pF and sets `.option gmin=1e-15 method=gear`. Its clock and enable sources run from
0 to 1 and drive the pins through voltage-controlled sources of gain vdd, and each analysis
after the first gives them its own schedule with `alter`.

| Analysis | Periods | Largest step | Prints | Rows |
|---|---|---|---|---|
| gain steps | 14 | 2 µs | for each gain, the slope of the held output between vin = vref − 0.4 V/G and vref + 0.4 V/G against −G, as `error_pct` (seven lines) and `error_pct_gG`, with `slope_gG` and `offset_mv_gG`; the move of the held output from phi2's fall to 1 ns before phi1 rises, the larger of the gain's two periods, as `hold_move_mv_gG`, which fails the run beyond ±0.4 mV; the vdd current, the 1 µA bias included, over the second period of each gain, as `idd_ua` (seven lines) and `idd_ua_gG` | `gain_error`, `supply_current` |
| settling step | 2 | 1 µs, and a time point every 500 ns in phi2 | at gain 64, a step to vref + 0.4 V and one to vref − 0.4 V, each timed from the phi2 rising edge to the last entry into a band of 0.1 % of the step around the value at the end of phi2, as `settle_us` (two lines), `settle_us_rise` and `settle_us_fall`, with each step (`step_mv_rise`, `step_mv_fall`) | `settling` |
| sine, once at gain 1 and once at gain 64 | 17 each | 2 µs | a 1 kHz sine of 0.4 V/G on vin, from a source in series with the input's, so that the output swings 0.8 Vpp; the 16 held outputs after one warm-up period are one whole input period, and their harmonics give `thd_dbc` (two lines), `thd_dbc_gG`, `hd2_dbc_gG`, `hd3_dbc_gG` and the fundamental `fund_v_gG` | `thd` |

The bench was compared once at tt on the schematic with the three benches that it replaced
(gain, settle and supply of commit c0aacc4, whose clock then had 10 ns edges), run with
`signoff sim` beside this deck at the same clock. Every slope, offset and settling figure
agreed to the printed digits, and the current at gain 64 read 15.435 µA in both. The current
at gain 1 read 15.397 µA against 15.724 µA, because the old window held the change of every
enable from gain 64 to gain 1.

The post script (benches/clocked_post.py, code in cesura/measure/pga.py) reads the raw
values that the deck prints and fails on a missing, garbled, repeated or non-finite one. It
also fails when vin is more than 2 µV from the schedule or from the sine at a held sample,
when the sine's fundamental is more than 5 % from 0.4 V, and when a settling step is not
between 0.2 V and 0.6 V in the sense of its input, because an output offset of more than
half the swing leaves the range in which the OTA is characterised. It fails when the two
readings of a held output differ by more than 0.4 mV, a quarter of the 9-bit step over the
0.8 V swing, because the quantizer samples the output on phi2's falling edge. The second period of
each gain is the current's window, because it is a whole period from phi1's rise with no
enable change inside it.

Every period holds one sample and resets it in phi1. The clocks at the port have one form,
which every bench of the amplifier uses: PWL sources with five points in each edge.

| Event | Time from the start of the period |
|---|---|
| phi1 rises | 0 to 2 ns (phi1 is already high at time zero, so the operating point has the reset closed) |
| enables and vin change | 2.000 µs to 2.002 µs |
| phi1 falls | 31.190 µs to 31.192 µs (set-up time 29.188 µs) |
| phi2 rises | 31.242 µs to 31.244 µs (non-overlap 50 ns) |
| held output read | 62.448 µs, and again at 62.499 µs |
| phi2 falls | 62.448 µs to 62.450 µs (non-overlap 50 ns to the next phi1) |

The edges are 2 ns, the slowest that the port takes, because the reset leaves more charge
on the summing node on a slower phi1 edge. With 10 ns edges the output offset at gains 16
to 64 was +14.11 mV at tt and +25.94 mV at ff, 1.98 V, −40 °C, against +8.24 mV and
+14.55 mV with 2 ns edges (doc/offset_study.rst).

After `signoff run signoff/pga.toml`, `make test` runs `python -m cesura.pga.offsets
build/signoff/pga`, which reads `offset_mv_gG` from the clocked bench's post log of every
corner and sample in signoff's run folder. It fails when an offset plus 0.4 V of swing
leaves vref ± 0.45 V, the range in which the OTA's gain floors are characterised. It also
fails on an offset beyond the ±20 mV design target, unless signoff/pending names the reset
offset with that best figure (`reset offset … best figure +25.94 mV`), and on such a listing
once every offset meets the target.

`make characterise` runs `python -m cesura.pga.benchcheck`, which runs the clocked bench at
tt three times: with the sign-off settings, with gmin 1e-16 S and a 100 ns largest step, and
with KLU in place of the default solver. Every figure and every held output must agree with
the fine run within 0.02 % of gain error, 0.1 mV of held output, 0.5 µs of settling and 1 %
of current. The KLU run is compared with the same tolerances, and the deck sets KLU only if
it agrees (a signed test holds this). The script also compares the supply current with the
current budget (within 0.75 to 1.25 times the budget's total) and the gain error at gain 64
with the budget's finite-gain term, both from the gains that a tt run of `ota_gain` gives at
the two held outputs (within a factor of 2) and as booked at the budget's edge floor (no
larger). At gain 64 it compares HD2 and HD3 of the sine with three other readings: the fine
run, the static transfer (a run of held outputs for DC inputs at the sine's 16 sample
values) and the THD line of `make budget` from the OTA's own gains at tt. Above a floor of
−80 dBc, or the fine run's numerical floor if higher (the rms difference of the held samples
of the two runs, as a sine against the fundamental), each must agree with the bench within
3 dB, and below it each must sit under it. It writes doc/results/benchcheck.json and exits
non-zero on any failed comparison, and a signed test judges the committed comparison again.

At the end of `.ci/run`, `python -m cesura.pga.cputime build/signoff/pga` reads the two times
that each deck prints through `rusage` and prints, for each bench, its runs, their total, the
time a run and a clock period and the worst run, then the model reads and clock periods that
the rows ask of a whole run against the budget that a 2-core machine can carry. A test holds
those counts. The ngspice build on this machine counts these times on the wall clock. Every
run has one thread (`set num_threads=1` in the configuration's `[spice]` init), so they equal
the CPU time of a run that had a core to itself and are an upper bound otherwise. `.ci/run`
then prints its own user and system CPU time.

### The loop bench and the review cases

The `loop` bench runs `cesura_pga_lg` with the clocks and enables held at DC, once in the
phi2 state at gain 1 and once in the phi1 state with the reset closed, and breaks the
loop between `ota` and `fb` by a voltage and then a current injection. It prints `pm_deg`
for each state (`pm_phi2_g1_deg`, `pm_phi1_deg`) for the row `phase_margin`. A 1 GΩ
resistor from `fb` to `sum` gives the summing node its DC path, the post script
(cesura/measure/loop.py) refuses a run whose summing node sits more than 50 mV from vref,
and the deck uses `.option klu`.

The `reset_offset` bench, written by cesura/pga/clocks.py with the port clock, holds vin at
vref and prints the held output's offset at every gain (`offset_mv_g1` … `offset_mv_g64`),
each gain from its own operating point. No row reads it. `make characterise` runs it at the
five corners and over 40 samples at tt (cesura/pga/review.py), infers the reset's net charge
at gain 64, checks the other gains against Q/Cf, holds each offset to the window and the
target as the offset check does, writes doc/results/reset_offset.json and exits non-zero on
a miss. The tests in tests/test_pga_cases.py
run the gain sign at gains 1 and 64, a forced 3 mV input offset (written into a copy of the
netlist) and a gain change inside phi1 and just after it.

The figures of the last recorded runs are in the pages of doc/: Capacitor array ratio
errors, Transmission-gate characterisation, Mismatch of the pairs and mirrors,
Amplifier budgets, Two-stage Miller OTA and Amplifier switches and phi1 loop.
