# Test inputs

sizing_lpf3.json is build/lpf3/sizing.json as `python -m cliffgm build specs/lpf3.yaml` wrote it at commit 8b87526. It is generated and not edited by hand; the tests edit copies of it.
