# cliff-gm

cliff-gm turns a filter specification in YAML into a sized, laid-out and signed-off gyrator-C ladder on SKY130. Every circuit is drawn from sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 and sky130_fd_pr__cap_mim_m3_1 of the sky130A kit, every number that the tool writes comes from an ngspice run that it templates itself, and every block is judged by the `signoff` command. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

The first release is a third-order elliptic lowpass with a 1 MHz band edge (specs/lpf3.yaml). Its transconductor cells gmcell_1out and gmcell_2out, the NIC voltage dividers nicdiv (nodes L and 3) and nicdiv1 (node 1), the averager vbdiv, which gives VB to the transconductors of nodes 1, L and 3, the input divider indiv, which gives VB to Tin, the plain active divider actdiv, the output-resistance fixture routpair, the common-mode amplifier cmfb and the bias cell bias are sized, netlisted and laid out, and the ladder prototype is mapped onto capacitor unit counts (doc/reports/ladder.md). The filter top cell lpf3 is laid out whole from these cells and its MIM capacitor arrays (cliffgm.floorplan), and its rows are judged on the extracted netlist by the ac, thd, startup and line benches. The start-up row, which the filter misses, and every other open item are listed in signoff/pending.

## Set-up

| command | what it does |
|---|---|
| `make` | sizes the cells of specs/lpf3.yaml and writes their netlists and Magic layouts, and the layout of lpf3, under build/ |
| `make parasitics` | extracts lpf3 (`signoff extract signoff/lpf3.toml lpf3`) and writes doc/reports/parasitics.md, the wiring capacitance of every capacitor against the capacitor table |
| `make ripple` | writes doc/reports/ripple.md, the ripple study, after `signoff sim signoff/lpf3.toml ac` |
| `make mismatch` | writes doc/reports/mismatch.md, the device Monte Carlo of the cells, after `signoff run signoff/lpf3.toml`, whose mismatch samples of the extracted lpf3 it is set beside |
| `make thd` | runs the full form of the thd bench, with the two-tone IM3, at every corner (`signoff sim signoff/lpf3.toml thd -D form=full`) |
| `make mc N=200` | runs the ac and thd benches over N mismatch samples at tt from the fixed seed base SEED (2000), on the extracted lpf3 (on its schematic with `SCHEMATIC=--schematic`), and writes doc/reports/mc.md, the mean, sigma and worst of every figure |
| `make reports` | writes doc/reports/routpair.md from the zout figures of the signoff run in build/signoff/lpf3 (another run folder with `RUN=...`) |
| `make test` | runs `make`, the unit tests, the ring check of every layout and `signoff run signoff/lpf3.toml`, and fails when any of them fails |

The project needs Python 3.11 with the packages of pyproject.toml, ngspice, Magic, Netgen and KLayout, the sky130A kit under $PDK_ROOT, and the machine's `signoff` command. `.ci/run` installs the Python packages into .venv, installs Debian packages for a missing ngspice, Netgen or KLayout, runs `make test` with JOBS set to the cores that it may use (`nproc`), and prints signoff/pending. JOBS is the number of ngspice workers of the build and of the unit tests (pytest-xdist).

## Layout of the repository

| path | contents |
|---|---|
| cliffgm/ | the package: the build driver flow and the modules that it runs in turn (sizing, divider, ladder, cmfb, bias, vbdiv, predict, netlist, layout, floorplan and cmstep), sizingfile, the schema of sizing.json, which imports no sizer, the helpers spec, prototype, kit, spice, measure, acmeasure, thdmeasure, settle, linegain and pending, the benches and studies bench, characterise, zout, report, ripple, mismatch, mc and parasitics, and the command line |
| cliffgm/checks/ | the project's own layout checks (rings) |
| cliffgm/templates/ | Jinja2 templates of the ngspice decks |
| specs/ | filter specifications |
| signoff/ | sign-off configurations, the locked limits copies and the pending list |
| views/ | committed small views, equal to the built ones |
| doc/ | the design review table and short reports |
| tests/ | pytest tests, with inputs written here in tests/cases and deliberate test bugs in tests/faults |

## Command line

