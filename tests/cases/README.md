# Test inputs

sizing_lpf3.json is build/lpf3/sizing.json as `python -m cliffgm build specs/lpf3.yaml` wrote it in the commit that last changed it. It is generated and not edited by hand; the tests edit copies of it.
- sizing_cmfb.json: the build's sizing of main with the devices of cmfb added by cliffgm.cmfb.with_cmfb, the amplifier ratio of cliffgm.cmfb.run, and a stand-in drawn capacitance of each node (c Gm / wp less 0.27 pF, with C2 on nodes 1 and 3).
