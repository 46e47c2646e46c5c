Design review
=============

cliff-gm builds a third-order elliptic gm-C lowpass on SKY130 (specs/lpf3.yaml)
from local-feedback transconductors with NIC voltage dividers. Today
``python -m cliffgm build specs/lpf3.yaml`` sizes, netlists and lays out the
transconductor cells gmcell_1out and gmcell_2out, the NIC dividers nicdiv and
nicdiv1, the averager vbdiv, the input divider indiv, the plain divider
actdiv, the output-resistance fixture routpair, the common-mode amplifier cmfb and the bias cell, maps the
ladder onto MIM unit counts, writes the filter top cell lpf3 as a netlist,
predicts the I0 of every corner and runs the common-mode step of lpf3.
``signoff run signoff/lpf3.toml`` judges these cells, the zout bench and the ac
bench of lpf3 on its schematic. The sizing is kept in build/lpf3/sizing.json,
which cliffgm/sizingfile.py alone reads and writes (tests/test_sizingfile.py),
and a build from ``--sizing`` runs every design check of a fresh build on it
(tests/test_cli.py::test_an_edited_sizing_stops_the_build). The layout of
lpf3, the capacitor arrays, the thd and start-up benches and the faults that
need them are not built, and each stands in signoff/pending under its key.
The rows of the first review below were written before these parts were
built; where a row names a part as not built, the pending list is the record
of what is still open.

