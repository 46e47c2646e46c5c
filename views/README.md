# Committed views

Every file here is generated and is kept equal to the freshly built one by the [[rebuilt]] entries of signoff/lpf3.toml.

| cell | contents |
|---|---|
| gmcell_1out | transconductor with one output pair (Tin) |
| gmcell_2out | transconductor with two output pairs (T1, TL, T3) |
| nicdiv | NIC voltage divider of nodes L and 3 and of Tin |
| nicdiv1 | NIC voltage divider of node 1, which carries three output pairs |
| actdiv | plain active divider, used only in the output-resistance fixture |
| cmfb | common-mode amplifier of the gate lines |

| file | generator |
|---|---|
| CELL/CELL.spice | cliffgm.netlist, from build/lpf3/sizing.json (`python3 -m cliffgm build specs/lpf3.yaml`) |
| CELL/CELL.lef | Magic's `lef write`, run by cliffgm.layout in the same build |

The cmfb views are built from tests/cases/sizing_cmfb.json (`python3 -m cliffgm.layout --sizing tests/cases/sizing_cmfb.json cmfb`) until the build adds the cmfb devices to its own sizing.

The fixture routpair has no views, since its netlist is made of the cells above.

After a change that moves them, copy build/netlist/CELL.spice and build/layout/CELL.lef here with `make views`.
