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

In every array each group holds an even number of units, placed as pairs that are
point-symmetric about the array centre, so every group's centroid is the centre.
The smaller groups are packed from the centre outwards and the largest groups are
interleaved over the rest. A ring of dummy units surrounds the array, with both
plates of every dummy on `dummy`. All top plates join on `top` (met4), which leaves
the array on a spine at its left edge. Each group's bottom plates are tapped into
routing channels between row pairs on met2 and met1 and leave on met2 trunks at the
right edge, so no bottom-plate wire runs under the summing-node metal. The pins sit
on the bottom edge.

## Building and testing

You need the tools of the machine on `PATH` (ngspice, Magic, netgen, KLayout and
`signoff`), the SKY130 kit in `$PDK_ROOT/sky130A`, and Python 3.11.

| Command | Does |
|---|---|
| `make` | creates the virtual environment, builds every netlist and layout, runs `signoff run signoff/primitives.toml` and writes the ratio table in doc/ |
| `make test` | the same build, then the whole `signoff run signoff/primitives.toml` and every test, some of which read its figures; this is the CI command |

The Makefile creates `build/venv` with pinned klayout, numpy, pytest, hdl21 7.0.0 and
sky130-hdl21 7.0.0. Netlists are written through Hdl21 and sky130-hdl21. If Hdl21
fails to install, the Makefile says so and the same generators write plain SPICE
(`python -m cesura.build --plain` forces that writer); the unit tests check that both
writers give the same devices.

Built files go to `build/`: `build/netlist/CELL.spice` (the schematic for LVS),
`build/gds/CELL.gds` and `build/record/CELL.json`, which records the capm box of every
unit by group for the geometric checks.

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

The figures of the last recorded run are in doc/cap_ratio.rst.
