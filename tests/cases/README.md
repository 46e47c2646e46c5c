# Test inputs

sizing_lpf3.json is build/lpf3/sizing.json as `python -m cliffgm build specs/lpf3.yaml` wrote it in the commit that last changed it. It is generated and not edited by hand; the tests edit copies of it.
