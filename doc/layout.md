# HEILA drawn core

The drawn core is the gm cell (`heila_gm`, used as gm1, gm2 and gm3) and the offset DAC
(`heila_dac`). Each is drawn by a short gdstk script in `layout/` from the kit's KLayout
PCells, which are made one at a time and read back as flat cells. The scripts place the
devices and draw every wire themselves. There is no router. `make layout` writes both GDS
files into `build/layout/`, measures two kit rules on them with `layout/rules.py`, and
renders the pictures in `doc/plots/`. Nothing under `build/` is committed.

```
make layout
signoff extract signoff/heila_core.toml heila_dac     # LVS match and C-only extraction, seconds
signoff run signoff/heila_core.toml                    # DRC, LVS, extraction, the rows on each cell, the fault
```

## Cells

| cell | area (signoff, CELL.area_um2) | extracted wiring (CELL.wiring_fF) | pictures |
|---|---|---|---|
| heila_dac | 12,819 um2 | 2,022 fF | `doc/plots/layout_heila_dac.png` |
| heila_gm | 61,649 um2 | 4,865 fF | `doc/plots/layout_heila_gm.png` |

The figures are from `signoff run signoff/heila_core.toml`.

Both cells have their ports labelled on metal pins in the top cell: Metal2 and Metal3 in
the DAC, Metal4 in the gm cell.

## heila_dac

Every unit is one row: its two steering switches at the left, its stack of five 0.3/10 um
devices in the middle, and one reference finger (or a dummy in its place) at the right.
The 64 unit rows (63 binary units and the fixed unit) are mirrored about the middle of the
array. Pair j of rows, counted from the middle, belongs to the bit that the lowest set bit
of j selects, so every bit from 1 to 5 has its centroid at the array's centre and is spread
over its whole height. Bit 0 and the fixed unit share the middle pair. The 38 reference
fingers sit on the 38 middle rows. Two dummy rows close each end of the array, and an
n-well tie row follows every 16 unit rows.

The schematic shares each bit's stack nodes (source5_1 and so on) between all its units, so
the layout does the same: each gap between two stack devices holds one Metal2 bus for each
of bits 1 to 5, and every row of that bit drops a via onto it. The unit node runs on Metal3
from the switches to the first stack device and to the bit's unit bus. The code inverters
sit below the array, over a Metal3 channel that carries os, osbar and ostrue to the
switches' gate buses, with a substrate tie strip under the NMOS row.

## heila_gm

The script reads the device sizes and finger counts from `spice/heila_gm.spice`, so a
resize of the netlist carries over without edits, and it stops if a device of the netlist
is left unplaced. Each schematic device is drawn as single fingers, which LVS merges.

| row (bottom to top) | contents |
|---|---|
| one row for each of the 14 sink levels, split over more rows where a level is wider than the input pair's row | five sinka and five sinkb fingers alternating, the order reversed on every other level, with that level of diodn, tailcopy, followsink and biasp beside them and a dummy at each end |
| cascodes | cascodea and cascodeb alternating, the cascode amplifier loads, the fold follower |
| mirror | mirrora and mirrorb alternating at each stack level, dummies, the PMOS cascodes and their bias stack |
| cascode amplifiers | auxsense and auxref of both sides |
| tail | tail fingers with the three fingers of their diode (taildiode) spread among them, the reference, biasn, the amplifier tails |
| input pair | ABBA: inputp, inputn, inputn, inputp halves of four 10/10 um fingers (400 um2) in four n-wells, tied to inp or inn, with a substrate tie column between wells and a dummy at each end |

The rows are drawn in pairs that share one wiring channel: the lower row has its gates
towards the channel, and the upper row is turned over. Every row has its own tie strip on
the side away from the channel (substrate ties for the NMOS rows, n-well ties for the PMOS
groups). Each terminal of a lower row rises on Metal2, and each terminal of an upper row
drops on Metal4, to a Metal3 track of its net in the channel, so the two rows' wires cannot
meet. Nets that reach more than one channel meet on Metal4 spines at the left. The inp and
inn tracks and spines are kept at opposite ends of each channel and of the spine bundle,
with vss beside inp and vdd beside inn, so the extracted coupling from inp to inn is 0.2 fF,
within the 15 fF budget for coupling through the layout.

Each input device has its own gate port, vgpp on the inp side and vgpn on the inn side, so
that gm1's two gates can sit on separate nets. Their tracks and spines keep to their own
well's side, vgpp between inp and vss and vgpn between vdd and inn. The extraction puts
112 fF from inp to vgpp and 101 fF from inn to vgpn, which only add to each device's own
gate-bulk capacitance, and leaves 0.3 fF between vgpp and vgpn, 0.06 fF from inn to vgpp
and 2 fF from inp to vgpn. With the two gate nets side by side in the channels, the
coupling between them was 26 fF.

## Kit rules measured by the project

`layout/rules.py` measures two rules on any GDS and exits non-zero on a violation or on a
file it cannot read. The limits are those of the kit's "SG13G2 Layout Rules" Rev. 0.4
(`libs.doc/doc/SG13G2_os_layout_rules.pdf`).

| rule | section | limit |
|---|---|---|
| LU.b | 7.2.2 | every part of an N+ area outside an n-well within 20 um of a substrate tie |
| M1.e, M1.f | 5.16 | 0.22 um beside a Metal1 line wider than 0.3 um over more than 1 um, 0.6 um past 10 um width and run |
| Mn.e, Mn.f | 5.17 | 0.24 um beside a Metal2 to Metal5 line wider than 0.39 um over more than 1 um, 0.6 um past 10 um |
| TM2.bR | 5.25 | 5 um beside a TopMetal2 line wider than 5 um over more than 50 um |

| cell | LU.b, farthest N+ from a tie | wide-metal spaces |
|---|---|---|
| heila_dac | 1.0 um (inverter NMOS) | none below the limits |
| heila_gm | 10.6 um (the 10 um fold follower) | none below the limits |

`tests/test_rules.py` holds the known answers, and `tests/test_layout.py` builds both cells
and checks their ports, their placement and these rules.

## Status

`signoff run signoff/heila_core.toml` passes: both cells are clean in the kit's DRC deck,
both match their schematics in the full LVS check, and the rows on each cell alone are met
on the extracted netlists at tt, ss_cold and ff_hot.

| row | extracted figure | limit |
|---|---|---|
| gm_dc_gain | 74.9 dB (ff_hot) to 86.4 dB | at least 64 dB |
| dac_step_error | 0.005 LSB (ss_cold) | at most 0.5 LSB |
| fault dac_unit_miswired | caught by LVS | |

The schematics carry no estimated wire loads, which an LVS check refuses, see
`doc/failures/layout_schematic_wire_loads.md`. The whole-filter benches of
`signoff/heila.toml` still simulate the schematics of both cells.