`python3 -m cliffgm build SPEC` checks the corners of signoff/NAME.limits.toml, NAME being the name of the specification, against the supply and temperature ranges of the specification and hands the build to cliffgm.flow. It sizes the transconductors at the current that the MIM capacitance of each corner asks for (cliffgm.sizing) and then the dividers (cliffgm.divider), runs the distortion of one cell with its divider, maps the ladder prototype of the specification onto the cells with cliffgm.ladder (connection table, parasitic capacitance of every wire at each corner, MIM unit and unit counts of every capacitor), sizes the common-mode amplifier cmfb (cliffgm.cmfb) and the unit counts of the bias cell (cliffgm.bias), checks the common-mode loop of every node with the currents that the bias cell delivers (cliffgm.cmfb), sizes the averager vbdiv (cliffgm.vbdiv), predicts the I0 of every sign-off corner (cliffgm.predict), and writes build/NAME/sizing.json (which carries the specification), sizing.md, ladder.md, i0.csv and predict.md, the netlists in build/netlist (cliffgm.netlist) and the layouts (.mag, GDS and LEF) with their guard records in build/layout (cliffgm.layout). Last, it steps the input common mode and VDD of the filter top cell lpf3 by 50 mV at tt, sf_cold and ff_hot_lowv (cliffgm.cmstep) and writes build/NAME/cmstep.md, with the run time of every transient on its output. `--sizing FILE` builds from an existing sizing instead, and sizes only the dividers, maps only the ladder and sizes only cmfb, the bias cell and the averager where the file holds none of them. A stored ladder must be that of the specification. Either way the sizing is read and written by cliffgm.sizingfile, which refuses a file with a missing key, a number that is not finite or a corner of the limits file without its rows, every sizer then refuses a garbled table of its own, and the build runs every design check of a fresh build on it: the transconductor margins and loops at the corner currents and 10 % above them, the cell distortion, the divider window of every wire, VB, gm/ID and margins, the divider impedance against -4/gm and the VB error and common-mode following of the input divider. The build fails on a divider figure outside its limits unless signoff/pending lists it under its plan:divider key, on a bias mirror under 50 mV of VDS margin or a wire outside the window with the It that the bias cell delivers unless it is listed under its plan:bias key, and on a common-mode loop under 60 degrees, a pole under three times its unity-gain frequency, a device under 50 mV of VDS margin at the common mode where the loop settles or a trim range short of its need unless it is listed under its plan:cmfb key, and on a wire or VB of lpf3 that leaves its operating point before the step, is not back within 5 mV of it after the step or rings with growing amplitude unless the run is listed under its plan:cmstep key. Every error of the package ends the command with one line on stderr and exit status 1.

The steps of the build start in this order, and the last four run side by side. From a stored sizing, a sizing step whose table the file already holds is not run again.

| step | module | writes under build/ |
|---|---|---|
| transconductors | cliffgm.sizing | NAME/sizing.json and sizing.md |
| dividers and cell distortion | cliffgm.divider, cliffgm.sizing | NAME/sizing.json and sizing.md |
| ladder | cliffgm.ladder | NAME/sizing.json and ladder.md |
| common-mode amplifier | cliffgm.cmfb | nothing until the bias cell is sized |
| bias cell | cliffgm.bias | NAME/sizing.json and sizing.md |
| common-mode loop fit and check | cliffgm.cmfb | NAME/sizing.json and sizing.md |
| averager | cliffgm.vbdiv | NAME/sizing.json and sizing.md |
| netlists | cliffgm.netlist | netlist/CELL.spice |
| I0 prediction | cliffgm.predict | NAME/i0.csv and predict.md |
| unit geometries | cliffgm.sizing | nothing (a unit that aborts ngspice at a corner fails) |
| layout | cliffgm.layout | layout/CELL.mag, .gds, .lef and .guard.json |
| filter layout | cliffgm.floorplan | layout/lpf3.mag, .gds, .lef and lpf3.floorplan.json |
| common-mode step | cliffgm.cmstep | NAME/cmstep.md |

No more than JOBS ngspice processes (`--jobs`) run at once, and every run of the build counts against that one limit, so runs that do not depend on each other share the workers: the corners of a sweep, the two divider roles, the four divider nodes and the input divider, the tail sizes of the transconductor search, the parts of a prediction and the last four steps. The common-mode step at a corner starts as soon as the I0 of that corner is predicted, at the value that i0.csv then holds. A deck that the build has already run, such as the operating point of gmcell_2out that sets the nodes of every divider sweep, is not run again. Its output is taken from the first run, and its deck and log are still written to the folder of the second. Only decks whose results are the figures that they print are taken over in this way, and a failed run never is. The build ends with the count of ngspice runs and of runs taken over. Every output of the build is the same as that of the same steps run one after another.

