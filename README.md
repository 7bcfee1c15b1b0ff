# cesura-cells

cesura-cells is a Python library of SKY130 layout primitives and the controlled-gain
switched-capacitor amplifier (PGA) of a floating-point A/D converter built from them.
Every cell is written by one generator as both its schematic netlist and its layout,
so the two views cannot drift apart, and every cell is judged by the project's
sign-off configuration after extraction.

## Cells

| Cell | What it is | Ports |
|---|---|---|
| `mim_unit_4u0`, `mim_unit_5u0`, `mim_unit_7u0` | one cap_mim_m3_1 of 4 µm, 5 µm and 7 µm side; the 5 µm unit is the PGA's | `top` (capm, met4), `bot` (met3) |
| `cap_array_pair` | 2:2 common-centroid pair of 5 µm units | `top`, `b_ca`, `b_cb`, `dummy` |
| `cap_array_binary` | 2:4:8:16:2 common-centroid array of 5 µm units | `top`, `b_c2a`, `b_c4`, `b_c8`, `b_c16`, `b_c2b`, `dummy` |
| `cap_array_pga` | the PGA's 160 units: CA, CB, CC, CD of 32, CF8, CF4, CF2 of 16, 8 and 4, CF1a and CF1b of 2 | `top`, `b_ca` … `b_cf1b`, `dummy` |
| `guard_ring_p_4u`, `_6u`, `_10u` | p+ substrate-tap ring (tap, li and met1) on `vss` around one nfet_01v8 of 1 µm by 0.15 µm, with a clear inside of 4 µm, 6 µm and 10 µm | `d`, `g`, `s`, `vss` |
| `guard_ring_n_4u`, `_6u`, `_10u` | the n-well variant: n+ tap ring on `vdd` around one pfet_01v8 | `d`, `g`, `s`, `vdd` |
| `diff_pair_n_2u`, `_4u`, `_12u` | interdigitated nfet_01v8 pair of 2/0.5 µm, 4/0.15 µm and 12/1 µm a side, in the unit order abba (abbaabba for the 12 µm pair), with a dummy finger at each end, in a p-tap guard ring on `vss`; the 12/1 µm pair is the amplifier's input pair | `d_a`, `d_b`, `g_a`, `g_b`, `s`, `vss` |
| `mirror_n_1to1`, `_1to2`, `_1to4` | nfet_01v8 current mirror of ratio 1:1, 1:2 and 1:4 from unit fingers of 2/1 µm, with the reference (r) diode-connected, in the unit orders roor, oro and ooroo, with a dummy finger at each end, in a p-tap guard ring on `vss` | `d_ref`, `d_out`, `vss` |
| `cesura_ota` | the amplifier's two-stage Miller OTA, sized by gm/ID in code (cesura/sizing/ota.py); netlist only, no layout yet | `vdd`, `vss`, `inp`, `inn`, `out`, `ibias` (1 µA sunk), `o1` (first-stage output, for the boost capacitor) |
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
`vss` in the mirror). Gate `g_a` and the mirror's gate join on a poly bar below the
row and `g_b` on one above it. The drains rise to met2 buses above the row and the
sources fall to a met1 bus below it. The mirror's gate rises on met2 to the `d_ref`
bus, and its source bus is tied to the ring on met2.

A guard ring is drawn as four contacted tap strips that close on tap, li and met1.
The transmission gate conducts when `en` is high. Its switch fingers are 2 µm wide
at most, and a local inverter of 0.42/0.84 µm drives the pfet gate.

## Building and testing

You need the tools of the machine on `PATH` (ngspice, Magic, netgen, KLayout and
`signoff`), the SKY130 kit in `$PDK_ROOT/sky130A`, and Python 3.11.

