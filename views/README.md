# Committed views

Every file here is generated. All but lpf3/wiring.json are kept equal to the freshly built ones by the [[rebuilt]] entries of signoff/lpf3.toml.

| cell | contents |
|---|---|
| gmcell_1out | transconductor with one output pair (Tin) |
| gmcell_2out | transconductor with two output pairs (T1, TL, T3) |
| nicdiv | NIC voltage divider of nodes L and 3 |
| nicdiv1 | NIC voltage divider of node 1, which carries three output pairs |
| actdiv | plain active divider, used only in the output-resistance fixture |
| cmfb | common-mode amplifier of the gate lines |
| vbdiv | averager of the wires of nodes 1, L and 3 |
| indiv | input divider of Tin |
| bias | bias cell |
| lpf3 | the filter top cell |

| file | generator |
|---|---|
| CELL/CELL.spice | cliffgm.netlist, from build/lpf3/sizing.json (`python3 -m cliffgm build specs/lpf3.yaml`) |
| CELL/CELL.lef | Magic's `lef write`, run by cliffgm.layout in the same build |
| lpf3/lpf3.floorplan.json | cliffgm.floorplan in the same build: the place of every cell and capacitor array of lpf3 and its area |
| lpf3/wiring.json | `python3 -m cliffgm.parasitics --feed views/lpf3/wiring.json`, once, from the extracted lpf3; an input of the build, not held equal to a built file |

The LEF of lpf3 is not kept here: Magic writes every piece of each net's geometry into its pins (about 0.9 MB).

The fixture routpair has no views, since its netlist is made of the cells above.

After a change that moves them, copy build/netlist/CELL.spice and build/layout/CELL.lef here with `make views`.