`python3 -m cliffgm predict SPEC` predicts, from build/NAME/sizing.json (another with `--sizing FILE`), the I0 that puts the band edge on target at every corner of signoff/NAME.limits.toml and writes it to build/NAME/i0.csv (header corner,i0_a, one row a corner in the order of the limits file) with the figures behind it in build/NAME/predict.md. At each corner it measures the MIM unit of the ladder, the parasitic capacitance and net conductance of every node at nine points from 0.1 to 2 times the band edge with the node bench of the divider sizer (with the bias cell, the averager and the common-mode amplifier of the node on the wires), and the transconductance of every output pair of Tin, T1, TL and T3 over the same points with an .ac run of each cell with its divider, averager and the bias cell, outputs held. It then solves the half-circuit ladder, with every figure interpolated over log frequency, for the Gm whose band edge, measured as the band_edge row defines it, is on its aim, which lies midway between the least edge of the band_edge row and the lesser of its greatest edge and the edge at which the model's attenuation meets the stop_atten row, both read from signoff/NAME.limits.toml, and iterates I0 until Gm = 2 sqrt(ID1 K) of an input transistor, taken from an operating point of the transconductor of each node with its divider, averager and the bias cell, meets it. It stops when I0 moves by less than 0.1 % and fails after 8 iterations. `--table` also writes build/NAME/i0.md, the I0 over the five process corners, 1.62, 1.80 and 1.98 V, -40, 0, 27, 85 and 125 C and the three capacitor corners (doc/reports/i0.md). Benches read their corner's current with cliffgm.predict.read_i0, which fails on a missing file, corner or header and on a row that is not a positive number.

`python3 -m cliffgm bench ac` is the ac bench of the filter, which signoff runs as a command bench on lpf3 at every corner and mismatch sample (signoff/lpf3.toml). It includes signoff's header and netlist, sets IBIAS to the corner's I0 from build/lpf3/i0.csv, drives INP and INN differentially about VCM, loads OUTP and OUTN with the load of the specification and starts the operating point from node sets on the top cell's nets alone (every wire, VB and VF at VCM), which the extracted netlist keeps by their labels. It fails on a false operating point, where a wire, VB or VF lies further than 150 mV from VCM. It runs two ac analyses, ngspice solving the operating point again in each, and the check and the supply current take the operating point of the first. The first sweeps from just under 10 kHz to just over 100 MHz at 100 points a decade, with a point on the stopband edge, and the second from 0.5 to 1.2 times the band edge in steps of 2 kHz. The bench prints gain_error_db, ripple_db, band_edge_hz, stop_atten_db, idd_ua and i0_ua as the rows of signoff/lpf3.limits.toml define them (cliffgm.acmeasure), with op_wire_mv for information.

`python3 -m cliffgm bench thd` is the thd bench. From the operating point that the node sets on the top cell's own nets (every wire, VB and VF at VCM) give, which is the first point of its transient and is checked as the ac bench checks its wires, it drives INP and INN in opposite phase with 200 mVpp differential at 100 kHz, runs a transient of three periods with at least 125 time points a period, and takes the spectrum of the third period, resampled by a cubic spline (cliffgm.thdmeasure). It prints thd_db (harmonics 2 to 5), hd2_db, hd3_db and the fundamental, and, for comparison, the THD of ngspice's own `fourier` on the same period. The first period holds the start of the tone, and the bench fails unless the second and third periods agree within 0.5 dB of THD and 0.1 % of the fundamental, and unless the mean of every wire over the third period lies within 150 mV of VCM. `--form full` (`make thd`) adds two tones of 100 mVpp each at 100 and 120 kHz and prints im3_db, the greater of the products at 80 and 140 kHz over the lesser tone, from the common period of 50 us after 60 us.

`python3 -m cliffgm.mc` (`make mc`) reads the command logs of the mismatch samples of a `signoff sim` run (`--run`, build/signoff/lpf3.mc by default) and writes the count, mean, sigma, least and greatest of every printed figure, and for a figure of a row of signoff/lpf3.limits.toml the sample with the least room inside the row and the number outside it. A missing run folder or log, a line that is not a figure, a sample short of a figure and fewer than two samples fail the command.

