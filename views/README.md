# Committed views

Every file here is generated and is kept equal to the freshly built one by the [[rebuilt]] entries of signoff/lpf3.toml.

| file | generator |
|---|---|
| CELL/CELL.spice | cliffgm.netlist, from build/lpf3/sizing.json (`python3 -m cliffgm build specs/lpf3.yaml`) |
| CELL/CELL.lef | Magic's `lef write`, run by cliffgm.layout in the same build |

After a change that moves them, copy build/netlist/CELL.spice and build/layout/CELL.lef here with `make views`.
