# Test inputs

sizing_lpf3.json is build/lpf3/sizing.json as `python -m cliffgm build specs/lpf3.yaml` wrote it in the commit that last changed it. It is generated and not edited by hand; the tests edit copies of it.

sizing_cmfb.json is sizing_lpf3.json with the devices of the common-mode amplifier cmfb, which cliffgm.cmfb.with_cmfb wrote, and with the ladder and cmfb sections of the file it was taken from. The layout tests of cmfb read its devices.