The faults of signoff/lpf3.toml are patches under tests/faults. nic_wide and nic_wide_edge repeat every transistor of each NIC divider three times and must fail the ripple and the band_edge row, div_half leaves out half the stacks of pair A of the input divider indiv and must fail the thd row, predict_typical pins the predictor to the typical I0 and must fail the band_edge row, and ring_gone leaves a tap ring out of a transconductor layout for the ring check. The builds of nic_wide, nic_wide_edge and div_half write the netlists again and redraw the cells that the patch touches and lpf3, so that their rows are judged on an extracted netlist that carries the patch. cap_short_lvs and cap_short_atten join the plates of both halves of the bridge C2 below its array and must fail lvs and the stop_atten row, and vlvr_swap swaps VL and VR of Tin in the lpf3 schematic alone and must fail lvs.

`python3 -m cliffgm bench startup` is the start-up bench, which signoff runs on lpf3 at every corner. VDD ramps from 0 V to the corner's supply in 10 us, and IBIAS (to the corner's I0), VCM, INP and INN (to VCM) ramp with it, with the load of the specification on OUTP and OUTN. The same deck first runs an operating point at full supply from node sets on the top cell's nets alone (every wire, VB and VF at VCM). It must be the filter's own state (every wire, VB and VF within 150 mV of VCM), and it gives the final values. The transient then starts from a zero state (uic) and lasts the ramp and 1.1 times the max of the startup row, 120 us, with a time step of at most 200 ns. Note that ngspice starts a net from its node set under uic, so the deck gives every such net an initial condition of 0 V as well. settle_us is the time from the end of the ramp to the last moment at which the output common mode is more than 20 mV, or the differential output more than 5 mV, from its value at the operating point (cliffgm.settle). The bench fails where either is still outside at the end of the run, and where a wire of nodes 1, L or 3, a VB or a VF ends more than 20 mV from the operating point, so a filter that powers up into a false state fails. It prints settle_us, settle_cm_us and settle_diff_us, end_wire_mv (the worst end deviation of the wires of nodes 1, L and 3), end_bias_mv (that of VB and VF) and op_wire_mv. `--ramp US` sets another ramp outside signoff, and the run then lasts that ramp and 110 us.

`python3 -m cliffgm bench line` is the bench of the stretch row line_gain_shift. With IBIAS at the corner's I0 it sets VDD to the least, middle and greatest supply of the specification (1.62, 1.80 and 1.98 V). At each it runs an ac analysis at 100 kHz, the reference frequency of the gain_error row, and checks the operating point that the analysis solves from the node sets on the top cell's nets alone, as the start-up bench does. It prints gain_shift_db (the greatest less the least of the three gains), the gains gain_1v62_db, gain_1v80_db and gain_1v98_db, and op_wire_mv.

`python3 -m cliffgm.netlist` writes the netlists of build/lpf3/sizing.json into build/netlist, lpf3 among them, as a fault's build does after a patch. The build also runs the common-mode step of lpf3 (cliffgm.cmstep): a 50 mV step of the input common mode and one of VDD at tt, sf_cold and ff_hot_lowv, every wire, VB and VF of which must come back within 5 mV of its operating point and stay there without a growing ringing; it writes build/lpf3/cmstep.md (doc/reports/cmstep.md) and fails on a miss unless signoff/pending lists it under plan:cmstep.

`python3 -m cliffgm.ripple` (`make ripple`) is a study of where the passband ripple departs from the prototype's 0.28 dB: at tt, ff_cold and ss_hot it takes the predictor's ladder model from the prototype through the drawn capacitors, the node conductance and the excess phase of the cells, measures each step as the rows define the figures, and sets the ac bench's figures of the last `signoff sim signoff/lpf3.toml ac` beside them (doc/reports/ripple.md).

