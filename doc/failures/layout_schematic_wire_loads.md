# Wire loads in the drawn cells' schematics

## Symptom

`signoff run signoff/heila_core.toml --only drc,lvs` passes DRC on both cells and fails LVS
on both with "the schematic holds ideal elements, which can't be drawn", naming the `cw_*`
capacitors. `signoff extract signoff/heila_core.toml heila_dac` (and `heila_gm`) reports
"Circuits match uniquely" for the same layouts.

## Cause

`spice/heila_dac.spice` and `spice/heila_gm.spice` still carry the estimated wire loads
(`cw_unit0` and so on, 2 to 3 fF each) that stood in for the wiring before the cells were
drawn. An ideal capacitor has no layout, so the LVS check refuses the schematic.

## Fix

Drop the wire loads from `spice/gen_heila_dac.py` and `spice/gen_heila_gm.py` and type the
netlists out again. The extracted netlists then carry the real wiring (2022 fF in the DAC,
2375 fF in the gm cell, mostly coupling between its own nets). With the `cw_*` lines taken
out of a scratch copy, the full LVS check passes on both cells (74 and 67 devices), the
planted fault `dac_unit_miswired` is caught by LVS, and both rows of
`signoff/heila_core.toml` are met on the extracted netlists at every corner.