| Command | Does |
|---|---|
| `make` | creates the virtual environment, builds every netlist and layout, runs `signoff run signoff/primitives.toml` and writes the ratio table in doc/ |
| `make test` | the same build, the geometric checks, the ring_gap check, the characterisation, the whole `signoff run signoff/primitives.toml` and every test, some of which read its figures; this is the CI command |
| `make check-geometry` | proves on the built GDS of every cell of the library what the section below lists |
| `make ring-gap` | cuts one segment out of a copy of `guard_ring_p_6u`, then requires the geometric check to find that ring open (any other failure of the check does not count) and DRC and LVS to pass on the copy |
| `make characterise` | runs the `tgate` bench with `signoff sim` at the five corners and two crossings and writes build/characterise/tgate.json, then runs 40 mismatch samples of the `pair_offset` and `mirror_error` benches at tt and writes build/characterise/mismatch.json, then runs the OTA's benches on its schematic and writes build/characterise/ota.json |

The Makefile creates `build/venv` with pinned klayout, numpy, pytest, hdl21 7.0.0 and
sky130-hdl21 7.0.0. Netlists are written through Hdl21 and sky130-hdl21. If Hdl21
fails to install, the Makefile says so and the same generators write plain SPICE
(`python -m cesura.build --plain` forces that writer); the unit tests check that both
writers give the same devices.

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

The limits files `signoff/*.limits.toml` are copies of the locked specification and
are never edited.

| Bench | Prints | Row |
|---|---|---|
| `caparray` (benches/caparray.sp) | `ratio_error_pct` for every group of every array: the capacitance from the group's bottom plate to `top`, against its unit count times the array's total capacitance divided by the total unit count, in percent; also each unit cell's capacitance | `cap_ratio`, ±0.5 % at every corner |
| `mirror` (benches/mirror.sp) | `ratio_error_pct` for every current mirror: the output current with `d_out` held at the voltage of `d_ref`, against the specified ratio times the 1 µA reference current, in percent; also each mirror's current ratio (`ratio_CELL`) and error (`error_pct_CELL`) | `mirror_ratio`, ±1 % at every corner |

The `ktc` bench prints the noise that the 16/32 µm gate leaves on 8.6 pF (the PGA's
array) when it opens. It is a study, run with `signoff sim signoff/primitives.toml ktc`.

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
1 µA into `d_ref`. They are characterisation too. `make characterise` runs each
with `signoff sim signoff/primitives.toml BENCH --samples 40` on the extracted
netlists, reads every sample and takes the standard deviation, with the mirror
error taken against the ratio that the library specifies. The signed tests compare
each standard deviation with a Pelgrom estimate from the kit's threshold mismatch
of nfet_01v8. Both are tabulated in *Mismatch of the nfet pairs and mirrors*.

The fault `ring_gap` is planted by `signoff run` in a copy of the project: a build
step cuts a segment out of a built ring (tests/faults/ring_gap.py), and
`make check-geometry` must then fail and print that the ring is open. The fault
`swapped_finger` applies tests/faults/swapped_finger.patch to a copy, which swaps one
finger of side a of every pair with its neighbour of side b, and `make check-geometry`
must then fail because the centroids of a and b differ.

### The OTA

`cesura_ota` is written by cesura/pga/ota.py from the sizes that cesura/sizing/ota.py
computes from the gm/ID tables (`python -m cesura.sizing.ota` prints them with their
reasons and the predicted DC gain and unity-gain frequency). signoff/pga.toml lists it
with its schematic and `layout = ""`, and holds its characterisation benches, which no
row of the specification reads yet: `ota_gain` (DC gain with the output held from
0.30 V to 1.50 V, supply current and bias voltages), `ota_loop` (loop gain with the phi2
networks of gains 1 and 64 and with the phi1 load and a 12 pF boost capacitor),
`ota_noise` (input-referred density, the noise frozen on the array in phi1 and the phi2
noise at gain 64) and
`ota_offset` (input offset in unity feedback). `make characterise` runs the first three
with `signoff sim --schematic` at the five corners and at the slow-cold crossing
(`--corner ss_1v62_85c --at temp=-40`) and the offset bench over 40 samples at tt, and
`make doc` writes doc/ota.rst. `signoff run signoff/pga.toml` ends in `SIGNOFF OPEN`
until the amplifier's own benches and layout exist.

The figures of the last recorded runs are in doc/cap_ratio.rst, doc/tgate.rst and
doc/ota.rst.
