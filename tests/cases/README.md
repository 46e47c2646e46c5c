# Test inputs

sizing_lpf3.json is build/lpf3/sizing.json as `python -m cliffgm build specs/lpf3.yaml` wrote it in the commit that last changed it. It is generated and not edited by hand; the tests edit copies of it. Its ladder key was added by `python -m cliffgm build specs/lpf3.yaml --sizing tests/cases/sizing_lpf3.json --out build --jobs 2` from the file before it, which held no ladder.

spec/elliptic5.yaml is a fifth-order elliptic specification for the ideal-ladder test of tests/test_ladder.py. ladder_ideal.sp is the template of the ngspice deck of ideal transconductors and capacitors that tests/ideal_ladder.py renders for tests/test_ladder.py and tests/test_acmeasure.py, with one or more .ac sweeps appended to one wrdata file.

sizing_cmfb.json is sizing_lpf3.json with the devices of cmfb added and its amplifier ratio chosen by cliffgm.cmfb.run, which wrote it.

cmstep_rc.sp is the template of the single-pole deck of tests/test_cmstep.py, which checks the settling time of the common-mode step measurement against its hand value. Its node carries the name of a wire of lpf3, so that the bench's own waveform reader reads it.