The plan came with a design review of ten findings, R1 to R10. A second set of
cases was raised later, of which S1 and S2 hold for the plan, and a review after
the first landing added T1 to T10. Each row gives the case that fails, its
severity, the fix and the test or run that covers it. The failing cases and
their figures are the reviews' own, from ngspice runs of circuit pieces, a
transistor-level ladder outside the project and a numpy model of the ladder.
The 3.6 to 10.4 fF of S1 is worked out from the figures of that set, and none
of these figures was rerun for this table. A figure of the build names the
command that made it. The figures of doc/reports/sizing.md come from
``python -m cliffgm build specs/lpf3.yaml``. A part that is not built is named
by its key in signoff/pending, and its test does not exist until that part is
built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1, NIC divider far too strong
     - With tails of I0/2 the weakest saturated divider transistor
       (0.42/10 um) gives about -1.7 uS a wire against 0.56 to 0.83 uS of
       output conductance, so each node is over-cancelled by 2.5 to 3.4 % of
       Gm at tt. The ladder model then gives 0.61 to 0.76 dB of ripple and a
       band edge 6 to 8 % high, with no mismatch.
     - high
     - The tail current It of each NIC is the sizing variable, set as a ratio
       It / I0 (cliffgm/divider.py). The ratio of each filter node is solved
       so that its least wire conductance over the corners sits 0.1 % of Gm
       above zero. The build fails where any wire of nodes 1, L and 3 leaves
       0 to +1 % of Gm at any corner, unless signoff/pending lists it under
       plan:divider:node_N:window, and no such key is listed. In
       doc/reports/sizing.md It / I0 is 0.0655 for node 1 and 0.0402 for
       nodes L and 3, and the net wire conductance runs from +0.086 % (nodes
       L and 3 at ff_cold) to +0.495 % of Gm (node 1 at ss_hot). The benches
       feed It from an ideal source, because the mirror from I0 belongs to
       the bias cell (plan:cell:bias).
     - The .ac node runs of every node at every corner in the build
       (cliffgm/divider.py), with the window in
       tests/test_divider.py::test_check_limits,
       tests/test_divider.py::test_a_negative_wire_fails_beside_a_positive_one
       and
       tests/test_divider.py::test_a_wire_over_the_window_fails_beside_one_inside.
       The ac bench at tt and ff_cold on the filter (lpf3:spec:ripple,
       lpf3:spec:band_edge).
   * - R2, common-mode loops unstable
     - A wire has only 0.1 to 0.2 pF of common-mode capacitance. A 13:1
       mirror to the loads, with the VB node and the gate line as further
       poles, left 18 degrees of margin at tt with an ideal sense and none
       with VB as the sense. At sf_cold and 1.62 V the amplifier input leaves
       saturation above VCM = 1.11 V.
     - high
     - Each PMOS load is split into a fixed part MF on VBP and a trim part MT
       on CM1 or CM2 (cliffgm/netlist.py). The amplifier, its mirror of
       ratio 2 or less and its loops are not built (plan:cell:cmfb), and
       after T7 the plan takes the wire capacitance as their dominant pole.
       The sizer chooses VCM from the margins of the transconductors alone,
       1.02 V in doc/reports/sizing.md, which is under the 1.11 V bound. In
       the node bench of the divider sizer a stand-in servo drives the trim
       gates, and a servo gate outside 0 to VDD or more than 1 % of I0 left
       on the wires fails the run (cliffgm.divider.check_servo). The zout
       bench fails a corner where either of its stand-in servos leaves more
       DC current on its wires than a trim gate 0.2 V from VBP would
       (cliffgm.zout.check_servos).
     - No common-mode loop has been run. The loop-gain run of nodes 1, L and
       3 at every corner (plan:cell:cmfb) and the startup bench at sf_cold
       and ff_hot_lowv (lpf3:spec:startup). The servo bounds in
       tests/test_divider.py::test_a_servo_at_its_rail_fails,
       tests/test_zout.py::test_servo_limit and
       tests/test_zout.py::test_servo_at_its_rail_fails.
   * - R3, VB offset
     - A 4.9 % mismatch between the PMOS feed (0.6 V across it) and the NMOS
       tails (0.21 V) puts VB 21 mV high at tt. Gm falls by 11 % and moves
       with supply. The common-mode loop holds VB at VCM, so the error stays,
       and a K taken from a lone transistor cannot show it. The band edge
       would land about 11 % low.
     - high
     - The tails (MTA, MTB, MTR and MTD) and the PMOS feed and diode (MPF
       and MPD) of each divider form one mirror, and the replica pair MR1 and
       MR2 copies pair A at balance, so that MTR, which feeds the diode,
       works at the VDS of the tails (cliffgm/netlist.py). The build fails
       where VB - VCM of a node exceeds 2 mV at any corner, unless listed
       under plan:divider:node_N:vb. The worst in doc/reports/sizing.md is
       -1.234 mV (node 1 at ss_cold). The mirror error itself is not
       measured. The predictor, which takes K and ID1 from the whole cell, is
       not built (plan:check:predict). build/lpf3/i0.csv holds the sizer's
       I0, whose K comes from an input transistor alone, so it cannot stand
       in for the predictor.
     - The VB - VCM figure of every node at every corner in the build, with
       the 2 mV bound in tests/test_divider.py::test_check_limits and the
       figure in
       tests/test_divider.py::test_vb_agrees_between_the_node_bench_and_the_divider_alone.
       The ac bench at the predicted I0 at every corner (plan:check:predict,
       lpf3:spec:band_edge).
   * - R4, no mismatch budget
     - A 1.6/2 um input transistor has 2.2 mV of sigma(VGS), which gives
       1.35 % of Gm sigma a cell. In a 40-sample ladder Monte Carlo the gain
       sigma was 0.19 dB, so only 61 % of sets keep all 40 samples within
       0.5 dB, and one set put the band edge 3.6 % high.
     - high
     - The budget is 0.8 % of Gm sigma a cell. M1, M2 and M3 share one W/L
       (two units of 2.28/5 um in doc/reports/sizing.md), with L fixed at
       5 um by L_INPUT in cliffgm/sizing.py, and form one common-centroid
       array with a dummy at each end of every row (cliffgm/layout.py). The
       NIC pairs are interdigitated with end dummies. cliffgm.sizing.check
       fails a sizing with shorter inputs on a fresh build and on a build
       from ``--sizing``, where it runs again through
       cliffgm.flow.check. The common-centroid I0 mirrors
       (plan:cell:bias) are not built. The device Monte Carlo of the cells
       (``make mismatch``, doc/reports/mismatch.md, 40 samples at tt) gives
       a Gm sigma of 3.28 % for Tin and 1.17 to 1.39 % for T1, TL and T3,
       and a gain sigma of 0.290 dB in the ladder model, against 0.342 dB
       at transistor level (``signoff sim signoff/lpf3.toml ac --corner tt
       --samples 40 --schematic``). The budget is missed (plan:check:mc).
     - tests/test_layout.py::test_input_array_is_common_centroid,
       tests/test_layout.py::test_divider_rows_are_interdigitated_with_end_dummies
       and tests/test_sizing.py::test_check_holds_the_input_length. The
       gain_error_mc and band_edge_mc rows over 40 samples
       (lpf3:spec:gain_error_mc, lpf3:spec:band_edge_mc) and ``make mc
       N=300`` outside CI (plan:check:mc).
   * - R5, rows with samples judged at tt only
     - The slow, hot band edge and the fast, cold THD, on which the budgets
       rest, were never judged. A predictor that gave the typical I0 at
       ss_hot would put the band edge near 710 kHz with CI passing.
     - high
     - signoff/lpf3.limits.toml holds gain_error, ripple, stop_atten,
       band_edge and thd once without samples at all seven corners and once
       with samples at tt (the rows ending in _mc).
     - The corner rows of the locked limits (lpf3:spec:band_edge and the
       other lpf3:spec rows, pending until lpf3 is built). The predict_typical
       fault, which must fail spec:band_edge (plan:fault:predict_typical).
   * - R6, CI over its time limit
     - signoff gives each fault one core, and a spec fault on a row with 40
       samples runs them in series. The plan's own figures came to about
       64 min on 8 cores and 150 min on 2 cores, against a 60 min limit.
     - high
     - Faults name rows without samples. The one fault built, ring_gone, is a
       command fault on the ring check (signoff/lpf3.toml). The build writes
       the I0 of every corner once, to build/lpf3/i0.csv, from the sizer (see
       R3). Short bench forms with time targets, fault builds that rerun only
       what their patch touches and the budget for 2 and 8 cores come with
       the filter benches and faults (the lpf3:spec and plan:fault keys) and
       are not built.
     - The elapsed time that .ci/run prints, recorded in every closing note,
       and a run of .ci/run under ``taskset -c 0,1`` at review. For the
       cells of doc/reports/sizing.md, .ci/run on a clean clone printed 231 s
       on 8 cores and 465 s under ``taskset -c 0,1``. The zout bench times
       are given under T3.
   * - R7, NIC impedance reference off by 2
     - With Gm = d(ID1 - ID2)/dVin a divider pair has the gm of one device.
       A simulated pair gave -1.16 Mohm, which is -4/gm and not -2/Gm, so a
       hand check against -2/Gm fails a correct divider. The zout fixture
       also loaded one output pair with a divider sized for a whole node,
       which gives a negative Rout.
     - medium
     - The reference is -4/gm of one whole divider transistor, which is
       -2/Gm_nic with Gm_nic = gm/2 in *An NIC Voltage Divider for a Linear
       Transconductor*, section 4, equation 14.
       cliffgm.divider.check_impedance compares the .ac impedance of nicdiv1
       at tt with -4/gm within 15 % on every build, a build from
       ``--sizing`` included. doc/reports/sizing.md gives -5.132 Mohm
       against -5.191 Mohm. The divider of the fixture is sized for one
       output pair (node pair, It / I0 = 0.0119).
     - tests/test_divider.py::test_impedance_against_the_hand_value,
       tests/test_divider.py::test_impedance_check_catches_sign_and_factor_two
       and tests/test_cli.py::test_an_edited_sizing_stops_the_build. The zout
       bench on the extracted routpair at every corner in ``signoff run
       signoff/lpf3.toml`` (stretch row rout_ratio), compared once with the
       node bench in
       tests/test_zout.py::test_ratio_agrees_with_the_divider_node_bench.
   * - R8, nic_wide cannot fail
     - With the cancellation set at tt, a NIC three times as wide raises gm
       by at most the square root of 3. Ripple stays at 0.38 to 0.41 dB and
       passes.
     - medium
     - The ratio of each node is solved over all corners, so no corner is
       over-cancelled. For nodes 1, L and 3 the least wire, at the floor, is
       at ff_cold (+0.095 % and +0.086 % of Gm in doc/reports/sizing.md),
       and the largest node conductance is at ss_hot. The divider
       transistors are stacks held at gm/ID of at most 10 at tt (T2). The
       ripple runs of the clean and the 3x NIC need the filter
       (plan:cell:lpf3) and are not built. A cell-level proxy stands in (T6).
     - tests/test_divider.py::test_nic_three_times_as_wide_is_at_least_twice_and_a_half_as_strong.
       The nic_wide fault (plan:fault:nic_wide).
   * - R9, div_half crashes instead of failing
     - The input divider has nothing to cancel and shrinks to the least width
       of 0.42 um. Half of that has no model in the kit ("could not find a
       valid modelname"), so every THD run is void. A valid half width would
       give HD2 near -33 dB, a clear fail.
     - medium
     - Every divider transistor is two parallel series stacks of 0.42 um
       units with no m=, so half a pair is one stack of valid units.
       cliffgm/netlist.py writes one instance a unit, and cliffgm/layout.py
       refuses a width under 0.42 um or an odd unit count. The input divider
       takes the geometry of nicdiv and the least It / I0 of its grid that
       keeps VB within 2 mV of the input mean, lets VB follow the input
       common mode at 100 kHz and holds gm/ID and the margins (0.04 in
       doc/reports/sizing.md).
     - tests/test_netlist.py::test_no_multiplier_in_a_subcircuit,
       tests/test_layout.py::test_tcl_has_one_gencell_call_per_unit,
       tests/test_layout.py::test_divider_units_are_even_and_wide_enough and
       tests/test_layout.py::test_a_garbled_divider_sizing_fails. The halved
       input divider runs without an ngspice error in
       tests/test_divider.py::test_half_a_pair_makes_vb_move_with_the_differential_input
       (T2). The div_half fault, with ``signoff sim signoff/lpf3.toml thd``
       on the patched copy (plan:fault:div_half, lpf3:spec:thd).
   * - R10, rows of the next release block the first
     - The rows of the next release in signoff/pending keep the first
       release from being cut.
     - medium
     - None. Every planned item that is not built yet keeps its row in
       signoff/pending, and no release is cut while a row stands.
       ``signoff run signoff/lpf3.toml --release`` judges only the items of
       that configuration.
     - The pending list that .ci/run prints after ``make test``.
   * - S1, gyrator loops unstable in common mode
     - VB follows the common mode only through the divider, whose gm is 3.6
       to 5.2 % of Gm, so a fast common-mode step leaves VB behind and every
       cell sinks extra current from its output wires. With nodes 1 and 3 up
       by u and L down by 2u, these currents drive every node further the
       same way. The mode grows once the capacitance of VB to ground times
       Gm/gm exceeds the 0.1 to 0.2 pF of a node, from 3.6 to 10.4 fF by
       these figures.
     - high
     - The plan replaces each floating C1, CL2 and C3 by two capacitors of
       C_half, one from each wire to VSS, and runs a common-mode step on the
       whole filter before layout. The capacitors (plan:cell:capacitors) and
       the filter (plan:cell:lpf3) are not built. The common-mode loops then
       take the wire capacitance as their dominant pole (T7).
     - The common-mode step on the whole filter (plan:cell:lpf3), with the
       common-mode loop-gain runs of R2 (plan:cell:cmfb).
   * - S2, a stuck start passes the start-up row
     - At ss_cold the filter can start with node L low, TL off, nodes 1 and 3
       near VDD and no headroom for VB. The output still settles within
       tolerance of its own final values, and the ac and thd benches start
       from a solved operating point, so no row fails.
     - high
     - The startup bench is to take its final values from the operating
       point of the ac bench and fail unless nodes 1, L and 3 all end within
       the row's tolerances of it. Not built.
     - The startup bench (lpf3:spec:startup).

Findings after the first landing
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - T1, cells sized at the wrong current
     - The sizer checked the margins at the I0 that gives 32 uS, but the band
       edge on target needs 32 uS times the MIM corner, so I0 runs from
       1.80 uA (ff_cold) to 6.16 uA (ss_hot). There M4 kept 8 to 18 mV of VDS
       margin at ss_hot and M3 39 to 43 mV at ff_hot_lowv.
     - high
     - cliffgm/sizing.py takes the Gm of each corner as 32 uS times the
       capacitance of a 10 x 10 um cap_mim_m3_1 unit at that corner, from an
       ngspice .ac run, over that at tt, and I0 = Gm^2 / (4 K) there. Every
       VDS margin and both M3-M4 loops are checked at that I0 and at 1.1
       times it at every corner. K, M4 and VCM are chosen together (T9). In
       doc/reports/sizing.md K is 1.2 times 80 uA/V2, M4 is 6/2 um and VCM is
       1.02 V. I0 runs from 1.651 uA (ff_cold) to 4.860 uA (ss_hot), the
       worst VDS margin is 53 mV (M4 of gmcell_2out at ss_hot, 1.1 I0) and
       the worst loop margin 62.0 degrees (gmcell_2out at sf_cold, 1.1 I0).
       The supply current at ss_hot is 114.1 uA, and 125.4 uA at 1.1 I0,
       with 4.5 I0 allowed for the bias cell and amplifiers that are not
       built. gmcell_1out carries two M4 units as a capacitor at X (MC, drain
       and source on VSS), so that its M3-M4 loop is no faster than that of
       gmcell_2out.
     - tests/test_sizing.py::test_mim_unit_against_the_kit_parameters
       compares the unit with the kit's parameter files.
       tests/test_sizing.py::test_gm_targets_scale_with_the_mim_unit,
       tests/test_sizing.py::test_check_limits and
       tests/test_sizing.py::test_gmcell_1out_carries_the_missing_m4_units_as_a_capacitor.
       The ac bench at the predicted I0 (plan:check:predict,
       lpf3:spec:band_edge).
   * - T2, dividers in weak inversion
     - The built dividers ran at gm/ID 12 to 26. Three times the NIC width
       barely moved gm and shifted VB 42 to 81 mV instead, which collapsed
       the band edge to 139 to 250 kHz while the ripple to that edge stayed
       0.28 dB. Half a pair shifted VB by about n UT ln 2 (15 to 24 mV), so
       div_half gave THD of -46 to -52 dB (a pass) and a gain error of +0.5
       to +0.9 dB. MR1 and MR2 were in triode at sf_cold.
     - high
     - Each divider transistor is two parallel series stacks of 0.42 um wide
       units (cliffgm/divider.py). Node 1 has its own geometry (cell
       nicdiv1, role div1), and nodes L and 3, the input divider and the
       fixture share one (cell nicdiv, role div). Each is the shortest stack
       whose gm/ID at tt, at the gm that its nodes need there, is under 9.7.
       gm/ID is that of the whole stacked transistor, worked out from the
       small-signal figures of its units (cliffgm.divider.stack_gm). The
       build fails where gm/ID of any divider exceeds 10 at tt or 16 at any
       corner, unless signoff/pending lists it. doc/reports/sizing.md
       gives four 0.42/10 um units in series for div1 and four 0.42/14 um
       units for div, and gm/ID of 9.1 (node 1) and 9.7 (nodes L and 3 and
       the input divider) at tt and at most 14.1 (ff_cold). The divider of
       the fixture (node pair) cancels one output pair only and runs at
       gm/ID of 14.6 at tt and up to 19.8 (ff_cold), a miss listed as
       plan:divider:node_pair:gm_id. Cell-level proxies of both faults run on the built sizing
       (tests/cases/sizing_lpf3.json) at tt, ff_cold and ss_hot. A NIC with
       every transistor but MTD repeated three times has 3.00 times the
       conductance at all three corners. With half of pair A of the input
       divider removed, VB - VCM at VL - VR = -0.1, 0 and +0.1 V is +8.99,
       +1.03 and -6.68 mV at tt (-0.24, -0.31 and -0.24 mV as sized), +7.26,
       +0.55 and -5.89 mV at ff_cold and +31.41, +16.12 and +2.38 mV at
       ss_hot. The proxies fixture prints these figures under ``python -m
       pytest -s tests/test_divider.py``. The nic_wide and div_half faults on
       the filter are not built.
     - tests/test_divider.py::test_stack_gm_against_an_ac_run_of_the_whole_transistor,
       tests/test_divider.py::test_stack_gm_of_two_units_by_hand,
       tests/test_divider.py::test_check_holds_gm_id_at_tt,
       tests/test_divider.py::test_check_limits,
       tests/test_divider.py::test_nic_three_times_as_wide_is_at_least_twice_and_a_half_as_strong
       and
       tests/test_divider.py::test_half_a_pair_makes_vb_move_with_the_differential_input.
       The nic_wide and div_half faults on the filter (plan:fault:nic_wide,
       plan:fault:div_half), as listed misses where a fault misses its row.
   * - T3, extraction too dense
     - The tap rings extracted into 17,059 and 24,152 resistors on the two
       dividers, 98 % on VSS, and the zout bench on the 46,490-resistor
       fixture took about 6 of 9.5 minutes of CI. The filter's transient
       benches would not fit CI.
     - high
     - Rings and bars keep whole tap and metal1 but carry single contact
       cuts, as few as keep every diffusion within 14.5 um, the reach of the
       kit's latch-up rules (cliffgm/layout.py, tap_sites and check_latchup).
       Each ring is tied to its supply trunk by one metal2 tie, and the supply
       tracks reach the trunk alone, so that ring, tracks and trunk make no
       loop. Every other unit of a row is turned where each device keeps as
       many units each way, and facing contacts on one net share one stub
       (turn and _shared). After the reduction of ``signoff extract`` a
       contact on a track still costs about 2.5 resistors, so the count now
       follows the device terminals. On build/lpf3/sizing.json at commit 247e06c
       the cells of lpf3 counted 17,761 resistors by instance (vbdiv 2,494,
       bias 2,082, indiv 1,813, nicdiv 1,172, nicdiv1 884, gmcell_2out 529,
       cmfb 416, gmcell_1out 321) and now count 11,328 (vbdiv 1,664, bias
       1,310, indiv 1,040, nicdiv 479, nicdiv1 470, gmcell_2out 423, cmfb
       349, gmcell_1out 242). routpair fell from 3,751 to 1,927 and actdiv
       from 1,158 to 485. Earlier counts, before these changes, follow.
       Counted as the R lines of the netlist that
       ``signoff extract signoff/lpf3.toml CELL`` writes, on the sizing of
       commit a9c4251 nicdiv fell from 17,059 to 569 resistors, actdiv from
       24,152 to 583 and routpair from 46,490 to 2,413. On the sizing of
       doc/reports/sizing.md, with its stacked dividers, the counts were
       1,251 (nicdiv), 979 (nicdiv1), 1,250 (actdiv), 311 (gmcell_1out), 475
       (gmcell_2out) and 3,326 (routpair). The zout bench,
       ``taskset -c 5 signoff sim signoff/lpf3.toml zout --corner CORNER``,
       takes 7.6 to 16.3 s a corner on one core with klu, against 5 minutes
       2 s at tt on the layout of commit a9c4251.
     - tests/test_layout.py::test_each_side_and_bar_gets_as_few_contact_groups_as_reach,
       tests/test_layout.py::test_ring_contacts_are_the_grouped_sites_alone,
       tests/test_layout.py::test_units_are_turned_only_where_each_device_keeps_as_many_each_way,
       tests/test_layout.py::test_facing_contacts_on_one_net_share_one_stub,
       tests/test_layout.py::test_a_diffusion_just_past_the_reach_of_a_contact_fails_across
       and
       tests/test_layout.py::test_a_diffusion_just_past_the_reach_of_a_contact_fails_along.
       Resistor counts and bench times in every closing note. The filter's
       transient benches (lpf3:spec:thd, lpf3:spec:startup).
   * - T4, false operating point
     - Without node sets on VS, X and the divider outputs, the operating
       point of the filter settled on a wrong state at ss_cold and sf_cold,
       and an ac bench would judge that state.
     - high
     - The node bench of the divider sizer gives node sets on VS and X of
       every cell instance, from an operating point of one gmcell_2out at the
       corner, and on VB at VCM (cliffgm.divider.nodesets). The filter
       benches, their operating-point check and node sets for them are not
       built.
     - No test covers the node sets alone. The node runs of every build use
       them at every corner. The operating-point check of the ac bench
       (plan:cell:lpf3, lpf3:spec:gain_error and the other ac rows) and the
       startup bench at every corner (lpf3:spec:startup).
   * - T5, divider tails without headroom
     - Held at gm/ID 10 at ff_cold (90 nA a transistor), the same divider
       carries 308 nA at ss_hot, where its VGS is 1.08 V and the tail node
       sits at 28 mV with VCM = 1.11 V. A 0.62 uA tail needs about 190 mV.
     - high
     - gm/ID is held at tt and bounded at every corner (T2). The tails MTA,
       MTB, MTR and MTD are 4/4 um, and the feed MPF and diode MPD are
       16/4 um PMOS, so that MR1 and MR2 stay saturated at sf_cold. Every
       divider device (MA1, MA2, MB1, MB2, MR1, MR2, MTA, MTB, MTR, MTD, MPF
       and MPD) is in the VDS margin check at each corner's I0 and at 1.1
       times it, and the build fails under 50 mV unless signoff/pending
       lists it. In doc/reports/sizing.md the least margin of the filter
       nodes is 53 mV (MTR of node 1 at ss_hot, 1.1 I0), MR1 keeps 82 mV at
       sf_cold and the input divider keeps at least 79 mV (MTA at ss_hot).
     - tests/test_divider.py::test_check_limits,
       tests/test_divider.py::test_margins_need_every_device,
       tests/test_divider.py::test_corner_row_takes_the_least_margin_in_either_order
       and tests/test_divider.py::test_input_check_of_inversion_and_margin.
   * - T6, nic_wide still misses ripple
     - Three times the width of the crossed transistors at a fixed It raises
       gm 1.52 to 1.80 times, which nets -1.3 to -2.1 % on node 1 and gives a
       ripple of 0.38 to 0.43 dB in the ladder model, a pass.
     - medium-high
     - The patch is to repeat every transistor of each NIC three times, the
       pairs with their tail and feed branches, and keep the reference diode
       MTD once. The patch on the filter is not built (plan:fault:nic_wide).
       The proxy in tests/test_divider.py makes the same change to the
       divider netlist and measured 3.00 times the conductance (T2). The
       ripple of the filter with it has not been run.
     - tests/test_divider.py::test_the_widened_netlist_repeats_every_transistor_but_the_reference
       and
       tests/test_divider.py::test_nic_three_times_as_wide_is_at_least_twice_and_a_half_as_strong.
       The nic_wide fault on the filter (plan:fault:nic_wide), a listed miss
       if it still passes.
   * - T7, gate-line compensation no longer buildable
     - With the node capacitors to VSS, each wire's common mode has a pole
       at 14 to 26 kHz. A dominant gate line would need about 300 Hz, or
       2.7 nF, and would slew past the 100 us start-up row.
     - medium
     - The plan takes the wire capacitance as the dominant pole, with no
       gate-line capacitor and every other pole above three times the
       unity-gain frequency. The amplifier is not built (plan:cell:cmfb).
     - The common-mode loop-gain run at every corner (plan:cell:cmfb) and the
       startup bench (lpf3:spec:startup).
   * - T8, a kit unit that voids every ss run
     - nfet_01v8 at 0.42 um and 19 to 20 um aborted the operating point at
       ss with "Pclm is not positive", at -40, 27 and 125 C.
     - medium
     - cliffgm.sizing.check_units runs one operating point of a unit
       geometry at every sign-off corner and refuses one that ngspice aborts.
       The divider geometry search calls it for every unit length it tries,
       and those run from 8 to 16 um, and every build runs it on every unit
       geometry that it draws (cliffgm.sizing.geometries). With the kit's
       combined model library the 0.42 x 20 um unit fails at ss_hot with a
       singular matrix rather than the message of the review, and a 0.42 x
       19.5 um unit runs at ss_cold and ss_hot.
     - tests/test_sizing.py::test_a_unit_that_aborts_ngspice_is_refused,
       which refuses 0.42 x 20 um at ss_hot and passes 0.42 x 16 and 19.5 um
       at ss_cold and ss_hot, tests/test_sizing.py::test_every_drawn_geometry_is_listed
       and tests/test_cli.py::test_a_built_sizing_builds.
   * - T9, K cannot carry the ss_hot margin alone
     - The Tin cell at ff_cold gave THD of -62, -50 and -44.8 dB at 1, 1.25
       and 1.5 times the landed K.
     - medium
     - The search takes K from 1.0 to 1.3 times 80 uA/V2 in steps of 0.05,
       with M4 (nine sizes of 4 to 8 um by 2 to 4 um) and VCM (1.0 to 1.3 V
       on a 5 mV grid). Margins are run at VCM = 1.0 and 1.1 V and taken as
       lines, and the best VCM is run in full with the loops of both cells
       and the THD of gmcell_1out with its divider (200 mVpp differential at
       100 kHz, at ff_cold and sf_cold, bound -46 dB). The least K that
       passes is taken, 1.2 in doc/reports/sizing.md. There the THD with the
       sized input divider is -49.5 dB at ff_cold, -66.0 dB at sf_cold and
       -58.6 dB at ss_hot, and cliffgm.sizing.check fails a sizing above
       -46 dB at ff_cold or sf_cold.
     - tests/test_sizing.py::test_the_search_takes_the_least_k_that_passes,
       tests/test_sizing.py::test_the_search_skips_a_margin_just_under_the_limit,
       tests/test_sizing.py::test_the_search_skips_a_loop_under_60_degrees,
       tests/test_sizing.py::test_the_search_skips_a_cell_thd_over_its_bound,
       tests/test_sizing.py::test_the_best_vcm_balances_m3_against_m4 and
       tests/test_sizing.py::test_check_holds_the_cell_thd. The thd bench at
       every corner (lpf3:spec:thd).
   * - T10, floating capacitor values in the table
     - The capacitor table still gave the floating values (3.05, 2.43 and
       3.05 pF), which would put the band edge near 2 MHz.
     - low
     - The plan gives the values to VSS of each wire (6.10, 4.86 and
       6.10 pF). The capacitor mapping and arrays are not built
       (plan:cell:capacitors).
     - The ideal-element ladder run of the mapping (plan:cell:capacitors).

Findings while building the filter
----------------------------------

These were found in issue 9 by runs of the project's own benches on the lpf3
schematic; each figure names its command.

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - U1, common mode of the filter runs away
     - With VB of every transconductor taken from its NIC divider, the
       common mode of lpf3 left its operating point within microseconds at
       tt, sf_cold and ff_hot_lowv and latched with nodes 1 and 3 about
       0.35 V low and node L 0.5 to 0.8 V high, the mode (1, -2, 1) of the
       nodes' common-mode coupling. The divider's VB follows the wires only
       to 230 to 460 kHz, and above that each cell passes the common mode
       of its input to the nodes it drives. With an ideal average through
       one pole the filter ran away with the pole at 1 MHz and settled at
       1.5 MHz and above. The cmfb loop runs hold the other nodes at VCM and
       could not see it.
     - high
     - T1, TL and T3 take VB from an averager vbdiv (cliffgm/vbdiv.py), a
       plain active divider of 4 x 4 um pairs whose tails mirror the NIC
       divider's IT line; its VB follows the wires to 3.3 MHz or more at
       every corner. Its VB lies -3.41 to +1.19 mV from the wires' mean,
       beyond 2 mV at ss_cold and sf_cold (plan:vbdiv:node_N:vb_error).
     - The common-mode step of the build (doc/reports/cmstep.md, six runs
       that pass), tests/test_cmstep.py and tests/test_vbdiv.py.
   * - U2, band edge high by 0.2 to 3.2 %
     - A predictor with the node admittance of the band edge at every
       frequency and a Gm without phase put the schematic's band edge at
       1.002 to 1.032 MHz, and stop_atten missed at ff_cold, ff_hot_lowv and
       fs_hot (24.2 to 24.8 dB), in ``signoff sim signoff/lpf3.toml ac`` on
       that predictor's i0.csv.
     - high
     - The predictor measures the wire admittance and the Gm of every output
       pair at nine frequencies and interpolates them in its model
       (cliffgm/predict.py). The lag of Gm, 0.42 to 0.54 degrees at 1 MHz,
       comes from the gate-drain capacitance of the input pair; the node
       conductance rises from 0.1 to 0.6 % of Gm at 100 kHz to 0.7 to 1.5 %
       at 1 MHz (doc/reports/predict.md). The band edge now lies at 996.6 to
       1005.4 kHz in ``signoff run signoff/lpf3.toml``.
     - The ac bench at every corner (lpf3:spec:band_edge/schematic and
       stop_atten/schematic pass) and doc/reports/ripple.md.
   * - U3, gain error under mismatch
     - 6 of 40 mismatch samples at tt give a gain error above 0.5 dB, at
       most 0.857 dB (signoff run signoff/lpf3.toml, gain_error_mc).
     - high
     - The VB errors of Tin's input divider and of T3's averager under
       mismatch explained the spread (correlation 0.90 with -d / Vov). In the
       device Monte Carlo (doc/reports/mismatch.md) the input divider's VB
       alone gave 75 % of the gain variance, 4.68 of its 4.84 mV of VB sigma
       from its tails and feed. The input divider became the cell indiv and
       the averager was redrawn (row V1), and the gain error now lies within
       0.385 dB in all 40 samples of ``signoff run signoff/lpf3.toml``.
     - The gain_error_mc row of ``signoff run signoff/lpf3.toml``;
       ``make mismatch``.
   * - U4, nic_wide cannot fail the ripple row
     - Three times each NIC divider gives 0.31 to 0.37 dB of ripple and a
       band edge of 369 to 913 kHz on the schematic. Three times the pair
       width at the same tail current rolls the negative conductance off at
       a lower frequency, so nodes L and 3 are under-cancelled toward the
       band edge and the passband sags. At ff_cold the gain lies 0.39 dB
       under its 100 kHz value at 600 kHz and 0.54 dB under it at 900 kHz
       (0.27 and 0.05 dB clean), so the band edge is read at the first
       crossing of the 0.28 dB line, 369 kHz, and the ripple row, read only
       up to that edge, stays at 0.31 dB. The patch leaves the bias healthy
       and the operating point within 22 mV of VCM (``signoff sim
       signoff/lpf3.toml ac --corner tt,ff_cold,ss_hot --schematic`` on a
       copy with tests/faults/nic_wide.patch applied).
     - medium
     - The fault stays in and is listed (lpf3:faults:nic_wide); no design is
       weakened to make it catch. The same patch has a second entry,
       nic_wide_edge, on the band_edge row.
     - The nic_wide and nic_wide_edge [[fault]] entries of
       signoff/lpf3.toml.


Findings after the filter at schematic level
--------------------------------------------

The plan was reviewed again once the filter ran on its schematic. Its rows V1
to V6 are kept here with the project's fix and the test or run that covers
each. The figures of the fixes come from ``make mismatch``
(doc/reports/mismatch.md, 40 samples at tt), from
``signoff sim signoff/lpf3.toml ac --corner tt --samples 40 --schematic`` and
from the build (doc/reports/sizing.md).

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - V1, the averager's VB spread comes from its mirrors
     - One vbdiv at tt gave a VB sigma of 1.34 mV over 60 seeds, and only
       0.54 mV with its pairs alone, so the tails, feed and replica carry
       about 1.2 mV against a share of 0.6 mV for the whole averager.
     - high
     - The averager and the new input divider indiv feed VB from a PMOS
       mirror of their own input sides (cliffgm/netlist.py ``_averager``),
       so a mismatch of the tails cancels and no replica is needed. Only the
       pairs and the feed pair MPF, MPD remain, each drawn for its share.
       The device Monte Carlo gives a VB sigma of 0.364 mV for the averager
       (0.271 mV from its pairs, 0.233 mV from its feed) against 1.519 mV
       before, and 0.438 mV for the input divider against 4.836 mV.
     - ``make mismatch`` (cliffgm/mismatch.py, tests/test_mismatch.py); the
       gain_error_mc and stop_atten_mc rows, met in all 40 samples.
   * - V2, the fault line of CI was short
     - div_half alone is seven thd runs in series on one core, and a fault
       that patches the sizing must rebuild and re-extract the layout.
     - high
     - The predict_typical patch predicts tt alone and returns its I0 for
       every corner, so its build runs one corner and not seven. Each fault
       of the schematic takes 112 to 155 s on its own core in
       ``signoff run signoff/lpf3.toml`` (div_half 113 s, its seven thd
       runs included; nic_wide and nic_wide_edge 116 and 112 s;
       predict_typical 155 s, 80 s of it the build). The faults that patch
       the layout, and the rebuild of the layout in a netlist fault's
       build, come with the layout of lpf3.
     - CI times on 8 and 2 cores in every closing note.
   * - V3, the input divider shared nicdiv with nodes L and 3
     - Wider units for matching would raise the gm of the node dividers and
       over-cancel node L at ff_cold, and div_half would halve the pairs of
       nodes L and 3 too.
     - medium
     - The input divider is the cell indiv (roles idiv, itail, ifeed),
       sized for the accuracy and matching of VB alone: 1.2 x 7.7 um units,
       six in series and two stacks in parallel, at It / I0 = 0.16, gm/ID
       9.5 at tt, VB within 1.29 mV of the input mean at every corner.
       nicdiv serves nodes L and 3 only.
     - The input-divider search of the build (doc/reports/sizing.md,
       Dividers); tests/test_vbdiv.py; drc, lvs and pex of indiv.
   * - V4, no junction capacitance in a schematic run
     - The kit's device subcircuits take ad, as, pd and ps as zero, so no
       schematic run saw a drain junction, and the averager's pole and the
       node parasitics of the capacitor table were optimistic.
     - medium
     - Every unit of every netlist carries the area and perimeter of its
       contacted drain and source, 0.29 um beyond the gate, as extraction
       reports them (netlist.junctions). They add 32 to 46 fF to each wire
       at tt and 28 to 40 fF at ff_cold in the ladder's node bench, and
       lower the band edge of the ac bench at the predicted I0 of tt by
       0.27 % (993.1 against 995.8 kHz), both against the same netlist with
       the areas removed (ladder.parasitics and cliffgm.bench.ac run from a
       script that is not kept). The capacitor table and the predictor now
       see them. The slowest averager pole was 3.40 MHz (nodes L and 3 at
       ff_cold) with them, and 2.67 MHz on the extracted cells (X7).
     - tests/test_netlist.py (the extracted values, every device line); the
       averager's pole check of the build.
   * - V5, area three times the stretch row
     - The cell instances add up to about 151,000 um2 against 50,000 um2.
     - medium (stretch)
     - In part. Track pitch and gaps are tighter, the bias rows are cut to
       about equal widths, the groups of a divider take rows up to the width
       of its widest group and two narrow groups go side by side where their
       metal2 clears, which brings the thirteen instances from about 199,000
       to about 131,500 um2 (vbdiv 13,584, indiv 13,927, bias 20,818, nicdiv
       9,109, nicdiv1 6,868, gmcell_2out 6,245, gmcell_1out 3,620 and cmfb
       2,858 um2 in the signoff run). The unit boxes of vbdiv
       and indiv alone take about 6,500 and 6,200 um2, above their 4,000 um2
       targets. The area row is not measured until lpf3 has a layout
       (plan:stretch:area).
     - The area row and the cell areas of ``signoff run``.
   * - V6, nic_wide cannot fail the ripple row
     - Three times the pair width at the same tail current rolls the
       negative conductance off earlier, so nodes L and 3 are under-cancelled
       near the band edge and the band edge falls instead.
     - medium
     - The ripple entry stays as a listed miss (lpf3:faults:nic_wide), and
       the entry nic_wide_edge applies the same patch to the band-edge row
       (369 to 913 kHz under the patch at tt, ff_cold and ss_hot, row U4).
     - The nic_wide and nic_wide_edge [[fault]] entries of
       signoff/lpf3.toml.


Findings of the thd, startup and line benches
---------------------------------------------

The figures come from ``make thd`` (the full form of the thd bench at every
corner on the schematic), from ``signoff sim signoff/lpf3.toml startup
--schematic`` and ``signoff sim signoff/lpf3.toml line --schematic``, and
from runs of the benches' decks on copies of the project or of the netlist
that are named in each row.

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - W1, which half of the input divider div_half removes
     - With half the stacks of MA1 alone removed, pair A carries an offset
       that puts VB of Tin 39 mV under VCM at tt. The output common mode of
       Tin then exceeds the trim range of node 1, and the operating point
       of every corner is the false state (node 1 near 0.67 V, node L near
       1.35 V), which the bench's wire check refuses before any THD is
       measured.
     - medium
     - The patch halves both transistors of pair A (MA1 and MA2), so the
       pair keeps its balance and only its transconductance falls against
       pair B. VB then follows 7.8 % of the differential input (7.76 mV
       peak at 100 kHz for a 100 mV peak input at tt, against none in the
       clean cell), Gm of Tin moves by -d / Vov (4.6 % peak at a Vov of
       0.167 V), and HD2 of about half of that (-32.7 dB by hand) is
       measured at -31.3 dB at tt, -28.9 dB at ff_cold and -34.0 dB at
       ss_hot. The operating point stays within 3.1 mV of VCM.
     - The div_half [[fault]] of signoff/lpf3.toml; the thd bench on a copy
       with tests/faults/div_half.patch applied.
   * - W2, node 1 leaves VCM under a large input
     - The output common mode of Tin rises with the square of the
       differential input, and node 1's common-mode loop takes it up with
       its trim devices. At the row's 200 mVpp the mean of node 1's wires
       over the analysed period lies 0 (fs_hot) to 59 mV (sf_cold) under
       VCM. At ff_cold, over the last period of a run of 100 us, it lies
       44 mV under VCM at 200 mVpp, 82 mV at 250 mVpp, 168 mV at 300 mVpp
       and 332 mV at 350 mVpp, where node 1 sits near the false state. At
       tt it lies 132 mV under at 400 mVpp. After 100 us of 400 mVpp the
       drive was stopped, and every wire was back at its operating point at
       390 to 400 us at tt and ff_cold.
     - low
     - No change: at the row's drive the THD of the ninth period equals
       that of the third within 0.001 dB at tt and ff_cold, and the mean of
       node 1 is the same over the third and the tenth period. An input of
       more than about 1.5 times the row's amplitude takes node 1 out of its
       window until the drive falls.
     - The wire means of the thd bench (within 150 mV of VCM over the
       analysed period); the runs named here, from the bench's deck with
       the amplitude and the run length changed (not kept).
   * - W3, lpf3 does not power up
     - From a zero state with a 10 us ramp the start-up bench ends in a
       false state at every corner. The VB of each NIC divider has a state
       of no current, because its feed mirrors the replica pair MR, whose
       gates are VB. At six corners the node common modes also latch, nodes
       1 and 3 at 0.49 to 0.66 V and node L at 1.54 to 1.94 V. Nodes 1 and
       3 low starve T1 and T3 (VS at 0 V), node L rises, and TL with node L
       high sinks 4.2 to 5.7 uA from each wire of nodes 1 and 3 (2.57 uA
       normal), because its M3 leaves saturation at tt and its averager
       stops at 1.247 V at sf_cold. Broken at TL's inputs, this path has a
       loop gain above 1 for node L between 1.40 and 1.51 V at tt.
     - high
     - Not fixed here. On scratch netlists the replica pair gated by VL and
       VR removes the dead VB (ss_hot powers up), and NMOS diodes from each
       wire of node L to the wires of nodes 1 and 3 on its side, which carry
       no current at the operating point, power up tt, ss_hot, ff_cold,
       ff_hot_lowv and fs_hot in 18.2 to 68.5 us. ss_cold and sf_cold still
       latch. Clamps to VCM or VSS and a current limit on M4 do not help.
       The upper common-mode range of TL and its averager must be widened
       before the start-up row can be met (lpf3:spec:startup/schematic).
     - The startup bench at every corner; its tests hold node L low and
       check that a late release fails the row.
   * - W4, the false state at another supply
     - The line bench sets VDD to 1.62, 1.80 and 1.98 V at the corner's
       process and temperature. At tt and 1.62 V the node sets on the top
       cell's nets alone lead the operating point into the false state,
       which the bench refuses, while the ac bench's node sets inside the
       transconductors find the right one (gain shift 0.039 dB).
     - low (stretch)
     - Fixed by the node sets of the layout issue: every filter bench also
       sets VS and X of the four transconductors from the sizer's operating
       point of the cell (the top cell labels them, X4 below), and with them
       the line bench at tt and 1.62 V finds the filter's own state. The
       latch itself (W3) is not fixed.
     - The line bench at every corner; tests/test_linegain.py runs it at tt.


Findings of the filter layout
-----------------------------

These were found while lpf3 was laid out whole (cliffgm/floorplan.py) and its
rows were judged on the extracted netlist. The figures come from
``signoff run signoff/lpf3.toml``, ``signoff extract signoff/lpf3.toml lpf3``
with ``python -m cliffgm.parasitics`` (doc/reports/parasitics.md) and
``signoff sim signoff/lpf3.toml ac thd line --schematic --samples 0``.

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - X1, Magic counts the top-plate contact as wiring
     - With the contact of the kit's generator (5.6 um square on a 6 um
       unit), the C1 array alone extracted 303 fF from each wire to VSS and
       39 fF between its wires. Magic takes the met4 of the contact over the
       met3 bottom plate as overlap capacitance (84.03 aF/um2 and 70.52 aF/um
       of edge in the kit's tech file), though the MIM plate lies between
       them.
     - medium
     - Contacts of 1.2 um, strapped by 1.4 um met4: 134 fF and 12 fF. By
       hand, 734 um2 of met4 of one wire and 1,087 um of its edge give
       138 fF, 3 % from Magic's figure.
     - The parasitics report; tests/test_floorplan.py for the array.
   * - X2, wiring far above the allowance
     - The first extraction gave C1, CL2 and C3 a wiring capacitance of 692,
       679 and 762 fF a wire in the half circuit (10.9 to 13.4 % of C_half),
       and the bridge C2 35 fF, against the allowance of 30 fF and 0. The
       band edge of the extracted filter at tt read 882 kHz.
     - high
     - Fed back once (views/lpf3/wiring.json): C1, CL2 and C3 drop from 68,
       53 and 68 units to 59, 45 and 59; C2 stays at 14. Drawn again, the
       extracted wiring is within -0.16 to +0.03 % of C_half of the fed
       figures, and the band edge reads 982.0 to 991.2 kHz. The schematic,
       which has no wiring, now reads 1.106 to 1.144 MHz, 11 to 15 % high,
       so the schematic-to-extracted shift of the band edge cannot come
       within 1 % while the wiring is this large. The predictor's aim,
       whose ladder model holds the fed wiring, is within -0.16 to -0.94 %
       of the extracted band edge at every corner (981.6 to 990.6 kHz in
       the signoff run with the averager of X7, against the aim column of
       doc/reports/predict.md).
     - The parasitics report; the band_edge rows on the extracted lpf3.
   * - X3, a false solution costs the operating point its Newton start
     - From node sets on the wires alone the extracted filter needed 2,563
       iterations of gmin stepping at tt (about 60 s). Options that shorten
       the stepping change which state it finds. With both plates of C2
       shorted, the operating point at tt had not converged after 30 min.
     - high
     - The top cell labels VS and X of every transconductor on their trunks
       (netlist.flat_name), and every filter bench sets them from the
       sizer's operating point of the cell. Newton then converges directly,
       the ac bench at tt takes 27 s, the shorted filter 110 s with
       extraction, and the line bench at tt finds the filter's own state at
       1.62 V (W4).
     - tests/test_bench.py (inner node sets), tests/test_linegain.py at tt.
   * - X4, the top session rewrote the cells
     - Magic's ``writeall`` in the lpf3 script saved every loaded cell again
       at the session's scale, and on the next load a 0.42 um unit of
       nicdiv1 was 0.41 um wide; LVS refused it.
     - medium
     - The script saves lpf3 alone, and stops on a cell without a .mag,
       where ``getcell`` would make an empty one.
     - tests/test_floorplan.py; lvs of lpf3.
   * - X5, extraction size and bench time
     - The first lpf3 extracted into 19,913 resistors (VSS 7,296, VDD
       4,875), most of them loops of ring, tracks and trunk in the cells.
     - medium
     - Rings tie once to their trunk, one cut a tap group, facing contacts
       share a stub: 13,412 resistors (VSS 3,337, VDD 2,429), and 14,050
       (VSS 3,576, VDD 2,426) with the averager of X7. ac took 22 to 52 s,
       thd 39 to 62 s and startup 69 to 142 s with six runs side by side;
       ac at ff_cold and startup stayed over their budgets
       (plan:extract:bench_time).
     - Resistor counts in the parasitics report and the closing notes.
   * - X6, even-order distortion from the layout
     - The wires of a node differ by up to 43 fF in the half circuit (OUTP
       774 fF against OUTN 733 fF), so HD2, 130 dB down on the schematic,
       is -61.9 dB at tt and -56.8 dB at ff_cold on the extracted filter.
       THD at ff_cold is -47.9 dB extracted against -53.0 dB on the
       schematic. With the averager of X7 the signoff run reads HD2 -61.7
       and -56.5 dB and THD -58.7 and -48.8 dB at tt and ff_cold.
     - low
     - Not fixed; the row holds with 8.8 dB to spare.
     - The thd rows on the extracted lpf3.
   * - X7, the averager pole after extraction
     - On the extracted vbdiv, nicdiv and gmcell_2out (``python3 -m
       cliffgm.vbdiv``) the VB pole of nodes L and 3 at ff_cold was
       2.67 MHz with tails of 48 units, against 3.40 MHz on the schematic
       and the 3 MHz rule (V4).
     - high
     - The search asks 1.3 times the pole on the schematic
       (cliffgm.vbdiv.LAYOUT; the ratio measured was 1.27), and above 48
       units it tries only counts whose two tails cut into rows of 12
       stacks: 64 units cut into rows of 8 and made vbdiv 66 um taller
       and lpf3 448,801 um2. It takes 60 units, 4.04 MHz on the schematic
       and 3.18 MHz extracted at ff_cold, 3.76 MHz or more at every other
       corner. vbdiv grew from 13,584 to 14,938 um2 and lpf3 from 345,736
       to 371,572 um2 (signoff run). The averagers draw 7.5 I0 at tt
       against 3 in the current budget (plan:budget:averager_current),
       and the 50 mV VDD step at sf_cold no longer rings.
     - tests/test_vbdiv.py (a pole just either side of the layout ratio);
       ``python3 -m cliffgm.vbdiv`` on ``signoff extract signoff/lpf3.toml
       gmcell_2out nicdiv nicdiv1 vbdiv``.
