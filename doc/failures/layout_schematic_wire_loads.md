# Wire loads in the drawn cells' schematics

## Symptom

`signoff run signoff/heila_core.toml --only drc,lvs` passed DRC on both cells and failed LVS
on both with "the schematic holds ideal elements, which can't be drawn", naming the `cw_*`
capacitors. `signoff extract signoff/heila_core.toml heila_dac` (and `heila_gm`) reported
"Circuits match uniquely" for the same layouts.

## Cause

`spice/heila_dac.spice` and `spice/heila_gm.spice` still carried the estimated wire loads
(`cw_unit0` and so on, 2 to 3 fF each) that stood in for the wiring before the cells were
drawn. An ideal capacitor has no layout, so the LVS check refuses the schematic.

## Fix

`spice/gen_heila_dac.py` and `spice/gen_heila_gm.py` no longer type out any wire load, and
both netlists were typed out again. The extracted netlists carry the real wiring instead
(2,022 fF in the DAC and 4,137 fF in the resized gm cell, mostly coupling between the cell's
own nets). `signoff run signoff/heila_core.toml` now passes the full LVS check on both
cells, catches the planted fault `dac_unit_miswired` in LVS, and meets both rows of
`signoff/heila_core.toml` on the extracted netlists at every corner.

The whole-filter benches of `signoff/heila.toml` still simulate both cells as schematics,
which now hold no wire load at all. They lose the estimate until that configuration gives
the two cells their layout key and simulates the extraction.