`python3 -m cliffgm.mismatch` (`make mismatch`) is the device Monte Carlo of the cells at tt with the kit's mismatch models and fixed seeds (40 samples from seed 1 unless `--samples` and `--seed` say otherwise). It runs the input divider of Tin, the averager of node 1 with its NIC divider held ideal, the M1, M2 and M3 arrays of gmcell_1out and gmcell_2out and the bias cell with a copy of the MS units of every transconductor. A device is held ideal in a study deck by `mult=1e12` on its instance line, which removes only its mismatch term, so the VB error of the divider and the averager is also split into the part of the pairs and that of the tails, feed and replica. The Gm error of every cell is fed into the predictor's ladder model of tt, and the sigma of the 100 kHz gain and of the band edge is set beside that of the ac bench's mismatch samples in the run folder of `--run` (build/signoff/lpf3, the folder of `signoff run signoff/lpf3.toml`, by default), which must agree within 25 %. The sigma of the averager's VB from its pairs is compared with a Pelgrom hand value from the kit's own coefficient, which must agree within 30 %. The report (build/lpf3/mismatch.md, doc/reports/mismatch.md) marks every budget line of the plan as met or missed. A missing run folder, values file or sweep, a figure that ngspice did not print and fewer than two samples fail the command.

`python3 -m cliffgm.floorplan --sizing build/lpf3/sizing.json` draws lpf3 from the layouts of its cells, which the build runs after cliffgm.layout. The fifteen cells stand in one row, bias cell, Tin and its divider, then the transconductor, NIC divider, averager and common-mode amplifier of nodes 1, L and 3, over a routing channel. Every port trunk of a cell (met1) runs down into the channel, where each net has one met2 track and the two wires of a node run as a pair of equal length, with a VSS shield between the pairs of two nodes. The capacitor arrays lie over the cells of their node (C1, CL2 and C3, and the bridge C2 beside CL2 over node L). Each is a grid of cap_mim_m3_1 units in rows of P and N in turn, each row strapped on met4 to a bus at its side, inside a ring of dummy units whose plates are tied together. The node arrays sit on one met3 bottom plate tied to the VSS track; the bridge has a met3 plate a row. Each top-plate contact is 1.2 um square, because Magic counts the met4 of a contact over the bottom plate as wiring capacitance. Magic saves lpf3 alone and writes its GDS and LEF, and lpf3.floorplan.json records the places (views/lpf3/lpf3.floorplan.json).

`python3 -m cliffgm.parasitics` (`make parasitics`) reads the C elements of the extracted lpf3 (build/extracted/lpf3.spice) and gives every capacitor of the ladder table its wiring capacitance as the half circuit sees it. A wire of a node counts its capacitance to other nets once and that to its partner wire twice, less what it has to the wire that a bridge joins it to, which counts toward the bridge. The report (doc/reports/parasitics.md) sets each against the wiring that the table drew its units for, and gives the resistor count of the extracted netlist. With `--feed FILE` it also writes the figures of the capacitors that differ by more than 2 % of C_half into FILE, which it never overwrites. views/lpf3/wiring.json is that file. The build reads it, and the capacitor table then draws those capacitors for the extracted wiring in place of the 30 fF allowance.

`python3 -m cliffgm.vbdiv` runs the pole bench of every averager with its NIC divider and the transconductor that it feeds, at I0 and every corner, on the extracted cells in build/extracted (`signoff extract signoff/lpf3.toml gmcell_2out nicdiv nicdiv1 vbdiv`), prints the pole and the VB error of each, and fails where a pole is under 3 MHz. The build's search of the averager asks 1.3 times 3 MHz of the schematic cells (cliffgm.vbdiv.LAYOUT), because the wiring of the drawn cells lowered the pole by 1.27 times; with the 60-unit tails that it takes, the slowest extracted pole is 3.18 MHz (nodes L and 3 at ff_cold).

`python3 -m cliffgm.checks.rings GDS...` checks that every device group that the layout writer guards lies inside a closed tap ring of its kind tied to its supply. `python3 -m cliffgm.zout` is the zout bench, run by signoff on the extracted routpair at every corner. It fails a corner where the stand-in common-mode servo of either measured pair leaves more DC current on its wires than it would with its trim gate 0.2 V from VBP. `python3 -m cliffgm.report routpair --run RUN` writes the routpair report from rout_ratio in RUN/spec/values.csv and the other zout figures in the command log of each corner, where RUN is the folder of `signoff run signoff/lpf3.toml` (build/signoff/lpf3) or of `signoff sim signoff/lpf3.toml zout` (build/signoff/lpf3.sim.zout), and fails on a missing file, corner or figure and on a line it cannot read.
