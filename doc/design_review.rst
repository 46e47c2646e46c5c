Design review
=============

The plan of cliff-gm came with a design review of ten findings, R1 to R10,
and a second set of cases was raised later, of which S1 and S2 hold for the
plan as written. Each row gives the case that fails, its severity, the fix taken
into the plan (or the reason for none) and the test or run that covers it. The
figures of R1 to R10 are those of the plan's review, which came from ngspice
runs of circuit pieces and a numpy model of the ladder, not from project code.
Those of S1 and S2 are the second set's, except the 3.6 to 10.4 fF of S1, which
is worked out from them. None of these was rerun for this table. Where a row
says that a fix is in the code, it names the file that holds it. A part that is
not built yet is named by its key in signoff/pending, and its test does not
exist until that part is built.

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
     - The tail current It is the sizing variable, mirrored from I0. The
       sizer sets It / I0 of each node so that the least net conductance over
       the corners is 0.1 % of Gm, and the build fails unless every node stays
       between 0 and +1 % of Gm. The built design needs far less than I0/10
       (It / I0 of 0.035 for node 1 and 0.019 for nodes L and 3 in
       doc/reports/sizing.md, from ``python -m cliffgm build specs/lpf3.yaml``), because the
       cells were given wide PMOS loads and a VCM of 1.075 V, which cut and
       flatten their output conductance.
     - The second .ac run of every node at every corner in
       ``python -m cliffgm build specs/lpf3.yaml`` (cliffgm/divider.py,
       report in doc/reports/sizing.md), with its limits in
       tests/test_divider.py::test_check_limits. The ac bench at tt and
       ff_cold on the schematic (lpf3:spec:ripple, lpf3:spec:band_edge).
   * - R2, common-mode loops unstable
     - A wire has only 0.1 to 0.2 pF of common-mode capacitance. A 13:1
       mirror to the loads, with the VB node and the gate line as further
       poles, left 18 degrees of margin at tt with an ideal sense and none
       with VB as the sense. At sf_cold and 1.62 V the amplifier input leaves
       saturation above VCM = 1.11 V.
     - high
     - Each PMOS load is split into a fixed and a trim part (MF and MT in
       cliffgm/netlist.py, in place). The trim part is driven through a mirror
       of ratio 2 or less, the compensated gate line is the dominant pole, and
       every loop keeps 60 degrees at every corner. The sizer now takes the
       lowest VCM that keeps the cells' VDS margins (1.075 V), which is under
       the 1.11 V bound. The amplifier itself is not built (plan:cell:cmfb).
     - A common-mode loop-gain run of nodes 1, L and 3 at every corner
       (cell cmfb, not built yet, plan:cell:cmfb). The startup bench at
       sf_cold and ff_hot_lowv (lpf3:spec:startup).
   * - R3, VB offset
     - A 4.9 % mismatch between the PMOS feed (0.6 V across it) and the NMOS
       tails (0.21 V) puts VB 21 mV high at tt. Gm falls by 11 % and moves
       with supply. The common-mode loop holds VB at VCM, so the error stays,
       and a K taken from a lone transistor cannot show it. The band edge
       would land about 11 % low.
     - high
     - The feed and the tails are one matched mirror. A replica pair holds
       the drain of the tail copy that feeds the PMOS diode at the VDS of the
       tails, and VB - VCM is held under 2 mV at every corner. The predictor takes K
       and ID1 from an operating point of the whole cell with its divider and
       loads. The per-corner I0 of the sizer (i0.csv) still takes K from a
       lone input transistor, so it cannot stand in for the predictor.
     - The VB - VCM figure of the divider sizer at every corner, a build
       failure above 2 mV (tests/test_divider.py::test_check_limits,
       tests/test_divider.py::test_vb_agrees_between_the_node_bench_and_the_divider_alone).
       The ac bench at the predicted I0 at every corner (plan:check:predict,
       lpf3:spec:band_edge).
   * - R4, no mismatch budget
     - A 1.6/2 um input transistor has 2.2 mV of sigma(VGS), which gives
       1.35 % of Gm sigma a cell. In a 40-sample ladder Monte Carlo the gain
       sigma was 0.19 dB, so only 61 % of sets keep all 40 samples within
       0.5 dB, and one set put the band edge 3.6 % high.
     - high
     - The budget is 0.8 % of Gm sigma a cell. In the built cells M1, M2 and
       M3 share one W/L at L = 5 um (L_INPUT in cliffgm/sizing.py) and form
       one mirrored array with a dummy at each end of every row
       (cliffgm/layout.py). L is set by the sizer, and cliffgm.sizing.check
       fails a build below 5 um, also from ``--sizing``. Matched divider mirrors,
       common-centroid I0 mirrors and a device Monte Carlo before layout are
       not built yet.
     - tests/test_layout.py::test_input_array_is_common_centroid for the
       array. The gain_error_mc and band_edge_mc rows over 40 samples
       (lpf3:spec:gain_error_mc, lpf3:spec:band_edge_mc). ``make mc N=300``
       outside CI, a target not in the Makefile yet (plan:check:mc).
   * - R5, rows with samples judged at tt only
     - The slow, hot band edge and the fast, cold THD, on which the budgets
       rest, were never judged. A predictor that gave the typical I0 at
       ss_hot would put the band edge near 710 kHz with CI passing.
     - high
     - signoff/lpf3.limits.toml holds gain_error, ripple, stop_atten,
       band_edge and thd once without samples at all seven corners and once
       with samples at tt (the rows ending in _mc). In place.
     - The corner rows of the locked limits (lpf3:spec:band_edge and the
       other lpf3:spec rows, pending until lpf3 is built). The predict_typical
       fault, which must fail spec:band_edge (plan:fault:predict_typical).
   * - R6, CI over its time limit
     - signoff gives each fault one core, and a spec fault on a row with 40
       samples runs them in series. The plan's own figures came to about
       64 min on 8 cores and 150 min on 2 cores, against a 60 min limit.
     - high
     - Faults name rows without samples. The I0 of each corner is computed
       once at build time and written to i0.csv (by the sizer today, see R3).
       Benches have short forms with time targets, a fault build reruns only
       what its patch touches, and a budget is kept for 2 and for 8 cores.
     - The elapsed time that .ci/run prints, recorded in every closing note,
       and a run of .ci/run under ``taskset -c 0,1`` at review. Neither was
       run for this table.
   * - R7, NIC impedance reference off by 2
     - With Gm = d(ID1 - ID2)/dVin a divider pair has the gm of one device.
       A simulated pair gave -1.16 Mohm, which is -4/gm and not -2/Gm, so a
       hand check against -2/Gm fails a correct divider. The zout fixture
       also loaded one output pair with a divider sized for a whole node,
       which gives a negative Rout.
     - medium
     - The reference is -4/gm of one divider transistor, which is -2/Gm_nic
       with Gm_nic = gm/2 in *An NIC Voltage Divider for a Linear
       Transconductor*, section 4, equation 14. The divider of the fixture is
       sized for one output pair.
     - The impedance check of every build against -4/gm
       (cliffgm.divider.check_impedance) and
       tests/test_divider.py::test_impedance_against_the_hand_value. The zout
       bench on the extracted routpair fixture at every corner (stretch row
       rout_ratio), compared once with the sizer's node bench in
       tests/test_zout.py::test_ratio_agrees_with_the_divider_node_bench.
   * - R8, nic_wide cannot fail
     - With the cancellation set at tt, a NIC three times as wide raises gm
       by at most the square root of 3. Ripple stays at 0.38 to 0.41 dB and
       passes.
     - medium
     - The cancellation is set at the corner with the largest output
       conductance to Gm and never over-cancels, and the divider transistors
       stay where gm grows with width. The sizer's tests run the ripple of
       the clean and the 3x NIC at tt, ff_cold and ss_hot before layout. If
       the 3x NIC still passes, the fault stays in as a listed miss.
     - The nic_wide fault (plan:fault:nic_wide), and the ripple runs of the
       clean and the 3x NIC, which need the filter (plan:cell:lpf3). The built
       divider transistors run at gm/ID of 12 to 26 (doc/reports/sizing.md),
       in weak to moderate
       inversion, where three times the width raises gm by less than the
       square root of 3, so this fault is at risk.
   * - R9, div_half crashes instead of failing
     - The input divider has nothing to cancel and shrinks to the least width
       of 0.42 um. Half of that has no model in the kit ("could not find a
       valid modelname"), so every THD run is void. A valid half width would
       give HD2 near -33 dB, a clear fail.
     - medium
     - Every divider transistor is an even number of repeated units of at
       least 0.42 um with no m=, and the patch removes half the units of one
       pair. The built cells already draw repeated units this way.
       cliffgm/netlist.py writes one instance a unit with no m=, and
       cliffgm/layout.py refuses a width below 0.42 um.
     - The div_half fault (plan:fault:div_half), with
       ``signoff sim signoff/lpf3.toml thd`` on the patched copy ending
       without an ngspice error (lpf3:spec:thd). For the built cells,
       tests/test_netlist.py::test_no_multiplier_in_a_subcircuit and
       tests/test_layout.py::test_tcl_has_one_gencell_call_per_unit. For the
       dividers, tests/test_layout.py::test_divider_units_are_even_and_wide_enough
       and tests/test_layout.py::test_a_garbled_divider_sizing_fails.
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
     - Each floating C1, CL2 and C3 is replaced by two capacitors of C_half,
       one from each wire to VSS. Because this changes the common-mode
       capacitance of every wire, the loops of R2 are compensated again. A
       common-mode step on the whole filter is run before layout.
     - The common-mode step on the whole filter (cell lpf3, not built yet,
       plan:cell:lpf3), with the common-mode loop-gain runs of R2
       (plan:cell:cmfb).
   * - S2, a stuck start passes the start-up row
     - At ss_cold the filter can start with node L low, TL off, nodes 1 and 3
       near VDD and no headroom for VB. The output still settles within
       tolerance of its own final values, and the ac and thd benches start
       from a solved operating point, so no row fails.
     - high
     - The startup bench takes its final values from the operating point of
       the ac bench and fails unless nodes 1, L and 3 all end within the
       row's tolerances of it.
     - The startup bench (cell lpf3, not built yet, lpf3:spec:startup).
