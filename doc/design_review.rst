Design review
=============

The findings below come from five reviews of the library and the bias cell:
the architecture (R1 to R17), three cases of a second review (S1 to S3), the
sizing study and the matched arrays (T1 to T11), the redesigned start-up (U1
to U7) and the whole cell with the primitives (W1 to W13). Each row gives the failing case,
its severity, the fix the design now carries and the test or run that covers
it. Where the part that carries the fix is not built yet, the row names that
part and its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. Start-up too slow at the slope-meeting sizing
     - With mr = 4, L15 = 900 um, L14 = 571 um, a 20 x 20 um C1 and M16 on the
       NMOS gate line, the loop settles in 4.5 ms at tt, 27 C, 3.3 V and in
       5.8 ms at ss, -20 C, 2.97 V after a 1 ms ramp. The kick of C1 ends with
       the ramp, and the loop then charges node g with only mr x Iref.
     - serious
     - M16 is driven from the M15 branch or node g, so the start-up stays
       engaged until the loop current is established. C1 is sized over the
       whole grid with both cap corners, which the locked corners now pair
       with the process extremes.
     - M16 (5 units of 3/10 um, gate g) is in series with M17 on the NMOS
       gate line x. ``make size`` searches C1, C2, M16, M17 and M20 over six
       conditions with both ramps and the cap corner of each process corner,
       and the startup rows run at all 45 conditions in ``signoff run
       signoff/nabias.toml``. At 2e08085 they miss 3 ms after extraction at
       10 and 4 of 45 conditions (3.16 ms at ss, -20 C, 3.63 V and 3.25 ms at
       sf, -20 C, 3.63 V), and on the schematic at 1 and 2 (3.03 and 3.19 ms).
       Open under ``nabias:spec:startup_fast*`` and
       ``nabias:spec:startup_slow``. ``tests/test_pole.py`` measures the slow
       pole of node g that sets these times.
   * - R2. Slope set by mr x L15 and met only at the window edge
     - Sizing by L15/mr of about 200 um gives 16 to 17 pA/K at mr = 2. With
       cascodes, mr x L15 = 3,600 um gives 12.9 pA/K, only 0.1 pA/K inside the
       limit.
     - serious
     - The architecture states the rule as mr x L15 and treats slope margin, start-up,
       supply current, mismatch and area as one budget.
     - Stage 1 of ``make size`` (mr x L15 of 4,000, 5,000 and 6,000 um at
       mr = 4, and 5,000 um at mr = 5 and 6). The committed 5,000 um at
       mr = 5 gives 12.57 pA/K in ``signoff run signoff/nabias.toml``, 0.43
       pA/K inside the limit, and 4,000 um misses it (13.17 pA/K).
   * - R3. False operating points of the unit stacks at -20 C
     - With M14 and M15 as stacks of about 10 um units, gmin and source
       stepping fail at -20 C, and the transient-op fallback reports success
       with 0.85 nA or 155 to 166 nA where a settled transient gives 2.6 nA.
       The slope, line and start-up figures are then wrong.
     - serious
     - DC figures are reached by continuation from 27 C. The post step rejects
       a run that fell back to transient op or whose point does not hold. The
       slope is held against a settled transient, and a test keeps ss at
       -20 C.
     - The benches reach every temperature by a .dc temp sweep from 27 C and
       start from a .nodeset. ``inulay/bias/measure.py`` refuses a log with the
       transient-op fallback, and since W4 it holds the last point of each
       continuation in a 1 ms transient that must keep every current within
       1%, in place of the Kirchhoff checks, which assumed the healthy cell
       (``tests/test_measure.py``, with the false point of a fallback at ss,
       -20 C). ``tests/test_second_methods.py`` holds the ss, -20 C point to
       a settled transient.
   * - R4. Mismatch far above the stretch limit
     - With 3 x 6 um core units, 30 to 100 mismatch seeds give sigma/mean of
       25 to 33% against 5%, because 1 mV of offset on M2 or M3 moves Iref
       by 10.4%, and on the PMOS diode M8 by 15.8%.
     - serious
     - The sizing study carries unit areas and a mismatch term (5% needs about
       5,750 um2 of matched gate) and names the stretch row that is given up.
     - ``python3 -m inulay.bias.mismatch`` at 3/6 to 80/10 um units (30
       seeds, and 200 seeds outside CI at 80/10 and 40/10 um, 0.035, run
       before units stopped at 10 um). The committed 3/6 um units give about
       0.20 over 200 samples on the schematic and after extraction (0.182 in
       signoff's 30 samples after extraction; doc/design.rst, Mismatch and
       area). The stretch row is given up there, because units large enough
       for 5% break the start-up (no settling within 6 ms at 20/10 um) and the
       150 um width and height rows.
   * - R5. Guard-ring cells fail signoff LVS
     - A p+ ring drawn as a cell of its own has only a ptap1 in its schematic.
       Taps are wires, so signoff refuses the cell as holding no device.
     - serious
     - Every guard-ring case is drawn around a unit device whose terminals are
       ports.
     - The twelve guard-ring cases of ``tests/cases/rings.toml`` pass lvs in
       ``signoff run signoff/primitives.toml``.
   * - R6. Primitive configuration cannot pass its spec check
     - An analog configuration with corners and no ``[[spec]]`` row stops, so
       ``primitives:spec:*`` could never close.
     - serious
     - The project's configuration carries binding rows for each mirror cell,
       the bench's deviation from the hand model, tight enough to catch a
       factor of 2. The rows are locked once they exist.
     - ``signoff run signoff/primitives.toml -j 2`` at 2e08085: 135 mirror
       rows, five for each of the 27 mirror cases, judged after extraction
       at tt, ss and ff. 129 are met, and the six NMOS wide-swing rows of W2
       are open.
   * - R7. Centroid check passed the planted swap
     - An adjacent swap turns ABBA into BABA and moves the centroids exactly
       one step apart, which a one-step tolerance accepts. The same tolerance
       also accepts plain ABAB as common centroid.
     - serious
     - A common-centroid array needs coincident finger centroids within 1% of
       the placement grid step, and every array keeps each device within one
       step of its partner. The fault is planted as an adjacent swap.
     - ``inulay/checks/centroid.py`` with ``tests/test_centroid.py``, which
       meets each bound just inside and just past. The fault ``centroid_swap``
       (``tests/faults/centroid_swap.patch``, one adjacent swap in the first
       array of each sub-cell) is run by the ``[[fault]]`` entry in ``signoff/nabias.toml`` and
       must be caught by the check.
   * - R8. Hand model cannot read the extracted netlist
     - signoff renumbers the devices of an extracted netlist, so a post step
       that reads ``@m...[gm]`` voids the run.
     - serious
     - The hand model reads gm, gds and capacitances from a schematic .op and
       is compared with the bench's figures on the schematic and after
       extraction.
     - ``inulay/mirrors.py`` runs the schematic's .op beside the bench on
       the netlist that signoff hands over, and adds the extracted
       capacitance on OUT to the hand model. After extraction the rows hold
       the bench at 0.94 to 1.00 times the hand output resistance and 0.85
       to 1.02 times its 0.707 frequency at tt, ss and ff; on the schematic
       (``signoff sim signoff/primitives.toml BENCH --schematic`` for all 15
       benches) the same ratios are 0.94 to 1.00 and 0.97 to 1.06. Two
       causes of larger deviations were found and fixed. A sweep that began
       at 1 Hz read a Tohm cascode's resistance above its 2 Hz pole (0.77
       times the hand value, its corner twice the hand one); the bench now
       starts at 0.1 mHz and refuses a sweep whose first two points differ by
       more than 0.1%. And the kit's models add an estimate of overlap and
       fringe capacitance unless a device is marked pre_layout=0, as the
       extracted ones are, so the hand model counted that estimate and the
       wiring both (corners 1.05 to 1.45 times the hand ones); it now reads
       the schematic with the same mark when the bench runs on an extracted
       netlist. With the 27 cases of today, ``signoff run
       signoff/primitives.toml -j 2`` at 2e08085 gives 0.94 to 1.00 and 0.85
       to 1.07 after extraction, and ``signoff sim signoff/primitives.toml
       BENCH --schematic -j 3`` on all 27 benches at d376f61 gives 0.94 to
       1.00 and 0.97 to 1.06.
   * - R9. MIM plates above the routing metals
     - The plates of the cmim PCell are on Metal5 and TopMetal1, out of reach
       of a router that stays on Metal1 to Metal3.
     - minor
     - The capacitor primitive draws the via stack down to Metal3 pins, and
       the LEF covers Metal4 to TopMetal1.
     - ``inulay/primitives/capacitor.py``: the six cases of
       ``tests/cases/capacitors.toml`` pass drc and lvs in ``signoff run
       signoff/primitives.toml``, and in a one-off run lvs found the open of
       a built case with one Via3 taken out. In the bias cell C1 and C2 sit
       over the stacks and are wired at their Metal3 pins, and ``signoff run
       signoff/nabias.toml`` passes drc and lvs on it. The planted fault
       startup_cap_short_layout (a Metal5 strip across C1) fails lvs. The LEF
       is not written yet (``inulay:view:lef``).
   * - R10. Output load that forward-biases IOUT
     - A client's NMOS diode holds IOUT at 0.41 to 0.49 V, while a 1.0 V
       source on IOUT forward-biases the output PMOS drain junction during the
       VDD ramp (-4.7 to -20.9 uA).
     - minor
     - Every bench sinks IOUT into a 3/6 um hv NMOS diode, and a compliance
       bench measures the output range.
     - Every bench of ``benches/`` sinks IOUT into XLOAD, a 3/6 um hv NMOS
       diode. The compliance bench alone drives IOUT from a source.
   * - R11. PWL supply at 0 V in .op
     - ngspice takes a supply given only as PWL to be 0 V in its .op.
     - minor
     - The start-up supply is given as ``DC {vdd} PWL(...)``.
     - The supply of ``benches/startup.sp`` and ``benches/brownout.sp`` is
       written ``DC {vdd} PWL(...)``.
   * - R12. Trapezoidal integration error in the start-up transient
     - With trapezoidal integration the transient ends 3.9% below the .op at
       sf, -20 C, 3.63 V.
     - minor
     - The startup bench uses gear integration and holds the end of the
       transient to the .op within 1%.
     - Gear integration in the startup bench. ``settling_time`` in
       ``inulay/bias/measure.py`` gives no value when the end is more than 1% from
       the .op (``tests/test_measure.py``).
   * - R13. Locked row missed its schematic item
     - A locked row ``NAME:spec:ROW`` did not cover the item ``ROW/schematic``.
     - minor
     - The locked rows are ``NAME:spec:ROW*``.
     - ``signoff/pending`` uses rows of the form ``nabias:spec:ROW*``.
       signoff's lock check, which holds the pending list to the locked one,
       runs on every ``signoff run``.
   * - R14. Stacks carry less current than one long device
     - A stack of units carries 6% less current than one long device of the
       same total L.
     - minor
     - Sizing is done on the stacks.
     - ``tests/test_derive.py::test_stack_law_gives_about_six_percent_less_current``
       (3.660 nA for one long device against 3.443 nA for the stacks at the
       committed sizing, where the bench gives 3.455 nA).
   * - R15. Body effect missing from V_R
     - The bulk of the wide device is at VSS, so V_R is near UT ln K (17.8 mV)
       plus a body-effect term rather than n UT ln K.
     - minor
     - The sympy derivation models the body effect.
     - ``tests/test_derive.py::test_pair_gives_ut_ln2_not_n_ut_ln2`` (n_eff of
       1.011 to 1.018 against a slope factor n of 1.35 to 1.43).
   * - R16. Simulation time of the sizing
     - One start-up point on the stacked sketch took 16 s plus 26 s, and one
       sizing evaluation about 51 s, too slow for an optimisation inside CI.
     - minor
     - The optimisation runs in ``make size`` outside CI and writes committed
       parameters. CI time is budgeted from a timed run.
     - ``make size`` runs outside CI and writes ``inulay/bias/sizing.toml``,
       which ``make`` only reads. Its search is held to a count of
       generations. The committed run made 597 bench runs, one ngspice thread
       each, with 8 workers.
   * - R17. Errors in the feasibility sweep
     - The sweep read 25 C as 27 C, took the slope from its end points and
       loaded the output with 1.5 V.
     - minor
     - The sweep now reads 27 C, fits the slope by least squares and sinks the
       output into a diode.
     - The feasibility sweep is a study outside the project, and its corrected
       form is where the project's sizing starts. The project's own sweep is
       not built yet.
   * - S1. Start-up not re-armed after a brown-out
     - After VDD drops to 0.5 V for 5 ms and returns in 1 ms, the charge left
       on node g (about 25 pF at 0.9 V, drained only through M15 at about
       0.2 nA) keeps M16 on, so the start-up node stays low, M1 stays off and
       the loop regrows from leakage in unbounded time. Both start-up
       transients of the bench begin fully discharged, so no row sees it.
     - serious
     - The release must follow sensed loop current, not charge stored on g, and
       the start-up should be re-armed at DC by a weak pull-up on its node.
       Brown-out runs are held to 3 ms.
     - Fixed at the cause in the schematic. The release of the start-up runs
       through M16 (gate g) in series with M17 (gate x), and x falls with the
       loop current, so charge on g can't hold the start-up off. Our row
       ``startup_slow_brownout`` runs ``benches/brownout.sp`` at every corner
       and -20, 27 and 85 C, and settles within 2.72 ms after extraction at
       all 15 conditions (sf, -20 C worst; ``signoff run signoff/nabias.toml
       -j 4`` at 2e08085). The DC re-arm (M18, M19, M21) is built. Its
       restart times are open under ``inulay:cell:nabias`` (U4).
   * - S2. Mirror rows judge a mirror by its own operating point
     - The hand model of each mirror is built from that mirror's own operating
       point, so a mirror whose lower device is in triode (output resistance
       down by ten) passes, and so does a 1:2 mirror that delivers 1:1.6.
     - serious
     - Each mirror cell also gets binding rows at every corner for ratio error
       against the requested ratio, least output resistance and greatest
       compliance voltage. Their limits come from the parameter set, never
       from the simulated operating point.
     - The planted fault wide_swing_triode (bias diode twice as wide) fails
       rout_wide_p_large (92.8 to 102.8 Gohm against at least 441.3 Gohm) in
       ``signoff run signoff/primitives.toml -j 2`` at 2e08085. The bounds
       come from fits of the kit's units since W2.
   * - S3. Crossing runs blind to a start-up miss
     - For the four cap pairings that the locked corners do not hold (ss and
       fs with wcs, ff and sf with bcs), the crossing runs would use the dc
       bench. Its .op leaves C1 open, so a start-up miss cannot show.
     - serious
     - For those four pairings the startup bench runs on the extracted
       netlist at the temperatures and supplies of the startup rows.
     - Not built yet. The crossing runs carry the fix (open item
       ``inulay:study:crossings``).
   * - T1. Final current depends on the start-up's history
     - At ss, -20 C the output current stays 1.9 to 3.0% above the .op from 10
       to 30 ms after a start-up, so the startup bench gives no value. The
       offset comes from ngspice: where the transient's initial point needs
       source stepping, the default gmin leaves currents that scale with it.
     - serious
     - gmin = 1e-15 in the options of every bench, and our own row that holds
       the current 30 ms after a 1 ms ramp to the .op within 0.5% at every
       corner at -20, 27 and 85 C.
     - The options in ``signoff/nabias.toml`` and ``inulay/bias/sim.py``, and
       the row startup_final (benches/final.sp) in ``signoff run
       signoff/nabias.toml``: at most 0.0014% at every corner at -20, 27 and
       85 C. The DC rows read the same as before the change once the re-arm
       devices are left out (3.45474 nA and 12.5696 pA/K at tt).
   * - T2. Two cap pairings outside the corners miss the start-up rows
     - At -20 C, ss with wcs gives no value at 3.3 and 3.63 V, and fs with wcs
       gives 3.03 ms at 3.63 V after the slow ramp.
     - serious
     - The start-up is redesigned, and the four pairings outside the corners
       join its search and, where they still fail, the configuration as rows.
     - The pairings are in the start-up conditions of ``make size``
       (``inulay/bias/size.py``), and ``python3 -m inulay.bias.size
       --startup-only`` runs them on the committed sizing. After extraction,
       at -20 C and 2e08085, startup_fast misses at 5 of 8 pairing
       conditions (3.18 ms at ss with wcs, 3.63 V) and startup_slow at 2 of
       8 (3.23 ms). Open under ``inulay:study:crossings``.
   * - T3. Start-up benches stop at cold corners
     - ff with bcs, -20 C, 2.97 V after the slow ramp, and the brown-out bench
       at sf, -20 C, stop with 'timestep too small'.
     - serious
     - The start-up and brown-out transients set a maximum step.
     - abstol = 1e-15 and vntol = 1e-7 in the options, and a maximum step of
       20 us in benches/startup.sp, brownout.sp, final.sp and disturb.sp.
       abstol alone removed both stops, but with the re-arm in, ff and fs at
       -20 C, 2.97 V stopped again on the same node until vntol came down. Both conditions now run: ff with bcs in ``python3 -m
       inulay.bias.size --startup-only``, sf at -20 C in the brown-out row of
       ``signoff run signoff/nabias.toml``.
   * - T4. PMOS arrays break pSD.b
     - nabias_pmirror at 9.32/5.41 um, cascode 4.74/8.37 um, 2 units, mr = 3
       gives 58 pSD.b errors, from gaps of 0.02 to 0.10 um between the units'
       own pSD. Five of six random PMOS sets failed.
     - serious
     - Each PMOS unit draws pSD across its whole pitch, and the array fills the
       gaps between the rows of a block.
     - The case ``pmirror_t4`` and 20 more in ``tests/cases/arrays.toml``,
       built by ``make`` and run through DRC and LVS by ``signoff run
       signoff/primitives.toml`` in CI. Before the fix 10 of the 19 cases
       then written failed there, all of them PMOS (pSD.b, LU.a or both);
       after it all 21 pass.
   * - T5. Tall PMOS arrays break LU.a
     - nabias_pmirror at 11.39/9.97 um, cascode 9.74/4.81 um, 4 units, mr = 5
       puts P+ 25 um from the ring (34 LU.a errors).
     - serious
     - An array whose Activ would lie more than 18 um from its ring gets a tie
       row between every two rows: n+ in the well of a PMOS array, p+ on the
       substrate of an NMOS array.
     - The cases ``pmirror_t5`` and ``pmirror_largest`` in the signoff run
       above; since units stop at 10 um the core array needs no tie row, and
       the NMOS tie rows are drawn in ``stack_n_tie_edge``,
       ``mirror_cascode_n_ratio``, ``mirror_wide_n_ratio`` and
       ``stack_n_m15``. ``tests/test_cells.py`` holds the rule that
       places tie rows. LU.b on every part of the N+, which the kit's deck
       judges only by whole shapes, is measured by ``inulay/checks/latchup.py``
       on every built cell (``tests/test_latchup.py``).
   * - T6. Checks and tests that can't fail
     - Four changes left every test passing: the dc post step reading the first
       row, the centroid check taking the first pair as the worst, a failed
       sizing run counted as below target, and the equal-current check on the
       series units of a stack, which Kirchhoff's law makes true.
     - serious
     - Each gets a test that fails on that change, and the stack check is
       removed.
     - ``tests/test_measure.py::test_dc_post_reads_the_last_point`` (points of
       unequal current), ``tests/test_centroid.py::test_judge_reports_the_worst
       _pair_wherever_it_falls``, and in ``tests/test_size.py`` the tests of a
       failed run and of a missing figure, which must raise and name the run.
       The stack check is gone from ``inulay/bias/measure.py`` and the docs. Each
       change was made in a copy and the named test failed on it.
   * - T7. Mismatch leaves most parts outside the nominal window
     - 30 mismatch samples at another seed give sigma/mean of 0.247, and 23 of
       30 outside 3.15 to 3.85 nA. The stretch row was given up because larger
       units broke the old start-up.
     - serious
     - The redesigned start-up must work at the unit sizes that meet 5%, and
       the mismatch row is attempted again.
     - Not met. ``python3 -m inulay.bias.mismatch --core 25/10 --mirror 25/10
       --units 4`` meets 5% (0.0454 over 30 seeds), but at those units and at
       20/10 um the start-up overshoots and no start-up condition settles
       within 6 ms, and the cell estimate is 257 x 242 um. The row stays
       given up (see doc/design.rst, Mismatch and area).
   * - T8. Off-grid and garbled sizes accepted
     - W of 3.333 um builds and fails DRC on six rules, and a string or NaN
       size fails deep in the code without naming the device.
     - minor
     - Sizes are checked on entry: real numbers on the 5 nm grid in their
       range, whole unit counts, and the rule for unit counts in the message,
       each naming the device.
     - ``tests/test_netlist.py``, ``tests/test_cells.py`` and
       ``tests/test_cases.py`` try a value just past each bound and one garbled
       value of each kind.
   * - T9. Tests re-check DRC rules
     - Tests of the router and the cells checked metal spacing, width, area,
       via enclosure and TGO.e, which signoff's DRC checks.
     - minor
     - They go. The router's tests hold its own contract.
     - ``tests/test_route.py`` extracts the routed wires and holds every net
       connected, no two nets touching, and tracks and vias on the grid; a
       planted short and open must show.
   * - T10. Open items out of date
     - signoff/pending gave reasons that no longer matched the code, and three
       strict xfails of the centroid check were listed nowhere.
     - minor
     - The list says what is left for each fault, generator and step, and the
       misses are on it.
     - ``signoff/pending``, with the three misses under
       ``inulay:check:centroid``.
   * - T11. Large output-current transients
     - 1.5 to 1.8 uA on IOUT during a 10 us ramp at ss with wcs, -20 C, and -4
       nA during a 300 mV dip. No row covers them.
     - minor
     - The datasheet states them.
     - Not built yet. The datasheet carries the fix
       (``inulay:view:datasheet``).
   * - U1. Cold overshoot and hot undershoot after a 1 ms ramp
     - Third review. At ss with wcs and sf with wcs, -20 C, 3.63 V the slow
       ramp settles in 3.18 and 3.21 ms (g peaks at 1.05 V against 0.96 V);
       at ss, 85 C, 2.97 V it takes 2.99 ms from below.
     - serious
     - Not fixed. The kick is an absolute current (C1 dV/dt) handed over
       against a PTAT loop current; see doc/design.rst, The second redesign.
     - Open (``nabias:spec:startup_fast*``, ``nabias:spec:startup_slow*``).
   * - U2. The kick is not released by the loop during a slow ramp
     - Third review. At ss with wcs, -20 C, 3.63 V the loop carries twice its
       final current from 0.5 ms, but su stays at 0.5 to 0.6 V until C1 stops
       charging: M16 and M17 can't sink C1's 10.7 nA while rel sits at 0.29 V.
     - serious
     - Not fixed. A stronger release (M17 of 4 to 6 units) shortened the cold
       case and lengthened the hot one; releasing on loop current alone lost
       the slow kick (doc/design.rst, The second redesign).
     - Open (``nabias:spec:startup_slow*``).
   * - U3. Static current at the limit at ff, 85 C, 3.63 V
     - Third review. 43.4 pA, 0.991% of Iref: 35.5 pA of M18 leakage and
       7.9 pA of M1 and M21 off current at pc.
     - moderate
     - M21 became three 3/10 um units in series, which also took back the
       0.02 points of line regulation that its off current had cost. Six
       units stopped the line bench's .op from converging at ss, -20 C.
     - The row startup_static in ``signoff run signoff/nabias.toml``.
   * - U4. The DC re-arm does not act at ss, -20 C, nor on a half-started loop
     - Third review. After g is held at 0 V for 100 us the loop sits at 0.25
       to 5 pA for 1.5 s at ss with wcs, -20 C, with or without M18; M19
       keeps arm low while 7% of the M2 current exceeds the leakage. After g
       is emptied the restart takes about 25 s there.
     - serious
     - Not fixed. A leakage bounded to 1% of Iref at ff, 85 C is below 1 fA
       at ss, -20 C, the order of the simulator's gmin. The 25 s came from
       the bench's current sink, which drove g to -0.7 V. The bench now
       holds g alone at VSS for 1 ms, which leaves charge on x. The re-arm
       restarts that loop in 13 ms to 1.2 s at ff, 85 C, tt, 27 C and tt,
       -20 C. At ss, 27 C and -20 C the loop grows back from x before arm
       rises. A loop emptied at pc, x, g and arm together failed to restart
       within 5 s at ss, 27 C and at ss and fs, -20 C (doc/design.rst,
       Start-up).
     - The stretch row startup_rearm (benches/collapse.sp) runs the
       restart, and ``python3 -m inulay.bias.restart`` runs longer windows and
       the gmin probe. After extraction at 2e08085 the bench's loop comes
       back within 5 s at every condition but fs, -20 C, so the row prints
       as not measured. Open under ``inulay:cell:nabias``.
   * - U5. Release in series and charge left by a brown-out
     - Third review. Brown-outs with returns of 10 us to 100 ms, dips to 1.2
       and 1.6 V, and ramps of 10 and 100 ms all started and settled; no stuck
       state was found.
     - none
     - None needed.
     - The rows startup_slow_brownout and disturb_brownout.
   * - U6. A direct .op at -20 C returns a false point
     - Third review. A plain op at tt, ss and sf, -20 C falls back to a
       transient op and reports 7.4 to 7.8 nA against 2.76 nA from the
       temperature walk.
     - serious for the benches
     - Every bench reaches -20 C by a dc temperature walk from 27 C, and a
       post step refuses a log that fell back to a transient op.
     - ``tests/test_measure.py::test_transient_op_fallback_is_refused``.
   * - U7. Larger matched units
     - Third review, by reasoning: M17 and M19 copy M2, so larger M2 units
       weaken the release and move the re-arm threshold.
     - serious
     - Not fixed. The start-up was not resized for larger units.
     - The T7 runs above.
   * - W1. The LU.b check's reason is false
     - Fourth review. The docs said the kit's deck leaves LU.b out. It runs
       LU.b as a whole-shape rule, so a long N+ strip with one end within
       20 um of a tie passes there, while the rule asks that every part lies
       within 20 um.
     - serious
     - The claim is corrected in the check, the README and the design notes.
       Our check stays as the measurement of every part of the N+, and grows
       the ties by a disc, so N+ off a tie's corner is judged by its true
       distance (it passed at up to 1.41 times the reach before).
     - ``tests/test_latchup.py`` (the strip from 5 to 35 um fails at
       34.00 um, 5 to 20.98 um passes, a corner box just inside and just past
       20 um). The kit's deck ran once on the strip through ``signoff run
       --only drc`` at c328182 and passed it (doc/design.rst, Implants and
       ties).
   * - W2. The mirror ratio rows pass the failing case they were made for
     - Fourth review. A 1:2 mirror that delivers 1:1.6 passed ratio bounds of
       20 to 27.5%, typed from an Early voltage of 2 V/um.
     - serious
     - The bounds come from ngspice fits of single kit units at each case's
       W, L and current at tt, ss and ff (``inulay/mirror_bounds.py``,
       committed as ``inulay/mirror_fits.csv``), moved by a factor of 2
       against the mirror. The largest ratio bound is 7.47%.
     - ``tests/test_mirror_bounds.py`` (the 1:1.6 mirror fails every case's
       ratio row). ``signoff run signoff/primitives.toml -j 2`` at 341468d:
       three NMOS wide-swing sets miss their ratio and output-resistance
       rows, since their bias diodes leave M2 below its knee. They stay as
       listed misses in ``signoff/pending``, and two NMOS wide-swing sets
       biased above the knee meet every row (``signoff sim`` at 812f90a).
       The fault wide_swing_triode is judged on wide_p_large, where it is
       caught.
   * - W3. Pending wildcards hide rows that pass or don't run
     - Fourth review. ``startup_slow*`` also covered startup_slow_brownout,
       ``disturb*`` covered disturb_dip and disturb_step, and a start-up or
       disturbance bench that printed no value read as open.
     - serious
     - Each pending row names exactly what fails (``startup_slow``,
       ``disturb_brownout*``). A start-up, disturbance or restart figure
       without a value fails its run, and the post step names it.
     - ``tests/test_measure.py`` (each bench with one figure missing fails and
       names it, and the post step exits non-zero). In ``signoff run
       signoff/nabias.toml -j 5`` at 2e08085 the stretch row startup_rearm
       reads "not measured", since the restart at fs, -20 C has no value
       within 5 s.
   * - W4. The planted start-up cap short is voided, not caught
     - Fourth review. With C1 shorted in both views the cell runs at
       6.75 uA, but the benches' .nodeset named the node that the fault
       removes, and the post step refused the valid point because the supply
       current was not (3 + mr) x Iout.
     - serious
     - The benches guess no node that the fault removes. A DC point is
       judged by holding it: a transient of 1 ms that starts from the point
       must keep every current within 1%, in place of the (3 + mr) x Iout
       and branch checks. The transient-op fallback is still refused.
     - ``tests/test_measure.py`` (a hold just past 1% fails in both
       directions, a valid point of a faulted cell holds, the false point of
       a transient-op fallback at ss, -20 C moves in its hold, a garbled or
       short hold fails). The fault startup_cap_short_both fails
       iref_nominal on its figure and is caught in ``signoff run
       signoff/nabias.toml -j 5`` at 2e08085 (faults 6 of 6).
   * - W5. The mismatch figure differs by a third between the two views
     - Fourth review. 30 samples gave 0.238 on the schematic (units written
       with m) and 0.182 after extraction (one instance a unit).
     - serious
     - Explained as sampling. 200 samples give 0.195 on the schematic with
       m, 0.209 and 0.199 written one instance a unit, 0.207 and 0.204 after
       extraction, against a hand estimate of 0.204 from the kit's mismatch
       terms and the loop's measured weights. The writer keeps m.
     - ``python3 -m inulay.bias.mismatch`` with seeds 1001 to 1400 and
       ``--hand`` (doc/design.rst, Mismatch and area, with each run).
       Our runner's seed N is not signoff's sample N, since signoff also
       draws the caps' mismatch.
   * - W6. The start-up row is out of reach for the capacitor kick as drawn
     - Fourth review. After extraction startup_fast misses at 11 of 45
       conditions and startup_slow at 4.
     - serious
     - Not fixed here. The third redesign of the start-up is a later issue.
     - Open under ``nabias:spec:startup_fast*``, ``nabias:spec:startup_slow``
       and ``nabias:spec:disturb_brownout*``.
   * - W7. Stale records
     - Fourth review. Rows S1, R1, T2 and U4 and the pending row of the cell
       gave figures and keys that had changed.
     - minor
     - The rows and the pending list give the figures of the runs named in
       doc/design.rst, Schematic against extraction.
     - This table and ``signoff/pending``.
   * - W8. Figures without their run
     - Fourth review. "The run of this change" and "the last such run" in
       doc/design.rst, and doc/primitives.rst naming only a csv.
     - minor
     - Each figure names its commit and command. ``python3 -m
       inulay.primitives_doc`` stamps the commit and command of the run
       behind doc/primitives.rst and refuses values from another tree.
     - ``tests/test_primitives_doc.py``.
   * - W9. Values typed into code
     - Fourth review. The primitives' supply in cases.py, the limits in
       test_size.py, and kit rule values in latchup.py, array.py,
       capacitor.py and netlist.py.
     - minor
     - Corners and supplies come from ``signoff/primitives.limits.toml``
       through ``inulay/spec.py``, rule values from ``kit.rule()``.
     - ``tests/test_latchup.py`` (a missing or garbled rule fails),
       ``tests/test_cases.py``.
   * - W10. Structure
     - Fourth review. Layout options on the schematic's Circuit, open_ports
       and a keepout net in the router for the bias layout alone, the bias
       cell's post steps outside inulay/bias, cases.py and mirrors.py
       importing each other, the compliance band and the limits reader
       written twice.
     - minor
     - Rows and order go to the layout call. Each Metal3 terminal says how a
       route may reach it, in place of open_ports and the keepout net. The
       post steps are ``inulay/bias/measure.py``, the runner and table reader
       ``inulay/sim.py``, which also holds the one band reader, and
       ``inulay/spec.py`` reads the rows.
     - ``tests/test_route.py`` (one test for each way of reaching a
       terminal), ``tests/test_cases.py`` (no import between cases.py and
       mirrors.py).
   * - W11. Tests and comments
     - Fourth review. A test that passed on any exception, comments that
       explain routine lines, files that open with a summary, and docs that
       open with an outline.
     - minor
     - The garbled-configuration test expects the TOML error. Files open with
       one line and code comments cite no review identifiers.
     - ``tests/test_sim.py``.
   * - W12. Messages and stack rows
     - Fourth review. Messages for an odd count in two rows and for rows that
       don't divide a stack's units did not state the rule, W and L messages
       named no cell, and a stack took as many rows as units with dummies at
       both ends of every row.
     - minor
     - Messages name the cell and the device and state the rule. A stack
       takes at most units / 2 rows and has no row-end dummies, since its
       units are in series under one gate and match nothing. M14 and M15 are
       23 um narrower, and the cell is 131.1 x 148.3 um.
     - ``tests/test_primitives.py``, ``tests/test_netlist.py``;
       ``signoff run signoff/nabias.toml --only drc,lvs,pex`` on the new
       cell, and 24 of 24 fresh random sets clean (``--draw 4111 24``).
   * - W13. Units wider than the models' fitted range
     - Fourth review. The kit's hv models are fitted for W of 0.3 to 10 um,
       and the generators took units of up to 30 um.
     - minor
     - Units stop at 10 um, and a wider device is drawn as more units. The
       cases past 10 um came down to 10 um or below.
     - ``tests/test_netlist.py`` (10.005 um refused).

Checked and sound
-----------------

The design review of our architecture found the remaining budget sound on the
feasibility sketch, and the figures here are its own, not results of the
project's runs. By them the supply current is 7.00 x Iout at ff, 85 C, 3.63 V
(33.85 nA, a 15% margin) with 3.8 pA of start-up leakage, every mirror device
keeps at least 0.67 V at 2.97 V, ss, -20 C, Iref moves 0.08% from 2.97 to
3.63 V, noise from 1 Hz to 1 kHz is 0.28% of Iref, and M14 sits well in triode
(19.5 mV across it against about 0.29 V of overdrive).
